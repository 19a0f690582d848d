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
    set truth [list [expr {log(2e-3)}] 0.55 1.4 0.08 0.3 0.8]
    set points {}
    foreach vsd {0.6 0.8} {
        for {set k 0} {$k <= 60} {incr k} {
            set vsg [expr {0.2 + 0.02*$k}]
            lappend points [list $vsg $vsd [fit::pass_current $truth $vsg $vsd $thermal]]
        }
    }
    set found [fit::fit_pass $points $thermal]
    list [format %.2g [dict get $found ispec]] [format %.2f [dict get $found vth]] \
        [format %.2f [dict get $found slope]] [format %.2f [dict get $found dibl]] [format %.1f [dict get $found lambda]] \
        [format %.1f [dict get $found theta]]
} -result {0.002 0.55 1.40 0.08 0.3 0.8}

test pass-dibl {a longer drain-source voltage gives more current at the same gate} -body {
    set parameters [list [expr {log(2e-3)}] 0.55 1.4 0.08 0.0 0.0]
    expr {[fit::pass_current $parameters 0.4 0.8 0.02585] > 1.4*[fit::pass_current $parameters 0.4 0.6 0.02585]}
} -result 1

test pass-mobility {a mobility loss of 1/V halves the current at 1 V of overdrive} -body {
    set lossless [list [expr {log(2e-3)}] 0.55 1.4 0.0 0.0 0.0]
    set lossy [lreplace $lossless 5 5 1.0]
    format %.3f [expr {[fit::pass_current $lossy 1.55 1.2 0.02585]/[fit::pass_current $lossless 1.55 1.2 0.02585]}]
} -result 0.500

test pass-too-few {a sweep that stays below 20 uA is an error} -body {
    fit::fit_pass {{0.1 0.6 1e-9} {0.2 0.6 1e-8} {0.3 0.6 19e-6}} 0.02585
} -returnCodes error -result "only 0 pass-device points lie between 20 uA and 12 mA"

# SIGNALS
# A ramp of 1 V/us on a 2 pF capacitor: 2 uA, with uneven steps as the simulator takes them.
proc fit_ramp {} {
    set rows {}
    foreach time {0 0.1e-6 0.15e-6 0.4e-6 0.45e-6 1e-6} {
        lappend rows [list $time [expr {1e6*$time}] [expr {$time > 0 ? 2e-6 : 0.0}]]
    }
    return $rows
}

test window-few {a window with fewer than two points is an error} -body {
    fit::window [fit_ramp] 0.5e-6 0.6e-6
} -returnCodes error -result "fewer than two points lie between 5e-07 and 6e-07 s"

test mean-weighted {the mean weighs the uneven steps by time} -body {
    format %.4f [fit::mean {{0 0.0} {0.9 0.0} {1.0 10.0}} 1 0 1.0]
} -result 0.5000

test value-between {a value between two points is interpolated} -body {
    format %.4f [fit::value_at [fit_ramp] 1 0.3e-6]
} -result 0.3000

test value-late {a time after the last point is an error} -body {
    fit::value_at [fit_ramp] 1 2e-6
} -returnCodes error -result "no point lies at or after 2e-06 s"

test capacitance-ramp {2 uA on a ramp of 1 V/us is 2 pF} -body {
    format %.4g [fit::capacitance [fit_ramp] 2 1 0.1e-6 1e-6 0.0]
} -result 2e-12

test capacitance-rest {the rest current is taken out, and a falling voltage turns the sign} -body {
    set rows [lmap row [fit_ramp] {list [lindex $row 0] [expr {-[lindex $row 1]}] [expr {-[lindex $row 2] + 1e-6}]}]
    format %.4g [fit::capacitance $rows 2 1 0.1e-6 1e-6 1e-6]
} -result 2e-12

test capacitance-still {a voltage that does not move gives no capacitance} -body {
    fit::capacitance {{0 1.0 1e-6} {1e-6 1.0 1e-6}} 2 1 0 1e-6 0.0
} -returnCodes error -result "the voltage does not move between 0 and 1e-06 s"

# An exponential settling of 150 ns, sampled every 5 ns.
proc fit_settling {tau} {
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set time [expr {5e-9*$k}]
        lappend rows [list $time [expr {-0.24e-6 - 0.06e-6*(1 - exp(-$time/$tau))}]]
    }
    return $rows
}

test lag-known {a settling of 150 ns reads 150 ns} -body {
    format %.2g [fit::time_constant [fit_settling 150e-9] 1 0 2e-6 0.3e-6]
} -result 1.5e-07

test lag-double {a settling twice as slow reads twice as long} -body {
    format %.2g [fit::time_constant [fit_settling 300e-9] 1 0 2e-6 0.3e-6]
} -result 3e-07

test lag-still {a response that does not move has no time constant} -body {
    fit::time_constant {{0 1.0} {1e-6 1.0} {1.6e-6 1.0} {2e-6 1.0}} 1 0 2e-6 0.5e-6
} -returnCodes error -result "the response does not move, so it has no time constant"

# PULL LAWS
# A law whose sense gate moves 20 units a volt and recovers at 1e7/s, with a hold of 2 and 1 uA a
# unit of the output diode.
proc fit_law {args} {
    return [dict merge {threshold 2 gain 1e-6 limit 1 firing 1e8 width 0.1 sensitivity 20 recovery 1e7} $args]
}

# Deviations on a 0.25 ns grid from a list of {time value} corners, in seconds and volts.
proc fit_path {corners stop} {
    set times {}
    set deviations {}
    for {set time 0.0} {$time <= $stop + 1e-13} {set time [expr {$time + 0.25e-9}]} {
        lappend times $time
        set value 0.0
        set previous {0 0}
        foreach corner $corners {
            lassign $corner at level
            if {$time >= $at} {
                set value $level
            } else {
                lassign $previous start from
                set value [expr {$from + ($level - $from)*($time - $start)/($at - $start)}]
                break
            }
            set previous $corner
        }
        lappend deviations $value
    }
    return [list $times $deviations]
}

test law-rest {with no deviation the pull stays at rest} -body {
    lassign [fit_path {{1e-9 0}} 20e-9] times deviations
    format %.3g [lindex [fit::pull_current [fit_law] $times $deviations] end]
} -result 0

test law-steady {a fall of 10 mV/ns gives a ratio of 21 and 19 units over the hold} -body {
    format %.3g [fit::law_at [fit_law] 1e7]
} -result 1.9e-05

test law-ramp {a long fall of 10 mV/ns settles at the steady pull} -body {
    lassign [fit_path {{60e-9 0.6}} 60e-9] times deviations
    format %.3g [lindex [fit::pull_current [fit_law] $times $deviations] end]
} -result 1.9e-05

test law-slow {a fall too slow to lift the copy over the hold leaves the pull off} -body {
    lassign [fit_path {{60e-9 0.006}} 60e-9] times deviations
    expr {abs([lindex [fit::pull_current [fit_law] $times $deviations] end]) < 1e-9}
} -result 1

test law-rise {a rise at the same rate leaves the droop's pull off} -body {
    lassign [fit_path {{60e-9 -0.6}} 60e-9] times deviations
    expr {abs([lindex [fit::pull_current [fit_law] $times $deviations] end]) < 1e-9}
} -result 1

test law-limit {far beyond its threshold a pull settles at its limit} -body {
    format %.3g [fit::law_at [fit_law limit 2e-6] 1e7]
} -result 2e-06

# A droop step that puts the ratio at 3, on a sense gate that hardly recovers: one unit of surplus
# crosses the dead zone in about 1/firing, 10 ns.
test law-dead-zone {one unit of surplus fires the pull after about 1/firing} -body {
    set law [fit_law recovery 1e3]
    lassign [fit_path [list [list 0.25e-9 [expr {log(3)/20}]]] 40e-9] times deviations
    set currents [fit::pull_current $law $times $deviations]
    list [expr {[lindex $currents 20] < 0.1e-6}] [expr {[lindex $currents 160] > 0.9e-6}]
} -result {1 1}

test law-faster {twice the firing rate reaches at 5 ns about what the slower rate reaches at 10 ns} -body {
    lassign [fit_path [list [list 0.25e-9 [expr {log(3)/20}]]] 40e-9] times deviations
    set slow [fit::pull_current [fit_law recovery 1e3] $times $deviations]
    set fast [fit::pull_current [fit_law recovery 1e3 firing 2e8] $times $deviations]
    set ratio [expr {[lindex $fast 20]/[lindex $slow 40]}]
    list [expr {[lindex $fast 20] > 2*[lindex $slow 20]}] [expr {$ratio > 0.85 && $ratio < 1.15}]
} -result {1 1}

# A ramp of 10 mV/ns to 250 mV, held, and a law like the droop detector's.
proc fit_ramp_law {delay} {
    set truth {threshold 1.5 gain 4e-6 limit 70e-6 firing 2e8 width 0.15 sensitivity 8 recovery 1e7}
    lassign [fit_path {{25e-9 0.25}} 60e-9] times deviations
    lassign [fit_path [list [list $delay 0] [list [expr {$delay + 25e-9}] 0.25]] 60e-9] times driven
    return [list $times $deviations [fit::pull_current $truth $times $driven]]
}

test law-recovers {a law that made a current is found again, within 3 percent of its peak} -body {
    set found [fit::fit_law [list [fit_ramp_law 0]]]
    expr {[dict get $found rms] < 0.03*[dict get $found peak]}
} -result 1

test law-late {a current that starts 5 ns later gives a law with a third less current at 16 ns} -body {
    set early [fit::fit_law [list [fit_ramp_law 0]]]
    set late [fit::fit_law [list [fit_ramp_law 5e-9]]]
    lassign [fit_ramp_law 0] times deviations
    set index 64
    set ratio [expr {[lindex [fit::pull_current $late $times $deviations] $index]/[lindex [fit::pull_current $early $times $deviations] $index]}]
    expr {$ratio < 0.67}
} -result 1

test law-never {a pull that never conducts has no law} -body {
    fit::fit_law {{{0 1e-9} {0 0.1} {0 0}}}
} -returnCodes error -result "the pull never conducts, so it has no law"

# FIRST STAGE AND GATE PIN
# A 2 mV droop at 1 us: the sense pin falls from 0.24 uA by 8 nA, so gm1 is 4 uA/V and iq1 0.12 uA.
proc fit_droop {} {
    set rows {}
    for {set k 0} {$k <= 300} {incr k} {
        set time [expr {5e-9*$k}]
        set step [expr {$time > 1e-6 ? 2e-3 : 0.0}]
        lappend rows [list $time [expr {1.2 - $step}] [expr {-0.24e-6 + 4e-6*$step}]]
    }
    return $rows
}

test stage-known {the sense pin's step and rest level give gm1 and iq1} -body {
    set stage [fit::first_stage [fit_droop] 1e-6 {1 2}]
    list [format %.3g [dict get $stage gm1]] [format %.3g [dict get $stage iq1]]
} -result {4e-06 1.2e-07}

test stage-no-droop {a droop that did not happen is an error} -body {
    set rows [lmap row [fit_droop] {lreplace $row 1 1 1.2}]
    fit::first_stage $rows 1e-6 {1 2}
} -returnCodes error -result "the small droop reads 0 V, not 2 mV"

# A gate falling 10 mV in 2 ns at 1 us: 1 pF on the gate pin, 0.9 pF of it to the rail, and 2.4 uA/V
# once it is held.
proc fit_gate {} {
    set rows {}
    for {set k 0} {$k <= 1200} {incr k} {
        set ramp [expr {$k > 1000 && $k <= 1002}]
        set gate [expr {0.975 - 0.005*min(max($k - 1000, 0), 2)}]
        set held [expr {$k > 1002 ? -0.024e-6 : 0.0}]
        lappend rows [list [expr {1e-9*$k}] $gate [expr {$ramp ? -5e-6 : $held}] [expr {$ramp ? -4.5e-6 : 0.0}]]
    }
    return $rows
}

test gate-known {the gate step gives the Miller and ground parts and the held answer} -body {
    set found [fit::gate_step [fit_gate] 1e-6 {1 2 3}]
    list [format %.2g [dict get $found cmiller]] [format %.2g [dict get $found cgate]] [format %.2g [dict get $found ggate]]
} -result {9e-13 1e-13 2.4e-06}

# SMALL LOAD STEP
test response-same {a response against itself misses by nothing} -body {
    set rows {{0 0.0} {1e-6 -0.01} {2e-6 0.005}}
    expr {[fit::response_cost $rows $rows] < 1e-12}
} -result 1

test response-half {a response of half the size misses by half} -body {
    set measured {{0 0.0} {1e-6 -0.01} {2e-6 0.004}}
    set modelled {{0 0.0} {1e-6 -0.005} {2e-6 0.002}}
    format %.3f [fit::response_cost $measured $modelled]
} -result 0.500

test response-flat {a step that does not move VOUT is an error} -body {
    fit::response_cost {{0 0.0} {1e-6 0.0}} {{0 0.0} {1e-6 0.0}}
} -returnCodes error -result "the small load step does not move VOUT"

# NUMBERS
test number-suffix {engineering suffixes are read} -body {
    list [fit::number 100p] [fit::number 0] [fit::number 0.0] [fit::number 10m] [fit::number 2meg]
} -result {1e-10 0.0 0.0 0.01 2000000.0}

test number-garbled {a value that is no number is an error} -body {
    fit::number 100pF
} -returnCodes error -result "'100pF' is no SPICE number"

# PARAMETER CHECK
proc fit_parameters {} {
    return {gm1_light 4e-6 gm1_heavy 8e-6 iq1_light 1e-7 iq1_heavy 1e-6 tau_bias 3e-7 down_firing 2e8
        up_firing 1e8 down_limit 5e-5 up_limit 2e-5 down_width 0.15 up_width 0.2 down_sensitivity 8
        up_sensitivity 10 down_recovery 1e7 up_recovery 2e7 offset_light -0.001 down_threshold 1.5 cmiller 8e-13}
}

test check-offset {a negative offset is a fit, not an error} -body {
    fit::check_parameters [fit_parameters]
} -result {}

test check-negative {a negative capacitance is an error} -body {
    fit::check_parameters [dict replace [fit_parameters] cmiller -1e-13]
} -returnCodes error -result "fitted cmiller is -1e-13, below zero"

test check-zero-firing {a pull whose node never charges is an error} -body {
    fit::check_parameters [dict replace [fit_parameters] down_firing 0.0]
} -returnCodes error -result "fitted down_firing is 0.0"

test check-garbled {a parameter that is no number is an error} -body {
    fit::check_parameters [dict replace [fit_parameters] tau_bias nan]
} -returnCodes error -result "fitted tau_bias is nan"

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
