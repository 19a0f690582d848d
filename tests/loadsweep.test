package require tcltest
namespace import ::tcltest::*

set loadsweep_tests [file dirname [file normalize [info script]]]
source [file join $loadsweep_tests .. tools loadsweep.tcl]

proc loadsweep_recorded {name} {
    set stream [open [file join $::loadsweep_tests cases $name]]
    set text [read $stream]
    close $stream
    return $text
}

# PARSING
test parse-recorded {a recorded signoff sim run gives its margin} -body {
    loadsweep::parse_margin [loadsweep_recorded loadsweep_tt_50u.txt] tt
} -result 61.837

test parse-log-form {the deck's own line, with spaces around the sign, is read too} -body {
    loadsweep::parse_margin "vout_op_v = 1.2\npm_deg = 52.25\ngbw_mhz = 1.1" tt
} -result 52.25

test parse-longer-name {a name that only ends in pm_deg is not taken} -body {
    loadsweep::parse_margin "buffer_pm_deg = 12\npm_deg = 47.5" tt
} -result 47.5

test parse-no-value {a failed run is an error, never a zero} -body {
    loadsweep::parse_margin [loadsweep_recorded loadsweep_no_value.txt] ss_cold
} -returnCodes error -result "no pm_deg was printed"

test parse-empty {empty output is an error} -body {
    loadsweep::parse_margin "" tt
} -returnCodes error -result "no pm_deg was printed"

test parse-garbled {a margin that is no number is an error} -body {
    loadsweep::parse_margin [loadsweep_recorded loadsweep_garbled.txt] tt
} -returnCodes error -result "pm_deg reads 'none', which is no number"

test parse-cut {a line cut after the sign is an error} -body {
    loadsweep::parse_margin "stability tt cload=100p iload=50u: vout_op_v=1.2049, pm_deg=" tt
} -returnCodes error -result "pm_deg reads '', which is no number"

test parse-two-runs {two margins in one output are an error} -body {
    loadsweep::parse_margin [loadsweep_recorded loadsweep_two_runs.txt] tt
} -returnCodes error -result "pm_deg was printed 2 times"

test parse-other-corner {a margin from another corner is an error} -body {
    loadsweep::parse_margin [loadsweep_recorded loadsweep_tt_50u.txt] ff_cold
} -returnCodes error -result "pm_deg belongs to corner tt, not ff_cold"

test netlist-source {the netlist line is kept for the record} -body {
    loadsweep::netlist_source [loadsweep_recorded loadsweep_tt_50u.txt]
} -result "Schematic of reedrail_bias, reedrail_refbuf, reedrail_core, reedrail_pass"

# WORST MARGIN
test worst-light-first {the smaller margin is picked, light load first} -body {
    loadsweep::worst {{1e-5 50.0} {1e-3 40.0}}
} -result {1e-3 40.0}

test worst-heavy-first {the smaller margin is picked, heavy load first} -body {
    loadsweep::worst {{1e-3 40.0} {1e-5 50.0}}
} -result {1e-3 40.0}

test worst-negative {a negative margin is worse than a small one} -body {
    loadsweep::worst {{1e-5 2.0} {1e-4 -12.5} {1e-3 30.0}}
} -result {1e-4 -12.5}

test worst-skips-no-value {a point without a value is not read as zero} -body {
    loadsweep::worst {{1e-5 {} {no pm_deg was printed}} {1e-3 40.0}}
} -result {1e-3 40.0}

test worst-none {no measured point is an error} -body {
    loadsweep::worst {{1e-5 {} {no pm_deg was printed}}}
} -returnCodes error -result "no point has a phase margin"

# LOWEST STABLE LOAD
test lowest-ascending {the lowest load above 45 degrees, light load first} -body {
    loadsweep::lowest_stable {{1e-5 29.9} {1.87e-5 44.9} {3.51e-5 53.8} {1e-3 90.0} {1e-2 100.0}} 45
} -result 3.51e-5

test lowest-descending {the same points, heavy load first} -body {
    loadsweep::lowest_stable {{1e-2 100.0} {1e-3 90.0} {3.51e-5 53.8} {1.87e-5 44.9} {1e-5 29.9}} 45
} -result 3.51e-5

test lowest-island {a stable point below an unstable one does not count} -body {
    loadsweep::lowest_stable {{1e-5 50.0} {1.87e-5 40.0} {3.51e-5 60.0} {1e-2 90.0}} 45
} -result 3.51e-5

test lowest-no-value {a point without a value ends the stable range} -body {
    loadsweep::lowest_stable {{1e-5 50.0} {1e-4 {} {no pm_deg was printed}} {1e-3 60.0} {1e-2 90.0}} 45
} -result 1e-3

test lowest-at-limit {exactly 45 degrees still counts} -body {
    loadsweep::lowest_stable {{1e-5 44.99} {1e-4 45.0} {1e-2 90.0}} 45
} -result 1e-4

test lowest-none {no load is stable when the heaviest misses} -body {
    loadsweep::lowest_stable {{1e-5 50.0} {1e-2 30.0}} 45
} -result {}

# LOAD POINTS
test loads-span {twelve loads from 10 uA to 10 mA} -body {
    set sweep_points [loadsweep::loads]
    list [llength $sweep_points] [format %.6g [lindex $sweep_points 0]] [format %.6g [lindex $sweep_points end]]
} -result {12 1e-05 0.01}

test loads-log-spaced {every step is the same ratio} -body {
    set sweep_points [loadsweep::loads]
    set sweep_ratios {}
    foreach low [lrange $sweep_points 0 end-1] high [lrange $sweep_points 1 end] {
        lappend sweep_ratios [format %.6f [expr {$high / $low}]]
    }
    lsort -unique $sweep_ratios
} -result 1.873817

test loads-spice {loads are passed to signoff in SPICE units} -body {
    lmap load [loadsweep::loads] {loadsweep::spice_amps $load}
} -result {10u 18.7u 35.1u 65.8u 123u 231u 433u 811u 1.52m 2.85m 5.34m 10m}

# RECORD
test report-summary {the record names the worst margin and the lowest stable load} -setup {
    set sweep_points {}
    foreach load [loadsweep::loads] margin {29.9 40.6 53.8 67.9 79.9 88.8 93.9 96.4 97.9 98.8 99.6 100.9} {
        lappend sweep_points [list $load $margin]
    }
    set sweep_gap [lreplace $sweep_points 3 3 [list [lindex $sweep_points 3 0] "" "no pm_deg was printed"]]
} -body {
    set sweep_text [loadsweep::report [dict create tt $sweep_points ff_cold $sweep_gap] "Schematic of reedrail_core"]
    list [regexp {tt\s+29.9 deg at 10 uA\s+35.1 uA} $sweep_text] \
        [regexp {ff_cold\s+29.9 deg at 10 uA\s+123 uA} $sweep_text] \
        [regexp {65.8 uA\s+67.9\s+no value} $sweep_text] \
        [regexp {ff_cold, 65.8 uA: no pm_deg was printed} $sweep_text] \
        [regexp {schematic of reedrail_core} $sweep_text]
} -result {1 1 1 1 1}

cleanupTests
