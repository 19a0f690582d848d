#!/usr/bin/env tclsh

namespace eval fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable reference 1.2
    variable light 50e-6
    variable heavy 10e-3

    # Stimulus times in microseconds. The regulators power up with the 10 us input ramp and are at
    # rest from about 17 us at every corner.
    variable at {
        gate_step 20.0
        light_step 20.4
        droop_ramp 21.2
        bias_step 21.7
        medium_step 20.3
        light_load_step 23.1
        load_rise 25.6
        heavy_gate 27.0
        heavy_step 27.4
        rise_ramp 28.0
        heavy_load_step 28.4
        end_twins 29.3
        load_fall 29.1
        end_step 29.6
    }

    # Small load steps on the reference regulator, against which the model's linear path is fitted
    variable light_kick 25e-6
    variable heavy_kick -1e-3

    # The first-stage integrator has no capacitance of its own in the measurement, which sees only
    # gm1 gm2/cint, so its node is scaled to 1 pF.
    variable cint 1e-12

    # The first stage's exponent is cut softly at this value, a bound of the model and no fit. A droop of
    # 200 mV at light load reaches about 3.
    variable reach 4
}

# PARSING
# Every figure a step needs must be printed exactly once and be a number. A missing, repeated or
# garbled one is an error, so a failed measure can never pass on as a stale or zero value.
proc fit::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$name was not printed"
        }
        set values [dict get $found $name]
        if {[llength $values] > 1} {
            error "$name was printed [llength $values] times"
        }
        set value [lindex $values 0]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$name reads '$value', which is no number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Reads a wrdata table written with wr_singlescale and wr_vecnames: one row a point.
proc fit::table {text columns} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "the table holds no data"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set indices {}
    foreach column $columns {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            error "the table has no column $column"
        }
        lappend indices $index
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set cells [regexp -all -inline {\S+} $line]
        if {[llength $cells] != [llength $header]} {
            error "a table row has [llength $cells] cells, not [llength $header]"
        }
        set row {}
        foreach index $indices {
            set cell [lindex $cells $index]
            if {![string is double -strict $cell] || [regexp -nocase {nan|inf} $cell]} {
                error "a table cell reads '$cell', which is no number"
            }
            lappend row [expr {double($cell)}]
        }
        lappend rows $row
    }
    return $rows
}

# SIGNALS
# Rows are {time value ...}; COLUMN counts from 0, time being column 0.

# Rows from START to STOP, at least two.
proc fit::window {rows start stop} {
    set inside {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $start && $time <= $stop} {
            lappend inside $row
        }
    }
    if {[llength $inside] < 2} {
        error "fewer than two points lie between [format %.4g $start] and [format %.4g $stop] s"
    }
    return $inside
}

# Integral of a column over time, by trapezoids.
proc fit::integral {rows column} {
    set sum 0.0
    set previous {}
    foreach row $rows {
        if {$previous ne ""} {
            set step [expr {[lindex $row 0] - [lindex $previous 0]}]
            set sum [expr {$sum + 0.5*$step*([lindex $row $column] + [lindex $previous $column])}]
        }
        set previous $row
    }
    return $sum
}

# Time-weighted mean, so the simulator's uneven steps do not weigh.
proc fit::mean {rows column start stop} {
    set inside [window $rows $start $stop]
    set span [expr {[lindex $inside end 0] - [lindex $inside 0 0]}]
    return [expr {[integral $inside $column]/$span}]
}

# Value at TIME, interpolated between the rows around it.
proc fit::value_at {rows column time} {
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            if {$previous eq ""} {
                return [lindex $row $column]
            }
            lassign [list [lindex $previous 0] [lindex $row 0]] early late
            if {$late == $early} {
                return [lindex $row $column]
            }
            set share [expr {($time - $early)/($late - $early)}]
            return [expr {[lindex $previous $column] + $share*([lindex $row $column] - [lindex $previous $column])}]
        }
        set previous $row
    }
    error "no point lies at or after [format %.4g $time] s"
}

# Charge that a current column carries over a window, less its rest level, over the voltage change.
proc fit::capacitance {rows current voltage start stop rest} {
    set inside [window $rows $start $stop]
    set span [expr {[lindex $inside end 0] - [lindex $inside 0 0]}]
    set charge [expr {[integral $inside $current] - $rest*$span}]
    set change [expr {[lindex $inside end $voltage] - [lindex $inside 0 $voltage]}]
    if {abs($change) < 1e-6} {
        error "the voltage does not move between [format %.4g $start] and [format %.4g $stop] s"
    }
    return [expr {$charge/$change}]
}

# Time constant of a settling column: the area between it and its final value over the step.
proc fit::time_constant {rows column start stop settled} {
    set final [mean $rows $column [expr {$stop - $settled}] $stop]
    set inside [window $rows $start $stop]
    set first [lindex $inside 0 $column]
    if {abs($final - $first) < 1e-15} {
        error "the response does not move, so it has no time constant"
    }
    set shifted [lmap row $inside {list [lindex $row 0] [expr {$final - [lindex $row $column]}]}]
    return [expr {[integral $shifted 1]/($final - $first)}]
}

# Rows on a uniform grid, interpolated.
proc fit::resample {rows columns start stop step} {
    set grid {}
    for {set time $start} {$time <= $stop + 0.5*$step} {set time [expr {$time + $step}]} {
        set row [list $time]
        foreach column $columns {
            lappend row [value_at $rows $column $time]
        }
        lappend grid $row
    }
    return $grid
}

# PULL LAWS
# The same law as reedrail.va, built as the step detectors are. A capacitor couples a share of the
# rail's movement onto the sense gate, and the gate's diode pulls it back: exponentially harder the
# further the rail has pushed it into conduction, and at no more than its bias's slew when the rail
# has pushed it off. The diode's current over its rest (the ratio) is copied against a fixed hold
# current (the threshold). What the copy and the hold leave over charges the firing node, which
# lies between two diodes: the clamp, which feeds the hold's surplus at rest, and the output
# diode, which takes the copy's surplus once the node has crossed its dead zone. The node is
# scaled so that the dead zone is 1, and width is both diodes' slope in that unit. The pull is a
# gain on the output diode's current, which saturates at a limit. The deviation is the droop for
# the pull-down and the rise for the pull-up.
#
# The sense gate's displacement is counted in units of its diode's slope, so that the ratio is its
# exponential. It moves by sensitivity (the capacitor's share of the rail over the diode's slope)
# per volt of deviation, and back at recovery (ratio - 1), the diode's current less its bias over
# the gate's capacitance and the diode's slope. Both nodes are stepped semi-implicitly, because
# their diodes answer exponentially.

# Where the firing node settles with the copy's surplus SURPLUS over the hold (negative at rest).
proc fit::node_rest {surplus width} {
    set low [expr {-60.0*$width}]
    set high [expr {1 + 60.0*$width}]
    for {set k 0} {$k < 80} {incr k} {
        set node [expr {0.5*($low + $high)}]
        if {$surplus + exp(-$node/$width) - exp(($node - 1)/$width) > 0} {
            set low $node
        } else {
            set high $node
        }
    }
    return [expr {0.5*($low + $high)}]
}

# The pull at NODE.
proc fit::pull_at {law node} {
    dict with law {}
    return [expr {$limit*tanh($gain*exp(min(($node - 1)/$width, 60.0))/$limit)}]
}

# The pull's current, less its rest, along DEVIATIONS at TIMES.
proc fit::pull_current {law times deviations} {
    dict with law {}
    set sense 0.0
    set node [node_rest [expr {1 - $threshold}] $width]
    set rest [pull_at $law $node]
    set currents {}
    set previous [lindex $times 0]
    set last [lindex $deviations 0]
    foreach time $times deviation $deviations {
        set step [expr {$time - $previous}]
        set count [expr {max(1, int(ceil($step/0.125e-9)))}]
        set span [expr {$step/$count}]
        set change [expr {$sensitivity*($deviation - $last)/$count}]
        for {set k 0} {$k < $count} {incr k} {
            set ratio [expr {exp(min($sense, 60.0))}]
            set sense [expr {$sense + ($change - $span*$recovery*($ratio - 1))/(1 + $span*$recovery*$ratio)}]
            set ratio [expr {exp(min($sense, 60.0))}]
            set clamp [expr {exp(min(-$node/$width, 60.0))}]
            set output [expr {exp(min(($node - 1)/$width, 60.0))}]
            set node [expr {$node + $span*$firing*($ratio - $threshold + $clamp - $output)
                /(1 + $span*$firing*($clamp + $output)/$width)}]
        }
        lappend currents [expr {[pull_at $law $node] - $rest}]
        set previous $time
        set last $deviation
    }
    return $currents
}

# The law's current, less its rest, on a steady ramp of SLOPE (V/s) once both nodes have settled.
proc fit::law_at {law slope} {
    dict with law {}
    set rest [pull_at $law [node_rest [expr {1 - $threshold}] $width]]
    set ratio [expr {1 + $sensitivity*$slope/$recovery}]
    return [expr {[pull_at $law [node_rest [expr {$ratio - $threshold}] $width]] - $rest}]
}

proc fit::law_of {vector} {
    lassign $vector threshold gain limit firing width sensitivity recovery
    return [dict create threshold $threshold gain [expr {exp($gain)}] limit [expr {exp($limit)}] \
        firing [expr {exp($firing)}] width $width sensitivity [expr {exp($sensitivity)}] recovery [expr {exp($recovery)}]]
}

# Mean square of the law's miss over one segment {times deviations currents}.
proc fit::segment_miss {law segment} {
    lassign $segment times deviations currents
    set sum 0.0
    foreach measured $currents predicted [pull_current $law $times $deviations] {
        set sum [expr {$sum + ($measured - $predicted)**2}]
    }
    return [expr {$sum/[llength $currents]}]
}

# Root mean square of the law's miss over the segments, each segment weighing the same.
proc fit::law_rms {segments law} {
    set sum 0.0
    foreach segment $segments {
        set sum [expr {$sum + [segment_miss $law $segment]}]
    }
    return [expr {sqrt($sum/[llength $segments])}]
}

# Each segment weighs the same, however many points it has, and its miss counts against its own
# peak, so that a held droop's few microamperes weigh as much as a fast ramp's tens. The bounds
# keep the law inside the circuit's range: a hold current above the copy's rest, diodes at least
# three slopes apart across the dead zone, and a limit under 10 mA.
proc fit::law_cost {segments vector} {
    lassign $vector threshold gain limit firing width sensitivity recovery
    if {$threshold < 1 || $threshold > 50 || $width < 0.02 || $width > 0.3 || exp($limit) > 1e-2
            || exp($sensitivity) < 1 || exp($sensitivity) > 200 || exp($recovery) < 1e4 || exp($recovery) > 1e10
            || exp($firing) < 1e5 || exp($firing) > 1e11} {
        return 1e30
    }
    set law [law_of $vector]
    set cost 0.0
    foreach segment $segments {
        set scale [expr {max([tcl::mathfunc::max {*}[lindex $segment 2]], 1e-9)**2}]
        set cost [expr {$cost + [segment_miss $law $segment]/$scale}]
    }
    return [expr {$cost/[llength $segments]}]
}

# Fits one pull law to the current that the pull adds in one or more ramps. A segment is
# {times deviations currents}.
proc fit::fit_law {segments} {
    set peak 0.0
    foreach segment $segments {
        set peak [expr {max($peak, [tcl::mathfunc::max {*}[lindex $segment 2]])}]
    }
    if {$peak <= 0} {
        error "the pull never conducts, so it has no law"
    }
    set start [list 2.0 [expr {log(0.1*$peak)}] [expr {log($peak)}] [expr {log(3e8)}] 0.2 \
        [expr {log(20)}] [expr {log(1e7)}]]
    set steps {0.5 1.0 0.5 1.0 0.1 0.5 0.7}
    set cost [list fit::law_cost $segments]
    lassign [minimize $cost $start $steps 1500] vector value
    lassign [minimize $cost $vector $steps 1500] vector value
    set rms [law_rms $segments [law_of $vector]]
    if {$rms > 0.2*$peak} {
        error "the pull law misses the measured current by [format %.2g $rms] A rms against a peak of [format %.2g $peak] A"
    }
    return [dict merge [law_of $vector] [dict create rms $rms peak $peak]]
}

# LINEAR PATH
# The error amplifier's gate current without the pulls, as in reedrail.va: a class-AB first stage into
# an integrator, read through gm2, plus the direct share.
proc fit::linear_current {stage times errors} {
    variable cint
    variable reach
    dict with stage {}
    set integrator 0.0
    set currents {}
    set previous [lindex $times 0]
    foreach time $times error $errors {
        set x [expr {$reach*tanh($gm1*$error/(2*$iq1*$reach))}]
        set integrator [expr {$integrator + ($time - $previous)*$iq1*(exp($x) - exp(-$x))/$cint}]
        lappend currents [expr {$gm2*$integrator + $jump*$error}]
        set previous $time
    }
    return $currents
}

# Nelder-Mead, from a start that the caller estimates.
proc fit::minimize {cost start steps {iterations 2000}} {
    set size [llength $start]
    set simplex [list $start]
    for {set k 0} {$k < $size} {incr k} {
        set vertex $start
        lset vertex $k [expr {[lindex $start $k] + [lindex $steps $k]}]
        lappend simplex $vertex
    }
    set values [lmap vertex $simplex {{*}$cost $vertex}]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set simplex [lmap index $order {lindex $simplex $index}]
        set values [lmap index $order {lindex $values $index}]
        if {abs([lindex $values end] - [lindex $values 0]) < 1e-12 * (1 + abs([lindex $values 0]))} {
            break
        }
        set centroid {}
        for {set k 0} {$k < $size} {incr k} {
            set sum 0.0
            foreach vertex [lrange $simplex 0 end-1] {
                set sum [expr {$sum + [lindex $vertex $k]}]
            }
            lappend centroid [expr {$sum/$size}]
        }
        set worst [lindex $simplex end]
        set reflected [lmap c $centroid w $worst {expr {2*$c - $w}}]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $centroid w $worst {expr {3*$c - 2*$w}}]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset simplex end $expanded
                lset values end $expanded_value
            } else {
                lset simplex end $reflected
                lset values end $reflected_value
            }
            continue
        }
        if {$reflected_value < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $reflected_value
            continue
        }
        set contracted [lmap c $centroid w $worst {expr {0.5*($c + $w)}}]
        set contracted_value [{*}$cost $contracted]
        if {$contracted_value < [lindex $values end]} {
            lset simplex end $contracted
            lset values end $contracted_value
            continue
        }
        set best [lindex $simplex 0]
        for {set k 1} {$k <= $size} {incr k} {
            set vertex [lmap b $best v [lindex $simplex $k] {expr {0.5*($b + $v)}}]
            lset simplex $k $vertex
            lset values $k [{*}$cost $vertex]
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    return [list [lindex $simplex $best] [lindex $values $best]]
}

# PASS DEVICE
# EKV drain current with forward and reverse parts, DIBL as a threshold shift and mobility falling
# with the overdrive, the same expression as reedrail.va. Parameters are
# {log(ispec) vth slope dibl lambda theta}.
proc fit::pass_current {parameters vsg vsd thermal} {
    lassign $parameters log_ispec vth slope dibl lambda theta
    set threshold [expr {$vth - $dibl*abs($vsd)}]
    set scale [expr {2*$slope*$thermal}]
    set forward_root [expr {log1p_exp(($vsg - $threshold)/$scale)}]
    set overdrive [expr {$scale*$forward_root}]
    set forward [expr {$forward_root**2}]
    set reverse [expr {log1p_exp(($vsg - $threshold - $slope*$vsd)/$scale)**2}]
    return [expr {exp($log_ispec)*($forward - $reverse)*(1 + $lambda*abs($vsd))/(1 + $theta*$overdrive)}]
}

proc tcl::mathfunc::log1p_exp {x} {
    if {$x > 30} {
        return [expr {double($x)}]
    }
    return [expr {log(1 + exp($x))}]
}

proc fit::pass_cost {points thermal parameters} {
    lassign $parameters log_ispec vth slope dibl lambda theta
    if {$slope <= 1.0 || $slope > 3.0 || $lambda < 0 || $dibl < 0 || $dibl > 0.5 || $theta < 0 || $theta > 50} {
        return 1e30
    }
    set cost 0.0
    foreach point $points {
        lassign $point vsg vsd current
        set model [pass_current $parameters $vsg $vsd $thermal]
        if {$model <= 0} {
            return 1e30
        }
        set cost [expr {$cost + (log($model) - log($current))**2}]
    }
    return $cost
}

# Points are {vsg vsd current}. Only 20 uA to 12 mA count, the range that the regulator's loads and
# load steps cross, because the EKV expression cannot follow this short device over decades more.
proc fit::fit_pass {points thermal} {
    set used {}
    foreach point $points {
        lassign $point vsg vsd current
        if {$current >= 20e-6 && $current <= 12e-3} {
            lappend used $point
        }
    }
    if {[llength $used] < 8} {
        error "only [llength $used] pass-device points lie between 20 uA and 12 mA"
    }
    set cost [list fit::pass_cost $used $thermal]
    lassign [minimize $cost [list [expr {log(1e-3)}] 0.6 1.3 0.05 0.1 0.5] {1.0 0.1 0.2 0.05 0.1 0.5} 4000] parameters value
    lassign [minimize $cost $parameters {0.5 0.05 0.1 0.02 0.05 0.2} 4000] parameters value
    set rms [expr {sqrt($value/[llength $used])}]
    if {$rms > 0.2} {
        error "the pass-device fit misses by [format %.0f [expr {100*(exp($rms) - 1)}]] percent rms"
    }
    lassign $parameters log_ispec vth slope dibl lambda theta
    return [dict create ispec [expr {exp($log_ispec)}] vth $vth slope $slope dibl $dibl lambda $lambda theta $theta rms $rms]
}

# UNDERSHOOT ERROR
proc fit::undershoot_error {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value]} {
            error "an undershoot reads '$value', which is no number"
        }
    }
    if {$transistors <= 0} {
        error "the transistor undershoot is $transistors V, so no relative error exists"
    }
    return [expr {100.0*abs($model - $transistors)/$transistors}]
}

# ENVIRONMENT
proc fit::environment {} {
    set settings [dict create]
    foreach {key variable} {corner SIGNOFF_CORNER vdd SIGNOFF_VDD temp SIGNOFF_TEMP header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR cload SIGNOFF_CLOAD} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set"
        }
        dict set settings $key $::env($variable)
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $settings $key]]} {
            error "SIGNOFF_[string toupper $key] reads '[dict get $settings $key]', which is no number"
        }
    }
    return $settings
}

# SIMULATION
proc fit::simulate {directory name deck} {
    set path [file join $directory $name.sp]
    set stream [open $path w]
    puts $stream $deck
    close $stream
    set log [file join $directory $name.log]
    # ngspice leaves its model-check file in the working folder, so it runs in the run's own.
    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name.sp: [string range $message 0 200] (log in $log)"
    }
    set text [read_text $log]
    if {[regexp -line {^\s*(Error|Fatal).*$} $text line] || [regexp -line {simulation\(s\) aborted|Timestep too small} $text line]} {
        error "$name.sp: $line"
    }
    return $text
}

proc fit::read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc fit::read_rows {directory name columns} {
    return [table [read_text [file join $directory $name]] $columns]
}

# DECKS
proc fit::time {name {offset 0}} {
    variable at
    return [format %.6gu [expr {[dict get $at $name] + $offset}]]
}

# Supply, reference and the regulator's own load, as in the load-step bench.
proc fit::supply_lines {vdd} {
    variable reference
    return "vsupply supply 0 dc 0 pwl(0 0 10u $vdd)
rsupply supply vin 1
vrefsrc refsrc 0 dc 0 pwl(0 0 10u $reference)
rref refsrc vref 10k
rlight vout 0 [expr {$reference/50e-6}]"
}

proc fit::step_source {} {
    return "istep vout 0 dc 0 pwl(0 0 [time load_rise] 0 [time load_rise 0.2] 9.95m [time load_fall] 9.95m [time load_fall 0.2] 0)"
}

# The small load steps of the reference regulator, 20 ns edges, held 0.4 us.
# The load steps of the reference regulator, 20 ns edges, held 0.4 us.
proc fit::kick_points {} {
    set points {0 0}
    foreach kind {light heavy} {
        set size [kick_size $kind]
        lappend points [time ${kind}_load_step] 0 [time ${kind}_load_step 0.02] $size \
            [time ${kind}_load_step 0.42] $size [time ${kind}_load_step 0.44] 0
    }
    return [join $points]
}

proc fit::kick_size {kind} {
    return [set fit::${kind}_kick]
}

# A twin copies the reference regulator's gate and rail, so it rests at exactly the same point. A
# source in series with its rail applies a deviation, a source in series with its gate a gate step,
# and a pass device driven alike takes its own gate and drain currents out of the twin's.
proc fit::twin {name vdd deviation gate} {
    set n $name
    return "vsupply$n supply$n 0 dc 0 pwl(0 0 10u $vdd)
rsupply$n supply$n vin$n 1
eout$n vout$n deviation$n vout 0 1
vdeviation$n deviation$n 0 dc 0 pwl($deviation)
esense$n sense$n vout$n vout$n 0 0
egate$n xtwin$n.vg gate$n xdut.xreg.vg 0 1
vgate$n gate$n 0 dc 0 pwl($gate)
xtwin$n vin$n 0 vref vout$n sense$n vrefb$n vrefb$n reedrail_open
ecopygate$n passgate$n 0 xtwin$n.vg 0 1
ecopyout$n passout$n 0 vout$n 0 1
ecopyin$n passin$n 0 vin$n 0 1
xpass$n passin$n passgate$n passout$n reedrail_pass"
}

proc fit::characterisation_deck {settings} {
    variable root
    set vdd [dict get $settings vdd]

    # First twin, light load: gate step of 10 mV, 2 mV droop, then the droop ramp of 10 mV/ns and a gate
    # step of 100 mV that moves the adaptive bias. Second twin: a droop step of 60 mV held for 0.3 us
    # and a droop ramp of 50 mV/ns at light load, and after the load rise a gate step, a 2 mV droop and
    # a rise of 10 mV/ns.
    set light [join [list 0 0 [time light_step] 0 [time light_step 0.001] -2m [time light_step 0.4] -2m \
        [time light_step 0.401] 0 [time droop_ramp] 0 [time droop_ramp 0.025] -0.25 [time droop_ramp 0.065] -0.25 \
        [time droop_ramp 0.265] 0]]
    set light_gate [join [list 0 0 [time gate_step] 0 [time gate_step 0.002] -10m [time gate_step 0.2] -10m \
        [time gate_step 0.202] 0 [time bias_step] 0 [time bias_step 0.02] -0.1]]
    set heavy [join [list 0 0 [time medium_step] 0 [time medium_step 0.001] -60m [time medium_step 0.3] -60m \
        [time medium_step 0.301] 0 [time droop_ramp] 0 [time droop_ramp 0.005] -0.25 [time droop_ramp 0.045] -0.25 \
        [time droop_ramp 0.245] 0 [time heavy_step] 0 [time heavy_step 0.001] -2m [time heavy_step 0.4] -2m \
        [time heavy_step 0.401] 0 [time rise_ramp] 0 [time rise_ramp 0.02] 0.2 [time rise_ramp 0.06] 0.2 \
        [time rise_ramp 0.26] 0]]
    set heavy_gate [join [list 0 0 [time heavy_gate] 0 [time heavy_gate 0.002] -10m [time heavy_gate 0.2] -10m \
        [time heavy_gate 0.202] 0]]

    return "reedrail model characterisation: twins of the regulator at rest
.include [dict get $settings header]
.include [dict get $settings netlist]
.include $root/spice/reedrail.spice
.param vdd=$vdd

* REFERENCE REGULATOR
[supply_lines $vdd]
istep vout 0 dc 0 pwl(0 0 [time load_rise] 0 [time load_rise 0.2] 9.95m)
ikick vout 0 dc 0 pwl([kick_points])
cload vout 0 [dict get $settings cload]
xdut vin 0 vref vout reedrail

* TWINS
[twin 1 $vdd $light $light_gate]

[twin 2 $vdd $heavy $heavy_gate]

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xreg.vg) v(vout1) v(vout2) v(xtwin1.vg) v(xtwin2.vg)
save i(egate1) i(ecopygate1) i(eout1) i(ecopyout1) i(esense1) i(egate2) i(ecopygate2) i(eout2) i(ecopyout2) i(esense2)
* The twins' currents are read against 25 ns ramps, so the step is held to 2 ns.
tran 2n [time end_twins] 0 2n
let finish = time\[length(time) - 1\]
if finish lt [time end_twins -0.01]
  echo \"Error: the characterisation stopped at \$&finish s\"
  quit 1
end
let core = i(ecopygate1) - i(egate1)
let rail = i(eout1) - i(ecopyout1) + i(esense1)
let sense = i(esense1)
let pass = -i(ecopyout1)
wrdata light.txt v(vout1) v(xtwin1.vg) core rail sense pass
let core = i(ecopygate2) - i(egate2)
let rail = i(eout2) - i(ecopyout2) + i(esense2)
let sense = i(esense2)
wrdata heavy.txt v(vout2) v(xtwin2.vg) core rail sense
wrdata reference.txt v(vout) v(xdut.xreg.vg)
quit 0
.endc
.end"
}

# The pass device alone: DC curves and its capacitances at the two gate levels of the regulator. The
# gate-drain part is read from the gate's current with the drain driven, because the drain's current
# with the gate driven also carries the channel charge that BSIM gives the drain.
proc fit::pass_deck {settings gate_light gate_heavy} {
    set vdd [dict get $settings vdd]
    set lines {}
    foreach level {light heavy} gate [list $gate_light $gate_heavy] {
        lappend lines "alter vgate dc = $gate" \
            "alter @vgate\[acmag\] = 1" "alter @vdrain\[acmag\] = 0" "ac lin 2 1meg 2meg" \
            "let gate_c = abs(imag(i(vgate)))/(2*pi*frequency)" "let gate_c_$level = mean(gate_c)" \
            "echo \"gate_c_$level = \$&gate_c_$level\"" \
            "alter @vgate\[acmag\] = 0" "alter @vdrain\[acmag\] = 1" "ac lin 2 1meg 2meg" \
            "let miller_c = abs(imag(i(vgate)))/(2*pi*frequency)" "let miller_c_$level = mean(miller_c)" \
            "let drain_c = abs(imag(i(vdrain)))/(2*pi*frequency)" "let drain_c_$level = mean(drain_c)" \
            "echo \"miller_c_$level = \$&miller_c_$level\"" "echo \"drain_c_$level = \$&drain_c_$level\""
    }
    return "reedrail model characterisation: the pass device alone
.include [dict get $settings header]
.include [dict get $settings netlist]

vsource source 0 dc $vdd
vgate gate 0 dc 1.0 ac 0
vdrain drain 0 dc 1.2 ac 0
xpass source gate drain reedrail_pass

.control
set wr_singlescale
set wr_vecnames
dc vgate 0 $vdd 0.01
let current = i(vdrain)
wrdata pass_high.txt current
alter vdrain dc = 1.0
dc vgate 0 $vdd 0.01
let current = i(vdrain)
wrdata pass_low.txt current
alter vdrain dc = 1.2
[join $lines \n]
quit 0
.endc
.end"
}

# The load step, on the transistors or on the model; the first dip and the release are read as the
# load-step bench reads them.
proc fit::step_deck {settings title dut preamble {loader {}}} {
    set vdd [dict get $settings vdd]
    return "reedrail load step for the model fit: $title
$preamble
.param vdd=$vdd

[supply_lines $vdd]
[step_source]
cload vout 0 [dict get $settings cload]
$dut

.control
$loader
save v(vout)
tran 1n [time end_step] 0 1n
let finish = time\[length(time) - 1\]
if finish lt [time end_step -0.01]
  echo \"Error: the transient stopped at \$&finish s\"
  quit 1
end
let missing = -1e30
let rest = missing
let lowest = missing
let loaded = missing
let highest = missing
meas tran rest avg v(vout) from=[time load_rise -2] to=[time load_rise]
meas tran lowest min v(vout) from=[time load_rise] to=[time load_fall]
meas tran loaded avg v(vout) from=[time load_fall -0.5] to=[time load_fall]
meas tran highest max v(vout) from=[time load_fall] to=[time end_step]
if (rest eq missing) + (lowest eq missing) + (loaded eq missing) + (highest eq missing) gt 0
  echo \"Error: a load-step measure found nothing\"
  quit 1
end
if (rest lt 1.17) + (rest gt 1.23) gt 0
  echo \"Error: VOUT rests at \$&rest V before the step, outside 1.17 to 1.23 V\"
  quit 1
end
let undershoot = rest - lowest
let overshoot = highest - loaded
echo \"rest_v = \$&rest\"
echo \"undershoot_v = \$&undershoot\"
echo \"overshoot_v = \$&overshoot\"
quit 0
.endc
.end"
}

# Supply rejection of the model at a steady load, from 10 Hz to 100 MHz. The load is a resistor,
# because with an ideal current source the model's DC solution could land far off regulation, and a
# rest outside 1.17 to 1.23 V prints no figure.
proc fit::psr_deck {settings load cload preamble loader table} {
    variable reference
    set vdd [dict get $settings vdd]
    return "reedrail model supply rejection
$preamble

vsupply supply 0 dc $vdd ac 1
rsupply supply vin 1
vref vref 0 dc $reference
rload vout 0 [expr {$reference/[number $load]}]
cload vout 0 $cload
nmodel vin 0 vref vout reedrail_fit

.control
$loader
op
let vout_rest = v(vout)
echo \"vout_rest_v = \$&vout_rest\"
if (vout_rest lt 1.17) + (vout_rest gt 1.23) gt 0
  echo \"Error: the model rests at \$&vout_rest V, outside 1.17 to 1.23 V\"
  quit 1
end
ac dec 20 10 100meg
let rejection = db(v(vout)/v(vin))
let missing = 1e30
let psr_1k = missing
let psr_100k = missing
meas ac psr_1k find rejection at=1k
meas ac psr_100k find rejection at=100k
if (psr_1k eq missing) + (psr_100k eq missing) gt 0
  echo \"Error: a rejection measure found nothing\"
  quit 1
end
echo \"psr_1k_db = \$&psr_1k\"
echo \"psr_100k_db = \$&psr_100k\"
set wr_singlescale
set wr_vecnames
wrdata $table rejection
quit 0
.endc
.end"
}

proc fit::check_parameters {parameters} {
    dict for {name value} $parameters {
        # Tcl takes nan and inf for doubles, so they are named here.
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "fitted $name is $value"
        }
        if {$value < 0 && ![string match offset_* $name] && $name ne "vth"} {
            error "fitted $name is $value, below zero"
        }
    }
    foreach name {gm1_light gm1_heavy iq1_light iq1_heavy tau_bias down_firing up_firing down_limit up_limit
            down_width up_width down_sensitivity up_sensitivity down_recovery up_recovery} {
        if {[dict get $parameters $name] <= 0} {
            error "fitted $name is [dict get $parameters $name]"
        }
    }
}

# MEASUREMENTS
proc fit::rest_levels {rows} {
    variable at
    set us 1e-6
    set levels [dict create]
    foreach {level name} {light load_rise heavy heavy_step} {
        set stop [expr {[dict get $at $name]*$us}]
        dict set levels vout_$level [mean $rows 1 [expr {$stop - 0.5*$us}] $stop]
        dict set levels gate_$level [mean $rows 2 [expr {$stop - 0.5*$us}] $stop]
    }
    return $levels
}

# The 2 mV droop: the sense pin's current step gives gm1 and its rest level iq1.
# COLUMNS name the vout and sense columns.
proc fit::first_stage {rows start columns} {
    lassign $columns vout sense
    set before [expr {$start - 0.1e-6}]
    set sense_rest [mean $rows $sense $before $start]
    set step [expr {[value_at $rows $vout $before] - [value_at $rows $vout [expr {$start + 0.2e-6}]]}]
    if {$step < 1e-3} {
        error "the small droop reads [format %.3g $step] V, not 2 mV"
    }
    set sense_step [expr {[mean $rows $sense [expr {$start + 5e-9}] [expr {$start + 50e-9}]] - $sense_rest}]
    set gm1 [expr {abs($sense_step)/$step}]
    if {$gm1 <= 0} {
        error "the small droop moves no current in the sense pin"
    }
    return [dict create iq1 [expr {0.5*abs($sense_rest)}] gm1 $gm1]
}

# The 10 mV gate step: the charge on the gate pin and on the rail pins, and the gate pin's current
# once the step is over. COLUMNS name the gate, core and rail columns.
proc fit::gate_step {rows start columns} {
    lassign $columns gate core rail
    set core_rest [mean $rows $core [expr {$start - 0.1e-6}] $start]
    set rail_rest [mean $rows $rail [expr {$start - 0.1e-6}] $start]
    set total [capacitance $rows $core $gate $start [expr {$start + 3e-9}] $core_rest]
    set cmiller [capacitance $rows $rail $gate $start [expr {$start + 3e-9}] $rail_rest]
    set change [expr {[value_at $rows $gate [expr {$start + 0.1e-6}]] - [value_at $rows $gate $start]}]
    set held [expr {[mean $rows $core [expr {$start + 20e-9}] [expr {$start + 190e-9}]] - $core_rest}]
    return [dict create cmiller $cmiller cgate [expr {max($total - $cmiller, 0.0)}] ggate [expr {max($held/$change, 0.0)}]]
}

# The current that a pull adds during a ramp: the core's current, less its rest level, its Miller
# capacitance's share and the linear path, against the deviation. SIGN is 1 for a droop and -1 for a
# rise. The result is one segment for fit_law.
proc fit::pull_segment {rows start stop columns sign stage cmiller} {
    lassign $columns vout core
    set rest_vout [mean $rows $vout [expr {$start - 50e-9}] $start]
    set rest_core [mean $rows $core [expr {$start - 50e-9}] $start]
    set step 0.25e-9
    set grid [resample $rows [list $vout $core] $start $stop $step]
    set times [lmap row $grid {lindex $row 0}]
    set errors [lmap row $grid {expr {$rest_vout - [lindex $row 1]}}]
    set linear [linear_current $stage $times $errors]
    set deviations {}
    set currents {}
    set previous [lindex $grid 0 1]
    foreach row $grid error $errors share $linear {
        set displacement [expr {$cmiller*($previous - [lindex $row 1])/$step}]
        lappend deviations [expr {$sign*$error}]
        lappend currents [expr {$sign*([lindex $row 2] - $rest_core - $displacement - $share)}]
        set previous [lindex $row 1]
    }
    return [list [lrange $times 1 end] [lrange $deviations 1 end] [lrange $currents 1 end]]
}

# The reference regulator's answer to a small load step: VOUT less its level before, on a 2 ns grid.
proc fit::kick_response {rows start} {
    set rest [mean $rows 1 [expr {$start - 0.2e-6}] $start]
    set grid [resample $rows {1} $start [expr {$start + 0.8e-6}] 2e-9]
    return [lmap row $grid {list [expr {[lindex $row 0] - $start}] [expr {[lindex $row 1] - $rest}]}]
}

# Both responses lie on the same grid, so they are compared point by point.
proc fit::response_cost {measured modelled} {
    if {[llength $measured] != [llength $modelled]} {
        error "the responses have [llength $measured] and [llength $modelled] points"
    }
    set error 0.0
    set size 0.0
    foreach point $measured other $modelled {
        set value [lindex $point 1]
        set error [expr {$error + ($value - [lindex $other 1])**2}]
        set size [expr {$size + $value**2}]
    }
    if {$size <= 0} {
        error "the small load step does not move VOUT"
    }
    return [expr {sqrt($error/$size)}]
}

# A SPICE number with an engineering suffix, as signoff and the decks spell it (0.0, 10p, 50u, 1e-11)
proc fit::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        error "'$text' is no SPICE number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {double($value)*$scale}]
}

# LINEAR PATH IN THE LOOP
# gm2 and the direct share are what the twins cannot see, because the inner loops through the gate
# and the outer Miller capacitors are open there. They are fitted to the closed loop's answer to a
# small load step at each load, with the model's pulls idle.
# The model powers up faster than the bench does, because only its rest point matters here, and rests
# 8 us before the step, because at light load it rings for some microseconds as the transistors do.
proc fit::kick_deck {settings parameters kind} {
    variable reference
    set vdd [dict get $settings vdd]
    set kick [kick_size $kind]
    set base [expr {$kind eq "heavy" ? 9.95e-3 : 0}]
    set model [join [lmap {name value} $parameters {format "+ %s=%.6g" $name $value}] \n]
    return "reedrail model load step of the fit
.model reedrail_fit reedrail
$model
vsupply supply 0 dc 0 pwl(0 0 2u $vdd)
rsupply supply vin 1
vrefsrc refsrc 0 dc 0 pwl(0 0 2u $reference)
rref refsrc vref 10k
rlight vout 0 [expr {$reference/50e-6}]
ibase vout 0 dc 0 pwl(0 0 3u 0 3.2u $base)
ikick vout 0 dc 0 pwl(0 0 10u 0 10.02u $kick 10.42u $kick 10.44u 0)
cload vout 0 [dict get $settings cload]
nmodel vin 0 vref vout reedrail_fit

.control
pre_osdi [file join $fit::root build model reedrail.osdi]
set wr_singlescale
set wr_vecnames
tran 2n 10.85u 0 2n
wrdata kick.txt v(vout)
quit 0
.endc
.end"
}

# How far the model's answer to one of the reference regulator's load steps misses, with NAMES of
# parameters set to the exponentials of VECTOR.
proc fit::kick_cost {settings parameters kind measured names vector} {
    foreach name $names value $vector {
        dict set parameters $name [expr {exp($value)}]
    }
    set directory [dict get $settings dir]
    if {[catch {simulate $directory kick [kick_deck $settings $parameters $kind]}]} {
        return 1e30
    }
    set rows [read_rows $directory kick.txt {time v(vout)}]
    return [response_cost $measured [kick_response $rows 10e-6]]
}

proc fit::fit_kick {settings parameters kind measured names iterations} {
    set start [lmap name $names {expr {log([dict get $parameters $name])}}]
    set steps [lmap name $names {expr {1.0}}]
    lassign [minimize [list fit::kick_cost $settings $parameters $kind $measured $names] $start $steps $iterations] vector cost
    if {$cost > 0.5} {
        error "the model's answer to the $kind load step misses by [format %.0f [expr {100*$cost}]] percent rms"
    }
    set found [dict create miss $cost]
    foreach name $names value $vector {
        dict set found $name [expr {exp($value)}]
    }
    return $found
}

# MAIN
proc fit::write_parameters {path parameters} {
    set stream [open $path w]
    puts $stream ".model reedrail_fit reedrail"
    puts $stream [join [lmap {name value} $parameters {format "+ %s=%.6g" $name $value}] \n]
    close $stream
}

proc fit::main {} {
    variable root
    variable at
    variable cint
    variable reference
    set us 1e-6
    set settings [environment]
    set directory [dict get $settings dir]
    set osdi [file join $root build model reedrail.osdi]
    if {![file exists $osdi]} {
        error "$osdi is missing, so the model cannot run"
    }
    set transistors ".include [dict get $settings header]\n.include [dict get $settings netlist]\n.include $root/spice/reedrail.spice"
    set vdd [dict get $settings vdd]
    set thermal [expr {1.380649e-23*([dict get $settings temp] + 273.15)/1.602176634e-19}]

    # CHARACTERISATION
    simulate $directory characterisation [characterisation_deck $settings]
    set reference_rows [read_rows $directory reference.txt {time v(vout) v(xdut.xreg.vg)}]
    set light [read_rows $directory light.txt {time v(vout1) v(xtwin1.vg) core rail sense pass}]
    set heavy [read_rows $directory heavy.txt {time v(vout2) v(xtwin2.vg) core rail sense}]
    set rest [rest_levels $reference_rows]

    set text [simulate $directory pass [pass_deck $settings [dict get $rest gate_light] [dict get $rest gate_heavy]]]
    set capacitance [figures $text {gate_c_light miller_c_light drain_c_light gate_c_heavy miller_c_heavy drain_c_heavy}]
    set points {}
    foreach {name vout} {high 1.2 low 1.0} {
        foreach row [read_rows $directory pass_$name.txt {v-sweep current}] {
            lassign $row gate current
            lappend points [list [expr {$vdd - $gate}] [expr {$vdd - $vout}] $current]
        }
    }
    set pass [fit_pass $points $thermal]

    # PARAMETERS, EACH FROM ITS MEASUREMENT
    set p [dict create]

    # Pass device: DC curves of the device alone, capacitances at the two rest gates.
    foreach name {ispec vth slope dibl lambda theta} {
        dict set p $name [dict get $pass $name]
    }
    dict set p thermal $thermal
    dict set p vsg_light [expr {$vdd - [dict get $rest gate_light]}]
    dict set p vsg_heavy [expr {$vdd - [dict get $rest gate_heavy]}]
    foreach level {light heavy} {
        dict set p cgs_$level [expr {[dict get $capacitance gate_c_$level] - [dict get $capacitance miller_c_$level]}]
    }
    dict set p cgd [expr {0.5*([dict get $capacitance miller_c_light] + [dict get $capacitance miller_c_heavy])}]
    dict set p cdb [expr {0.5*([dict get $capacitance drain_c_light] + [dict get $capacitance drain_c_heavy]) - [dict get $p cgd]}]

    # Core capacitance and the gate pin's answer: the twins' gate steps.
    set light_gate [gate_step $light [expr {[dict get $at gate_step]*$us}] {2 3 4}]
    set heavy_gate [gate_step $heavy [expr {[dict get $at heavy_gate]*$us}] {2 3 4}]
    dict set p cmiller [dict get $light_gate cmiller]
    dict set p cgate [dict get $light_gate cgate]
    dict set p ggate_light [dict get $light_gate ggate]
    dict set p ggate_heavy [dict get $heavy_gate ggate]

    # Rail pins: the start of the droop ramp, below the pull-down's threshold, less the Miller part.
    set start [expr {[dict get $at droop_ramp]*$us}]
    set rail_rest [mean $light 4 [expr {$start - 50e-9}] $start]
    set rail [capacitance $light 4 1 $start [expr {$start + 8e-9}] $rail_rest]
    dict set p crail [expr {max(-$rail - [dict get $p cmiller], 0.0)}]

    # Offsets: the reference regulator at rest at both loads.
    dict set p offset_light [expr {[dict get $rest vout_light] - $reference}]
    dict set p offset_heavy [expr {[dict get $rest vout_heavy] - $reference}]

    # Adaptive bias: the sense pin settles after the 100 mV gate step.
    dict set p load_light $fit::light
    dict set p load_heavy $fit::heavy
    set start [expr {([dict get $at bias_step] + 0.02)*$us}]
    dict set p tau_bias [time_constant $light 5 $start [expr {$start + 1.25e-6}] 0.25e-6]

    # First stage: the twins' 2 mV droops. The integrator's scale is the model's own.
    dict set p cint $cint
    dict set p reach $fit::reach
    set stages [dict create]
    foreach level {light heavy} rows [list $light $heavy] name {light_step heavy_step} columns {{1 5} {1 5}} {
        set stage [first_stage $rows [expr {[dict get $at $name]*$us}] $columns]
        dict set p iq1_$level [dict get $stage iq1]
        dict set p gm1_$level [dict get $stage gm1]
        # A start for the loop fit: gm2 as if the outer Miller capacitor were 1 pF.
        dict set p gm2_$level [expr {1e-12*[dict get $stage gm1]/$cint}]
        dict set p jump_$level [dict get $stage gm1]
    }

    # Pulls idle while the small steps fit the linear path.
    foreach prefix {down up} {
        foreach {name value} {threshold 50 gain 1e-12 limit 1e-12 firing 1e8 width 0.2 sensitivity 20 recovery 1e7} {
            dict set p ${prefix}_$name $value
        }
    }

    # Linear path: the reference regulator's small load steps.
    set misses [dict create]
    foreach level {light heavy} {
        set measured [kick_response $reference_rows [expr {[dict get $at ${level}_load_step]*$us}]]
        set linear [fit_kick $settings $p $level $measured [list gm2_$level jump_$level] 40]
        dict set p gm2_$level [dict get $linear gm2_$level]
        dict set p jump_$level [dict get $linear jump_$level]
        dict set misses $level [dict get $linear miss]
    }

    # Pulls: the twins' ramps and steps, with the linear path as fitted taken out. The droop pull-down
    # takes the droop ramps of 10 and 50 mV/ns and the held 60 mV droop at light load, and the release
    # pull-up the rise at heavy load.
    set cmiller [dict get $p cmiller]
    foreach level {light heavy} {
        dict set stages $level [dict create iq1 [dict get $p iq1_$level] gm1 [dict get $p gm1_$level] \
            gm2 [dict get $p gm2_$level] jump [dict get $p jump_$level]]
    }
    set droop [expr {[dict get $at droop_ramp]*$us}]
    set medium [expr {[dict get $at medium_step]*$us}]
    set rise [expr {[dict get $at rise_ramp]*$us}]
    set down [list [pull_segment $light $droop [expr {$droop + 60e-9}] {1 3} 1 [dict get $stages light] $cmiller] \
        [pull_segment $heavy $droop [expr {$droop + 20e-9}] {1 3} 1 [dict get $stages light] $cmiller] \
        [pull_segment $heavy $medium [expr {$medium + 150e-9}] {1 3} 1 [dict get $stages light] $cmiller]]
    set up [list [pull_segment $heavy $rise [expr {$rise + 40e-9}] {1 3} -1 [dict get $stages heavy] $cmiller]]
    set laws [dict create down [fit_law $down] up [fit_law $up]]
    foreach prefix {down up} {
        foreach key {threshold gain limit firing width sensitivity recovery} {
            dict set p ${prefix}_$key [dict get $laws $prefix $key]
        }
    }
    check_parameters $p
    write_parameters [file join $directory reedrail_fit.param] $p

    # LOAD STEP, TRANSISTORS AND MODEL
    set model_preamble ".include $directory/reedrail_fit.param"
    set text [simulate $directory step_transistors [step_deck $settings transistors "xdut vin 0 vref vout reedrail" $transistors]]
    set measured [figures $text {undershoot_v overshoot_v}]
    set text [simulate $directory step_model [step_deck $settings model "nmodel vin 0 vref vout reedrail_fit" $model_preamble "pre_osdi $osdi"]]
    set model [figures $text {undershoot_v overshoot_v}]

    # SUPPLY REJECTION OF THE MODEL
    set text [simulate $directory psr_model [psr_deck $settings 10m [dict get $settings cload] $model_preamble "pre_osdi $osdi" psr_model.txt]]
    set rejection [figures $text {psr_1k_db psr_100k_db}]

    # FIGURES
    set printed [list \
        transistor_undershoot_mv [expr {1e3*[dict get $measured undershoot_v]}] \
        model_undershoot_mv [expr {1e3*[dict get $model undershoot_v]}] \
        transistor_overshoot_mv [expr {1e3*[dict get $measured overshoot_v]}] \
        model_overshoot_mv [expr {1e3*[dict get $model overshoot_v]}] \
        model_psr_1k_db [dict get $rejection psr_1k_db] \
        model_psr_100k_db [dict get $rejection psr_100k_db] \
        light_kick_miss_pct [expr {100*[dict get $misses light]}] \
        heavy_kick_miss_pct [expr {100*[dict get $misses heavy]}]]
    foreach prefix {down up} {
        set law [dict get $laws $prefix]
        lappend printed ${prefix}_threshold [dict get $law threshold] ${prefix}_gain_ua [expr {1e6*[dict get $law gain]}] \
            ${prefix}_limit_ua [expr {1e6*[dict get $law limit]}] ${prefix}_firing_per_ns [expr {1e-9*[dict get $law firing]}] \
            ${prefix}_width [dict get $law width] ${prefix}_sensitivity_per_v [dict get $law sensitivity] \
            ${prefix}_recovery_per_us [expr {1e-6*[dict get $law recovery]}] \
            ${prefix}_fit_rms_ua [expr {1e6*[dict get $law rms]}] ${prefix}_at_10mv_per_ns_ua [expr {1e6*[law_at $law 1e7]}]
    }
    foreach {name scale} {cmiller 1e12 cgate 1e12 crail 1e12 cgd 1e12 tau_bias 1e9 gm1_light 1e6 gm1_heavy 1e6
            gm2_light 1e6 gm2_heavy 1e6 jump_light 1e6 jump_heavy 1e6 ggate_light 1e6 ggate_heavy 1e6} {
        lappend printed ${name}_[dict get {1e12 pf 1e9 ns 1e6 ua_per_v} $scale] [expr {$scale*[dict get $p $name]}]
    }
    lappend printed pass_fit_rms_pct [expr {100*(exp([dict get $pass rms]) - 1)}] \
        undershoot_error_pct [undershoot_error [dict get $model undershoot_v] [dict get $measured undershoot_v]]
    foreach {name value} $printed {
        puts "$name = [format %.4g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main} message]} {
        puts stderr "fit: $message"
        exit 1
    }
    exit 0
}
