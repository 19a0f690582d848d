#!/usr/bin/env tclsh

namespace eval loadstep_sweep {}

# PARSING
# values.csv holds one line per run and row: row,where,value,unit,netlist. The where field is the
# corner followed by the row's parameters, for example "ss_hot cload=100p dwell=1u".
proc loadstep_sweep::parse {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "the values table has no header row,where,value,unit,netlist"
    }
    set entries {}
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} continue
        set cells [split $line ,]
        if {[llength $cells] != 5} {
            error "a values line has [llength $cells] cells, not 5: $line"
        }
        lassign $cells row where value unit netlist
        set words [split [string trim $where]]
        if {$row eq "" || [llength $words] == 0 || [lindex $words 0] eq ""} {
            error "a values line names no row or corner: $line"
        }
        # Tcl reads nan and inf as doubles, and neither is a figure.
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$row at $where reads '$value', which is no number"
        }
        lappend entries [dict create row $row corner [lindex $words 0] \
            point [join [lrange $words 1 end]] value [expr {double($value)}] unit $unit netlist $netlist]
    }
    if {[llength $entries] == 0} {
        error "the values table has no figures"
    }
    return $entries
}

# TABLE
# Rows are the points in the order of the file, columns the corners in the order of the file. The
# last column is the largest deviation over the corners, since every row here is a lone maximum.
proc loadstep_sweep::grid {entries} {
    set corners {}
    set points {}
    set values [dict create]
    foreach entry $entries {
        set corner [dict get $entry corner]
        set point [list [dict get $entry row] [dict get $entry point]]
        if {$corner ni $corners} {
            lappend corners $corner
        }
        if {$point ni $points} {
            lappend points $point
        }
        if {[dict exists $values $point $corner]} {
            error "[lindex $point 0] at $corner [lindex $point 1] appears twice"
        }
        dict set values $point $corner [dict get $entry value]
    }
    return [list $corners $points $values]
}

proc loadstep_sweep::worst {values point corners} {
    set worst {}
    foreach corner $corners {
        if {![dict exists $values $point $corner]} continue
        set value [dict get $values $point $corner]
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $corner]
        }
    }
    return $worst
}

proc loadstep_sweep::markdown {entries limit} {
    lassign [grid $entries] corners points values
    set lines {}
    lappend lines "| row | point | [join $corners { | }] | worst |"
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 3}]]"
    set missing {}
    foreach point $points {
        lassign $point row where
        set cells {}
        foreach corner $corners {
            if {[dict exists $values $point $corner]} {
                set value [dict get $values $point $corner]
                set cell [format %.1f $value]
                if {$value > $limit} {
                    append cell " (miss)"
                }
                lappend cells $cell
            } else {
                lappend cells "no figure"
                lappend missing "$row at $corner $where"
            }
        }
        lassign [worst $values $point $corners] value corner
        lappend lines "| $row | $where | [join $cells { | }] | [format %.1f $value] ($corner) |"
    }
    return [list [join $lines \n] $missing]
}

# RECORD
proc loadstep_sweep::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: loadstep_sweep.tcl VALUES.csv TABLE.md LIMIT_MV OUT.md"
    }
    lassign $arguments values_file table_file limit out
    if {![string is double -strict $limit]} {
        error "the limit reads '$limit', which is no number"
    }
    foreach file [list $values_file $table_file] {
        if {![file exists $file] || [file size $file] == 0} {
            error "$file is missing or empty"
        }
    }
    set stream [open $values_file]
    set entries [parse [read $stream]]
    close $stream
    set stream [open $table_file]
    set table [string trim [read $stream]]
    close $stream
    lassign [markdown $entries $limit] grid missing

    set lines {}
    lappend lines "# Load step against rail capacitance and dwell" ""
    lappend lines "Written by make loadstep-sweep from the values and the table that signoff sim leaves in"
    lappend lines "[file dirname $values_file]. The corners are those of records/loadstep_sweep.toml, and every figure"
    lappend lines "comes from the extracted core with the other blocks as schematics. load_step_cload is the single"
    lappend lines "step of benches/loadstep.sp at each rail"
    lappend lines "capacitance. load_step_dwell is a second step after the given time at 50 uA, from"
    lappend lines "benches/loadstep_repeat.sp with 100 pF. Figures are peak deviations in mV against the limit of"
    lappend lines "[format %g $limit] mV." ""
    lappend lines "## Peak deviation by corner" "" $grid ""
    if {[llength $missing] > 0} {
        lappend lines "These points gave no figure, because their runs failed:" ""
        foreach item $missing {
            lappend lines "- $item"
        }
        lappend lines ""
    }
    lappend lines "## Rows as signoff judged them" "" $table
    set stream [open $out w]
    puts $stream [join $lines \n]
    close $stream
    puts "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loadstep_sweep::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
