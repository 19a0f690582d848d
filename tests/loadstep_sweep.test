package require tcltest
namespace import ::tcltest::*

set loadstep_sweep_tests [file dirname [file normalize [info script]]]
source [file join $loadstep_sweep_tests .. tools loadstep_sweep.tcl]

proc loadstep_sweep_case {name} {
    return [file join $::loadstep_sweep_tests cases $name]
}

proc loadstep_sweep_recorded {name} {
    set stream [open [loadstep_sweep_case $name]]
    set text [read $stream]
    close $stream
    return $text
}

# PARSING
test sweep-parse-recorded {a values table gives corner, point and value of each line} -body {
    set entries [loadstep_sweep::parse [loadstep_sweep_recorded loadstep_sweep_values.csv]]
    set last [lindex $entries end]
    list [llength $entries] [dict get $last row] [dict get $last corner] [dict get $last point] [dict get $last value]
} -result {6 load_step_dwell ss_hot {cload=100p dwell=1u} 185.0}

test sweep-parse-no-header {a table without its header is an error} -body {
    loadstep_sweep::parse "load_step_cload,tt cload=0,180.2,mV,schematic"
} -returnCodes error -result "the values table has no header row,where,value,unit,netlist"

test sweep-parse-empty {an empty table is an error} -body {
    loadstep_sweep::parse ""
} -returnCodes error -result "the values table has no header row,where,value,unit,netlist"

test sweep-parse-no-figures {a header alone is an error} -body {
    loadstep_sweep::parse "row,where,value,unit,netlist\n"
} -returnCodes error -result "the values table has no figures"

test sweep-parse-garbled {a value that is no number is an error} -body {
    loadstep_sweep::parse "row,where,value,unit,netlist\nload_step_cload,tt cload=0,nan,mV,schematic"
} -returnCodes error -result "load_step_cload at tt cload=0 reads 'nan', which is no number"

test sweep-parse-cut {a line cut short is an error} -body {
    loadstep_sweep::parse "row,where,value,unit,netlist\nload_step_cload,tt cload=0,180.2"
} -returnCodes error -result "a values line has 3 cells, not 5: load_step_cload,tt cload=0,180.2"

test sweep-parse-twice {a point given twice at one corner is an error} -body {
    loadstep_sweep::grid [loadstep_sweep::parse "row,where,value,unit,netlist\nr,tt cload=0,1,mV,s\nr,tt cload=0,2,mV,s"]
} -returnCodes error -result "r at tt cload=0 appears twice"

# WORST
test sweep-worst-first {the largest deviation is taken when it comes first} -body {
    lassign [loadstep_sweep::grid [loadstep_sweep::parse "row,where,value,unit,netlist\nr,ss_hot cload=0,227.6,mV,s\nr,tt cload=0,180.2,mV,s"]] corners points values
    loadstep_sweep::worst $values [lindex $points 0] $corners
} -result {227.6 ss_hot}

test sweep-worst-last {the largest deviation is taken when it comes last} -body {
    lassign [loadstep_sweep::grid [loadstep_sweep::parse "row,where,value,unit,netlist\nr,tt cload=0,180.2,mV,s\nr,ss_hot cload=0,227.6,mV,s"]] corners points values
    loadstep_sweep::worst $values [lindex $points 0] $corners
} -result {227.6 ss_hot}

# RECORD
test sweep-markdown-recorded {each point is a line with its corners, misses marked, and its worst} -body {
    lassign [loadstep_sweep::markdown [loadstep_sweep::parse [loadstep_sweep_recorded loadstep_sweep_values.csv]] 150] grid missing
    list [lindex [split $grid \n] 0] [lindex [split $grid \n] 3] $missing
} -result {{| row | point | tt | ss_hot | worst |} {| load_step_cload | cload=100p | 138.8 | 157.7 (miss) | 157.7 (ss_hot) |} {}}

test sweep-markdown-missing {a corner without a figure is named, never left blank or zero} -body {
    lassign [loadstep_sweep::markdown [loadstep_sweep::parse "row,where,value,unit,netlist\nr,tt cload=0,100,mV,s\nr,ss_hot cload=10p,120,mV,s"] 150] grid missing
    list [lindex [split $grid \n] 2] $missing
} -result {{| r | cload=0 | 100.0 | no figure | 100.0 (tt) |} {{r at ss_hot cload=0} {r at tt cload=10p}}}

test sweep-main-missing-table {a missing signoff table is an error} -body {
    loadstep_sweep::main [list [loadstep_sweep_case loadstep_sweep_values.csv] [loadstep_sweep_case no_such_table.md] 150 [file join [temporaryDirectory] sweep.md]]
} -returnCodes error -match glob -result "*no_such_table.md is missing or empty"

test sweep-main-writes {a whole record is written from both files} -body {
    set out [file join [temporaryDirectory] sweep.md]
    loadstep_sweep::main [list [loadstep_sweep_case loadstep_sweep_values.csv] [loadstep_sweep_case loadstep_sweep_table.md] 150 $out]
    set stream [open $out]
    set text [read $stream]
    close $stream
    file delete $out
    list [string match "# Load step against rail capacitance and dwell*" $text] [string match "*| load_step_dwell | cload=100p dwell=1u | 150.4 (miss) | 185.0 (miss) | 185.0 (ss_hot) |*" $text] [string match "*missed on the schematic |*" $text]
} -output "wrote *" -match glob -result {1 1 1}

cleanupTests
