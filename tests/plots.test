package require tcltest
namespace import ::tcltest::*

set plots_tests [file dirname [file normalize [info script]]]
source [file join $plots_tests .. tools plots.tcl]

proc plots_case {name} {
    return [file join $::plots_tests cases $name]
}

proc plots_png {name} {
    return [file join [temporaryDirectory] plots_$name.png]
}

# Signature and size of a written picture
proc plots_written {path} {
    set stream [open $path rb]
    set signature [read $stream 8]
    close $stream
    set size [file size $path]
    file delete $path
    return [list [expr {$signature eq "\x89PNG\r\n\x1a\n"}] [expr {$size > 1000 && $size < 100000}]]
}

# READING
test plots-table-columns {a table gives the named columns of every row, in the order asked} -body {
    set rows [plots::table [plots_case plots_loop_gain.txt] {loop_deg frequency}]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {6 {-129.13119932 100.0} {-450.65590438 10000000.0}}

test plots-table-missing {a missing table is an error} -body {
    plots::table [plots_case no_such_table.txt] {frequency loop_db}
} -returnCodes error -match glob -result "*no_such_table.txt is missing or empty"

test plots-table-garbled {a garbled number is an error that names its line} -body {
    plots::table [plots_case plots_loop_gain_garbled.txt] {frequency loop_db loop_deg}
} -returnCodes error -match glob -result "*plots_loop_gain_garbled.txt line 3 reads '4.83785x6697e+01' as loop_db, which is no number"

test plots-table-no-column {a table without an asked column is an error} -body {
    plots::table [plots_case plots_psr.txt] {frequency psr_db}
} -returnCodes error -match glob -result "*plots_psr.txt has no column psr_db"

test plots-table-cut {a row cut short is an error} -body {
    set path [makeFile " frequency rejection\n 10 -66.9\n 100\n" plots_cut.txt]
    plots::table $path {frequency rejection}
} -returnCodes error -match glob -result "*plots_cut.txt line 3 has 1 fields, not 2"

test plots-values {the values of one row are read, and the comment line is kept} -body {
    plots::values [plots_case plots_mismatch_values.csv] mismatch
} -result {{written by a test case, not by a run} {1.2005 1.2015 1.2 1.2039 1.1999}}

test plots-values-garbled {a garbled value is an error} -body {
    plots::values [plots_case plots_mismatch_garbled.csv] mismatch
} -returnCodes error -result "mismatch at ss_cold vdd=1.5 sample 2 reads '1.2O15', which is no number"

test plots-values-no-note {a values table without its comment line is an error} -body {
    set path [makeFile "row,where,value,unit,netlist\nmismatch,ss_cold sample 1,1.2,V,schematic\n" plots_bare.csv]
    plots::values $path mismatch
} -returnCodes error -match glob -result "*plots_bare.csv does not begin with a comment line that names its run"

test plots-values-unit {a value in another unit is an error} -body {
    set path [makeFile "# case\nrow,where,value,unit,netlist\nmismatch,ss_cold sample 1,1200,mV,schematic\n" plots_mv.csv]
    plots::values $path mismatch
} -returnCodes error -result "mismatch at ss_cold sample 1 is given in 'mV', not V"

test plots-bounds {the bounds of a row are read from the TOML, not from another row} -body {
    list [plots::bounds [plots_case plots_limits.toml] mismatch] \
        [catch {plots::bounds [plots_case plots_limits.toml] dropout} message] $message
} -match glob -result {{1.15 1.25} 1 {the row dropout in *plots_limits.toml has no number for max}}

test plots-curves {a curve argument with the wrong number of files is an error} -body {
    plots::curves [list "10 mA=[plots_case plots_psr.txt]"] 2
} -returnCodes error -match glob -result "a curve reads '10 mA=*plots_psr.txt', not LABEL=PATH,PATH"

# FIGURES OF OUR OWN
test plots-histogram {values fall in 2 mV bins from the lower limit, an edge in the upper bin} -body {
    lmap bin [plots::histogram {1.2005 1.2015 1.2 1.2039 1.1999} 1.15 0.002] {
        list [format %.4f [lindex $bin 0]] [lindex $bin 1]
    }
} -result {{1.1990 1} {1.2010 3} {1.2030 1}}

test plots-histogram-below {a value below the lower limit gets its own bin below it} -body {
    lmap bin [plots::histogram {1.1489 1.2501} 1.15 0.002] {
        list [format %.4f [lindex $bin 0]] [lindex $bin 1]
    }
} -result {{1.1490 1} {1.2510 1}}

test plots-extremes-rising {the extremes are found when the values rise} -body {
    plots::extremes {1.1838 1.2005 1.2181}
} -result {1.1838 1.2181}

test plots-extremes-falling {the extremes are found when the values fall} -body {
    plots::extremes {1.2181 1.2005 1.1838}
} -result {1.1838 1.2181}

# PICTURES
test plots-loop-gain {the loop gain is drawn as a small PNG} -body {
    set out [plots_png loop_gain]
    plots::main [list loop_gain $out "a test case" "tt, 50 uA=[plots_case plots_loop_gain.txt]" "tt, 10 mA=[plots_case plots_loop_gain.txt]"]
    plots_written $out
} -output "wrote *" -match glob -result {1 1}

test plots-load-step {the load step is drawn as a small PNG} -body {
    set out [plots_png load_step]
    plots::main [list load_step $out "a test case" "tt, 100 pF=[plots_case plots_loadstep_rise.txt],[plots_case plots_loadstep_fall.txt]"]
    plots_written $out
} -output "wrote *" -match glob -result {1 1}

test plots-psr {the supply rejection is drawn against the model as a small PNG} -body {
    set out [plots_png psr]
    plots::main [list psr $out "a test case" "10 mA=[plots_case plots_psr.txt],[plots_case plots_model_psr.txt]"]
    plots_written $out
} -output "wrote *" -match glob -result {1 1}

test plots-psr-no-model {the supply rejection is never drawn without its model curve} -body {
    set out [plots_png psr_no_model]
    list [catch {plots::main [list psr $out "a test case" "10 mA=[plots_case plots_psr.txt],[plots_case no_such_model.txt]"]} message] \
        $message [file exists $out]
} -match glob -result {1 {*no_such_model.txt is missing or empty} 0}

test plots-startup {the start-up is drawn as a small PNG} -body {
    set out [plots_png startup]
    plots::main [list startup $out "a test case" "tt, 50 uA=[plots_case plots_startup.txt]"]
    plots_written $out
} -output "wrote *" -match glob -result {1 1}

test plots-dropout {the dropout is drawn as a small PNG} -body {
    set out [plots_png dropout]
    plots::main [list dropout $out "a test case" "tt=[plots_case plots_dropout.txt]"]
    plots_written $out
} -output "wrote *" -match glob -result {1 1}

test plots-load-regulation {the load regulation is drawn as a small PNG} -body {
    set out [plots_png load_regulation]
    plots::main [list load_regulation $out "a test case" "tt=[plots_case plots_load_sweep.txt]"]
    plots_written $out
} -output "wrote *" -match glob -result {1 1}

test plots-histogram-png {the mismatch histogram is drawn as a small PNG} -body {
    set out [plots_png mismatch_histogram]
    plots::main [list mismatch_histogram $out "a test case" [plots_case plots_mismatch_values.csv] [plots_case plots_limits.toml] mismatch]
    plots_written $out
} -output "wrote *" -match glob -result {1 1}

test plots-histogram-no-record {the histogram is never drawn without its record} -body {
    set out [plots_png mismatch_histogram_no_record]
    list [catch {plots::main [list mismatch_histogram $out "a test case" [plots_case no_such_values.csv] [plots_case plots_limits.toml] mismatch]} message] \
        $message [file exists $out]
} -match glob -result {1 {*no_such_values.csv is missing or empty} 0}

test plots-garbled-png {a garbled table leaves no picture} -body {
    set out [plots_png garbled]
    list [catch {plots::main [list loop_gain $out "a test case" "tt=[plots_case plots_loop_gain_garbled.txt]"]} message] \
        [file exists $out]
} -result {1 0}

test plots-unknown {an unknown plot is an error} -body {
    plots::main [list bode [plots_png bode] "a test case" "tt=[plots_case plots_loop_gain.txt]"]
} -returnCodes error -result "no plot is called bode"

cleanupTests
