package require tcltest
namespace import ::tcltest::*

set fit_tests [file dirname [file normalize [info script]]]
source [file join $fit_tests .. model fit.tcl]

proc fit_recorded {name} {
    set stream [open [file join $::fit_tests cases $name]]
    set text [read $stream]
    close $stream
    return $text
}

# FIGURES
test figures-recorded {a recorded characterisation run gives its gate drive} -body {
    set figures [fit::figures [fit_recorded fit_characterisation_tt.txt] {gate_sink gate_source vg_light}]
    list [dict get $figures gate_sink] [dict get $figures gate_source] [dict get $figures vg_light]
} -result {0.000133643 8.30173e-5 1.2147}

test figures-missing {a figure that was not printed is an error} -body {
    fit::figures [fit_recorded fit_characterisation_tt.txt] {gate_sink first_light}
} -returnCodes error -result "first_light was not printed"

test figures-garbled {a figure that is no number is an error} -body {
    fit::figures [fit_recorded fit_characterisation_garbled.txt] {gate_sink}
} -returnCodes error -result "gate_sink reads 'nan', which is no number"

test figures-twice {a figure printed twice is an error} -body {
    fit::figures "undershoot_v = 0.2\nundershoot_v = 0.3" {undershoot_v}
} -returnCodes error -result "undershoot_v was printed 2 times"

test figures-empty {empty output is an error} -body {
    fit::figures "" {undershoot_v}
} -returnCodes error -result "undershoot_v was not printed"

# TABLES
test table-recorded {a recorded loop-gain table is read by column} -body {
    set rows [fit::table [fit_recorded fit_loop_tt.txt] {frequency loop_heavy}]
    list [llength $rows] [lindex $rows 0]
} -result {21 {0.1 149295.869}}

test table-missing-column {a missing column is an error} -body {
    fit::table [fit_recorded fit_loop_tt.txt] {frequency loop_medium}
} -returnCodes error -result "the table has no column loop_medium"

test table-garbled {a cell that is no number is an error} -body {
    fit::table " frequency loop_light\n 1.0 nan\n" {frequency loop_light}
} -returnCodes error -result "a table cell reads 'nan', which is no number"

test table-cut {a row cut short is an error} -body {
    fit::table " frequency loop_light loop_heavy\n 1.0 2.0\n" {frequency loop_light}
} -returnCodes error -result "a table row has 2 cells, not 3"

# UNITY CROSSING
# An integrator of 200 kHz gain-bandwidth, sampled off its crossing, must read 200 kHz.
test unity-integrator {an integrator crosses at its gain-bandwidth} -body {
    set points {}
    for {set k 0} {$k <= 40} {incr k} {
        set frequency [expr {10 ** (3 + $k/10.0)}]
        lappend points [list $frequency [expr {2e5/$frequency}]]
    }
    format %.6g [fit::unity_crossing $points]
} -result 200000

test unity-first {the first fall through 1 is taken, not a later one} -body {
    format %.6g [fit::unity_crossing {{1e3 10.0} {1e4 0.1} {1e5 2.0} {1e6 0.5}}]
} -result 3162.28

test unity-recorded {the recorded loop crosses near 250 kHz at light load} -body {
    set rows [fit::table [fit_recorded fit_loop_tt.txt] {frequency loop_light}]
    format %.3g [fit::unity_crossing $rows]
} -result 2.53e+05

test unity-none {a loop that never falls through 1 is an error} -body {
    fit::unity_crossing {{1e3 10.0} {1e4 5.0}}
} -returnCodes error -result "the loop gain never falls through 1"

# UNDERSHOOT ERROR
test error-known {the error is relative to the transistors} -body {
    format %.4f [fit::undershoot_error 0.2 0.25]
} -result 20.0000

test error-swapped {the same pair swapped gives another figure} -body {
    format %.4f [fit::undershoot_error 0.25 0.2]
} -result 25.0000

test error-zero {no transistor undershoot leaves no error to print} -body {
    fit::undershoot_error 0.2 0
} -returnCodes error -result "the transistor undershoot is 0 V, so no relative error exists"

test error-garbled {an undershoot that is no number is an error} -body {
    fit::undershoot_error {} 0.25
} -returnCodes error -result "an undershoot reads '', which is no number"

# PASS DEVICE
test pass-recovers {a curve made by the model's own expression gives back its parameters} -body {
    set thermal 0.02585
    set truth [list [expr {log(2e-3)}] 0.55 1.4 0.3]
    set points {}
    foreach vsd {0.6 0.8} {
        for {set k 0} {$k <= 60} {incr k} {
            set vsg [expr {0.2 + 0.02*$k}]
            lappend points [list $vsg $vsd [fit::pass_current $truth $vsg $vsd $thermal]]
        }
    }
    set found [fit::fit_pass $points $thermal]
    list [format %.2g [dict get $found ispec]] [format %.2f [dict get $found vth]] \
        [format %.2f [dict get $found slope]] [format %.2f [dict get $found lambda]]
} -result {0.002 0.55 1.40 0.30}

test pass-too-few {a sweep that stays below 5 uA is an error} -body {
    fit::fit_pass {{0.1 0.6 1e-9} {0.2 0.6 1e-8}} 0.02585
} -returnCodes error -result "only 0 pass-device points lie between 5 uA and 30 mA"

# CAPACITORS
test caps-read {the compensation capacitors are read with their drawn sizes} -body {
    fit::mim_sizes [fit_recorded fit_caps.spice] {CMP CGD CQ}
} -result {CMP {15.8 15.8} CGD {24.5 24.5} CQ {5 5}}

test caps-missing {a capacitor that is not drawn is an error} -body {
    fit::mim_sizes [fit_recorded fit_caps.spice] {CMP CM2}
} -returnCodes error -result "capacitor CM2 is not in the netlist"

test caps-twice {a capacitor drawn twice is an error} -body {
    fit::mim_sizes "[fit_recorded fit_caps.spice]\nXCQ VG Y5 sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1" {CQ}
} -returnCodes error -result "capacitor CQ appears twice"

# ENVIRONMENT
test environment-missing {a run without its corner is an error} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    fit::environment
} -cleanup {
    array set ::env $saved
} -returnCodes error -result "SIGNOFF_CORNER is not set"

cleanupTests
