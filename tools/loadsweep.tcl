#!/usr/bin/env tclsh

namespace eval loadsweep {
    variable config signoff/reedrail.toml
    variable corners {tt ff_cold}
    variable cload 100p
    variable limit 45.0
}

# LOAD POINTS
proc loadsweep::loads {} {
    set points {}
    for {set k 0} {$k < 12} {incr k} {
        lappend points [expr {1e-5 * 10 ** (3.0 * $k / 11)}]
    }
    return $points
}

proc loadsweep::spice_amps {amps} {
    if {$amps >= 1e-3} {
        return "[format %.3g [expr {$amps * 1e3}]]m"
    }
    return "[format %.3g [expr {$amps * 1e6}]]u"
}

proc loadsweep::readable_amps {amps} {
    if {$amps >= 1e-3} {
        return "[format %.3g [expr {$amps * 1e3}]] mA"
    }
    return "[format %.3g [expr {$amps * 1e6}]] uA"
}

proc loadsweep::readable_farads {value} {
    if {[regexp {^([0-9.]+)p$} $value -> number]} {
        return "$number pF"
    }
    return "$value F"
}

# PARSING
# One run prints exactly one pm_deg. A second one, a missing one or a value that is no number is an
# error, because a margin that silently reads as zero or as another run's would corrupt the record.
proc loadsweep::parse_margin {text corner} {
    set found {}
    foreach line [split $text \n] {
        foreach {match value} [regexp -all -inline {(?:^|[\s,:])pm_deg\s*=\s*([^\s,]*)} $line] {
            lappend found [list $line $value]
        }
    }
    if {[llength $found] == 0} {
        error "no pm_deg was printed"
    }
    if {[llength $found] > 1} {
        error "pm_deg was printed [llength $found] times"
    }
    lassign [lindex $found 0] line value
    if {![string is double -strict $value]} {
        error "pm_deg reads '$value', which is no number"
    }
    if {[regexp {^stability\s+(\S+)} $line -> where] && $where ne $corner} {
        error "pm_deg belongs to corner $where, not $corner"
    }
    return [expr {double($value)}]
}

proc loadsweep::netlist_source {text} {
    if {[regexp {Not a sign-off\.\s+([^;\n]+)} $text -> source]} {
        return [string trim $source]
    }
    return ""
}

# WORST AND LOWEST STABLE LOAD
# A point is {load margin reason}. Where the run gave no value the margin is empty and the reason
# says why.
proc loadsweep::worst {points} {
    set worst {}
    foreach point $points {
        lassign $point load margin
        if {$margin eq ""} continue
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst $point
        }
    }
    if {$worst eq ""} {
        error "no point has a phase margin"
    }
    return $worst
}

# Walks down from the heaviest load and stops at the first point that misses the limit or gave no
# value, so a stable island below an unstable load does not count.
proc loadsweep::lowest_stable {points limit} {
    set lowest ""
    foreach point [lsort -real -decreasing -index 0 $points] {
        lassign $point load margin
        if {$margin eq "" || $margin < $limit} break
        set lowest $load
    }
    return $lowest
}

# RECORD
proc loadsweep::report {results source} {
    variable corners
    variable cload
    variable limit

    set lines {}
    lappend lines "Phase margin against load" "=========================" ""
    lappend lines "Each point is one run of the stability testbench through"
    lappend lines "``signoff sim signoff/reedrail.toml stability``, with [readable_farads $cload] on the rail and the load"
    lappend lines "stepped from [readable_amps 1e-5] to [readable_amps 1e-2] in twelve steps spaced evenly on a log scale."
    lappend lines "The margin is the testbench's own pm_deg, and the table is written by ``tclsh tools/loadsweep.tcl``."
    if {$source ne ""} {
        lappend lines "The runs report their netlists as: [string tolower [string index $source 0]][string range $source 1 end]."
    } else {
        lappend lines "The runs did not report which netlists they simulated."
    }
    lappend lines "" "The specification asks for [format %g $limit] degrees from 50 uA to 10 mA. The points below 50 uA"
    lappend lines "show how much load range is left under the lightest specified load." ""

    lappend lines "Margins" "-------" ""
    set header [list "Load"]
    foreach corner $corners {
        lappend header "$corner (deg)"
    }
    set rows {}
    foreach load [loads] {
        set row [list [readable_amps $load]]
        foreach corner $corners {
            set cell "no value"
            foreach point [dict get $results $corner] {
                lassign $point point_load margin
                if {abs($point_load - $load) <= 1e-6 * $load && $margin ne ""} {
                    set cell [format %.1f $margin]
                }
            }
            lappend row $cell
        }
        lappend rows $row
    }
    lappend lines {*}[table $header $rows] ""

    lappend lines "Summary" "-------" ""
    set rows {}
    set failures {}
    foreach corner $corners {
        set points [dict get $results $corner]
        if {[catch {worst $points} found]} {
            set worst_text "none measured"
        } else {
            lassign $found load margin
            set worst_text "[format %.1f $margin] deg at [readable_amps $load]"
        }
        set lowest [lowest_stable $points $limit]
        set lowest_text [expr {$lowest eq "" ? "none" : [readable_amps $lowest]}]
        lappend rows [list $corner $worst_text $lowest_text]
        foreach point $points {
            lassign $point load margin reason
            if {$margin eq ""} {
                lappend failures "- $corner, [readable_amps $load]: $reason"
            }
        }
    }
    lappend lines {*}[table [list "Corner" "Worst margin" "Lowest load with [format %g $limit] degrees"] $rows] ""

    if {[llength $failures] > 0} {
        lappend lines "Runs without a value" "--------------------" ""
        lappend lines "These points gave no phase margin. They count as misses for the lowest stable load, and the"
        lappend lines "worst margin above is taken over the other points only." ""
        lappend lines {*}$failures ""
    }
    return [join $lines \n]
}

proc loadsweep::table {header rows} {
    set widths {}
    foreach title $header {
        lappend widths [string length $title]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [format_row $header $widths] $rule]
    foreach row $rows {
        lappend lines [format_row $row $widths]
    }
    lappend lines $rule
    return $lines
}

proc loadsweep::format_row {cells widths} {
    set parts {}
    foreach cell $cells width $widths {
        lappend parts [format "%-*s" $width $cell]
    }
    return [string trimright [join $parts "  "]]
}

# SWEEP
proc loadsweep::run_point {corner load} {
    variable config
    variable cload
    # Mismatch rows read this bench too, and --samples 0 leaves them out, so a run prints one margin.
    set command [list signoff sim $config stability -j 1 --samples 0 --corner $corner \
        --at iload=[spice_amps $load] --at cload=$cload --out build/loadsweep]
    # signoff sim exits non-zero when a row misses, which is a result here and no failure.
    catch {exec {*}$command 2>@1} output
    return $output
}

proc loadsweep::main {arguments} {
    variable corners
    set out [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : "doc/loadsweep.rst"}]

    set results [dict create]
    set source ""
    set misses 0
    foreach corner $corners {
        set points {}
        foreach load [loads] {
            set output [run_point $corner $load]
            if {$source eq ""} {
                set source [netlist_source $output]
            }
            if {[catch {parse_margin $output $corner} margin]} {
                set lines [split [string trim $output] \n]
                set reason "$margin ([string trim [lindex $lines 0]])"
                lappend points [list $load "" $reason]
                incr misses
                puts stderr "$corner [readable_amps $load]: $reason"
            } else {
                lappend points [list $load $margin]
                puts "$corner [readable_amps $load]: [format %.1f $margin] deg"
            }
        }
        dict set results $corner $points
    }

    file mkdir [file dirname $out]
    set stream [open $out w]
    puts $stream [report $results $source]
    close $stream
    puts "wrote $out"
    return [expr {$misses > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [loadsweep::main $argv]
}
