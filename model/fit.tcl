#!/usr/bin/env tclsh

namespace eval fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable light 50e-6
    variable heavy 10e-3
    variable caps {CMP CMN CGD CA CB CQ}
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

# UNITY CROSSING
# First fall of the loop gain through 1, interpolated on log axes.
proc fit::unity_crossing {points} {
    set previous {}
    foreach point $points {
        lassign $point frequency gain
        if {$frequency <= 0 || $gain <= 0} {
            error "a loop-gain point is not positive"
        }
        if {$previous ne ""} {
            lassign $previous low_frequency low_gain
            if {$low_gain >= 1 && $gain < 1} {
                set share [expr {log($low_gain)/(log($low_gain) - log($gain))}]
                return [expr {exp(log($low_frequency) + $share*(log($frequency) - log($low_frequency)))}]
            }
        }
        set previous $point
    }
    error "the loop gain never falls through 1"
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

# PASS DEVICE
# EKV drain current with forward and reverse parts, the same expression as reedrail.va.
proc fit::pass_current {parameters vsg vsd thermal} {
    lassign $parameters log_ispec vth slope lambda
    set scale [expr {2*$slope*$thermal}]
    set forward [expr {log1p_exp(($vsg - $vth)/$scale)**2}]
    set reverse [expr {log1p_exp(($vsg - $vth - $slope*$vsd)/$scale)**2}]
    return [expr {exp($log_ispec)*($forward - $reverse)*(1 + $lambda*$vsd)}]
}

proc tcl::mathfunc::log1p_exp {x} {
    if {$x > 30} {
        return [expr {double($x)}]
    }
    return [expr {log(1 + exp($x))}]
}

proc fit::pass_cost {parameters points thermal} {
    lassign $parameters log_ispec vth slope lambda
    if {$slope <= 1.0 || $slope > 3.0 || $lambda < 0} {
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

# Nelder-Mead on the log error, from a start that the caller estimates.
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

# Points are {vsg vsd current}. Only 5 uA to 30 mA count, the range a load step crosses.
proc fit::fit_pass {points thermal} {
    set used {}
    foreach point $points {
        lassign $point vsg vsd current
        if {$current >= 5e-6 && $current <= 30e-3} {
            lappend used $point
        }
    }
    if {[llength $used] < 8} {
        error "only [llength $used] pass-device points lie between 5 uA and 30 mA"
    }
    set start [list [expr {log(1e-3)}] 0.6 1.3 0.1]
    set steps {1.0 0.1 0.2 0.1}
    lassign [minimize [list fit::pass_cost_of $used $thermal] $start $steps] parameters cost
    set rms [expr {sqrt($cost/[llength $used])}]
    if {$rms > 0.2} {
        error "the pass-device fit misses by [format %.0f [expr {100*(exp($rms) - 1)}]] percent rms"
    }
    lassign $parameters log_ispec vth slope lambda
    return [dict create ispec [expr {exp($log_ispec)}] vth $vth slope $slope lambda $lambda rms $rms]
}

proc fit::pass_cost_of {points thermal parameters} {
    return [pass_cost $parameters $points $thermal]
}

# CAPACITORS
# Drawn sizes of the compensation capacitors, read from the cell netlist.
proc fit::mim_sizes {text names} {
    set sizes [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^X(\S+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> name rest]} {
            set name [string toupper $name]
            if {[lsearch -exact $names $name] < 0} continue
            if {![regexp -nocase {\mW=([0-9.eE+-]+)} $rest -> width] || ![regexp -nocase {\mL=([0-9.eE+-]+)} $rest -> length]} {
                error "capacitor $name has no W or L"
            }
            if {[dict exists $sizes $name]} {
                error "capacitor $name appears twice"
            }
            dict set sizes $name [list $width $length]
        }
    }
    foreach name $names {
        if {![dict exists $sizes $name]} {
            error "capacitor $name is not in the netlist"
        }
    }
    return $sizes
}

# ENVIRONMENT
proc fit::environment {} {
    set settings [dict create]
    foreach {key variable} {corner SIGNOFF_CORNER vdd SIGNOFF_VDD temp SIGNOFF_TEMP header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set"
        }
        dict set settings $key $::env($variable)
    }
    dict set settings cload [expr {[info exists ::env(SIGNOFF_CLOAD)] ? $::env(SIGNOFF_CLOAD) : "100p"}]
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
    set stream [open $log]
    set text [read $stream]
    close $stream
    if {[regexp -line {^Error:.*$} $text line]} {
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

# Copies reedrail_open with VG brought out, so that benches can hold the gate.
proc fit::open_with_gate {} {
    variable root
    set text [read_text [file join $root spice reedrail.spice]]
    if {![regexp {(?s)\.subckt reedrail_open ([^\n]*)\n(.*?)\.ends reedrail_open} $text -> ports body]} {
        error "spice/reedrail.spice has no reedrail_open"
    }
    return ".subckt fit_open $ports VG\n$body.ends fit_open"
}

# DECKS
# One regulator with its loop open at VSENSE, loaded for LOAD amps; its nets end in SUFFIX.
proc fit::open_loop {suffix vdd load} {
    set s $suffix
    return [join [list \
        "vin$s sup$s 0 dc $vdd ac 0" \
        "rin$s sup$s vin$s 1" \
        "rload$s vout$s 0 [expr {1.2/$load}]" \
        "lbreak$s vout$s vsense$s 1e6" \
        "cinj$s vsense$s inj$s 1" \
        "vinj$s inj$s 0 dc 0 ac 1" \
        "x$s vin$s 0 vref vout$s vsense$s vrefb$s vrefb$s vg$s fit_open"] \n]
}

proc fit::characterisation_deck {settings sizes} {
    variable root
    variable light
    variable heavy
    set vdd [dict get $settings vdd]

    set cap_lines {}
    set cap_measures {}
    set cap_echoes {}
    foreach name [dict keys $sizes] {
        lassign [dict get $sizes $name] width length
        set node [string tolower c$name]
        lappend cap_lines "v$node $node 0 dc 0 ac 1" "x$node $node 0 sky130_fd_pr__cap_mim_m3_1 W=$width L=$length MF=1 m=1"
        lappend cap_measures "let cap_[string tolower $name] = abs(imag(i(v$node)))/(2*pi*frequency)"
        lappend cap_echoes [mean_point cap_[string tolower $name]]
    }

    set deck "reedrail fit: pass device, capacitors, open loop and gate drive
.include [dict get $settings header]
.include [dict get $settings netlist]
.include $root/spice/reedrail.spice
[open_with_gate]

* PASS DEVICE
vpin pin 0 dc $vdd
vpg pg 0 dc 1.0
vpout pout 0 dc 1.2
xpass pin pg pout reedrail_pass
vcin cin 0 dc $vdd
vcg cg 0 dc 1.0 ac 0
vcout cout 0 dc 1.2 ac 0
xpassc cin cg cout reedrail_pass

* CAPACITORS
[join $cap_lines \n]

* OPEN LOOP
* The break passes DC through the inductor and AC through the capacitor, so the loop finds its own
* operating point and is open from far below its dominant pole.
[open_loop l $vdd $light]

[open_loop h $vdd $heavy]

vref vref 0 dc 1.2

* GATE DRIVE
* VG and VOUT are held, and VSENSE is pulled 200 mV off to either side to read the largest current
* that the error amplifier can sink from or source into the pass gate.
vins vins 0 dc $vdd
vouts vouts 0 dc 1.2
vsenses vsenses 0 dc 1.2
vgs vgs 0 dc 1.0
xs vins 0 vref vouts vsenses vrefbs vrefbs vgs fit_open

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let vout_light = v(voutl)
let vout_heavy = v(vouth)
let vg_light = v(vgl)
let vg_heavy = v(vgh)
echo \"vout_light = \$&vout_light\"
echo \"vout_heavy = \$&vout_heavy\"
echo \"vg_light = \$&vg_light\"
echo \"vg_heavy = \$&vg_heavy\"
set gate_light = \$&vg_light
set gate_heavy = \$&vg_heavy
let outside = (vout_light lt 1.17) + (vout_light gt 1.23) + (vout_heavy lt 1.17) + (vout_heavy gt 1.23)
if outside gt 0
  echo \"Error: an open-loop operating point lies outside 1.17 to 1.23 V\"
  quit 1
end
[device_echoes]

* LOOP GAIN AND STAGE GAINS
ac dec 20 0.1 1g
let loop_light = mag(v(voutl)/v(vsensel))
let loop_heavy = mag(v(vouth)/v(vsenseh))
wrdata [dict get $settings dir]/fit_loop.txt loop_light loop_heavy
let first_light = mag(v(xl.xcore.xerramp.v1)/v(vsensel))
let second_light = mag(v(vgl)/v(xl.xcore.xerramp.v1))
let first_heavy = mag(v(xh.xcore.xerramp.v1)/v(vsenseh))
let second_heavy = mag(v(vgh)/v(xh.xcore.xerramp.v1))
[first_point first_light second_light first_heavy second_heavy]

* CAPACITORS AT 1 MHZ
ac lin 2 1meg 2meg
[join $cap_measures \n]
[join $cap_echoes \n]

* PASS GATE AND DRAIN CAPACITANCE
[capacitance_runs]

* SUPPLY GAIN ON VG, LOOP OPEN
alter @vinjl\[acmag\] = 0
alter @vinl\[acmag\] = 1
ac lin 2 10 20
let supply_vg = mag(v(vgl))
[mean_point supply_vg]

* PASS DEVICE CURVES
dc vpg 0 $vdd 0.01
let current = i(vpout)
wrdata [dict get $settings dir]/fit_pass_high.txt current
alter vpout dc = 1.0
dc vpg 0 $vdd 0.01
let current = i(vpout)
wrdata [dict get $settings dir]/fit_pass_low.txt current

* GATE DRIVE
alter vgs dc = \$gate_light
alter vsenses dc = 1.0
op
let gate_sink = -i(vgs)
echo \"gate_sink = \$&gate_sink\"
alter vgs dc = \$gate_heavy
alter vsenses dc = 1.4
op
let gate_source = i(vgs)
echo \"gate_source = \$&gate_source\"
quit 0
.endc
.end"
    return $deck
}

# Prints the mean of each vector over a short sweep.
proc fit::mean_point {args} {
    set lines {}
    foreach vector $args {
        lappend lines "let ${vector}_mean = mean(${vector})" "echo \"$vector = \$&${vector}_mean\""
    }
    return [join $lines \n]
}

# Prints the first point of each vector, which ngspice cannot index inside an echo.
proc fit::first_point {args} {
    set lines {}
    foreach vector $args {
        lappend lines "let ${vector}_first = ${vector}\[0\]" "echo \"$vector = \$&${vector}_first\""
    }
    return [join $lines \n]
}

proc fit::capacitance_runs {} {
    set lines {}
    foreach level {light heavy} {
        lappend lines "alter vcg dc = \$gate_$level" \
            "alter @vcg\[acmag\] = 1" "alter @vcout\[acmag\] = 0" "ac lin 2 1meg 2meg" \
            "let pass_gate_c_$level = abs(imag(i(vcg)))/(2*pi*frequency)" \
            "let pass_miller_c_$level = abs(imag(i(vcout)))/(2*pi*frequency)" \
            [mean_point pass_gate_c_$level pass_miller_c_$level] \
            "alter @vcg\[acmag\] = 0" "alter @vcout\[acmag\] = 1" "ac lin 2 1meg 2meg" \
            "let pass_drain_c_$level = abs(imag(i(vcout)))/(2*pi*frequency)" \
            [mean_point pass_drain_c_$level]
    }
    return [join $lines \n]
}

# Small-signal figures of the devices that set the class-AB stages.
proc fit::device_echoes {} {
    set lines {}
    foreach level {light heavy} instance {xl xh} {
        foreach {figure device model parameter} {
            gm13 xm13 pfet_01v8_lvt gm gm14 xm14 nfet_01v8_lvt gm
            gm12 xm12 nfet_01v8 gm gm12d xm12d nfet_01v8 gm gm11 xm11 pfet_01v8 gm gm11d xm11d pfet_01v8 gm
            id12 xm12 nfet_01v8 id id8 xm8 pfet_01v8 id gm8 xm8 pfet_01v8 gm gm9 xm9 nfet_01v8 gm gm7 xm7 pfet_01v8 gm
            cgg13 xm13 pfet_01v8_lvt cgg cgg14 xm14 nfet_01v8_lvt cgg
        } {
            set vector "@m.$instance.xcore.xerramp.$device.msky130_fd_pr__$model\[$parameter\]"
            lappend lines "let ${figure}_$level = abs($vector)" "echo \"${figure}_$level = \$&${figure}_$level\""
        }
    }
    return [join $lines \n]
}

proc fit::step_deck {settings dut preamble {loader {}}} {
    set cload [dict get $settings cload]
    set vdd [dict get $settings vdd]
    return "reedrail load step for the model fit
$preamble

* SUPPLY AND REFERENCE
vsupply supply 0 dc 0 pwl(0 0 10u $vdd)
rsupply supply vin 1
vrefsrc refsrc 0 dc 0 pwl(0 0 10u 1.2)
rref refsrc vref 10k

* LOAD
rlight vout 0 [expr {1.2/50e-6}]
istep vout 0 dc 0 pwl(0 0 60u 0 60.2u [expr {10e-3 - 50e-6}] 80u [expr {10e-3 - 50e-6}] 80.2u 0)
cload vout 0 $cload

$dut

.control
$loader
set num_threads=1
save v(vout)
tran 5n 82u 0 10n
* A run that stops early still measures over what it has, so its end time is checked first.
let finish = time\[length(time) - 1\]
if finish lt 81.9u
  echo \"Error: the transient stopped at \$&finish s\"
  quit 1
end
let missing = -1e30
let settled = missing
let lowest = missing
meas tran settled avg v(vout) from=58u to=60u
meas tran lowest min v(vout) from=60u to=80u
if (settled eq missing) + (lowest eq missing) gt 0
  echo \"Error: a load-step measure found nothing\"
  quit 1
end
if (settled lt 1.17) + (settled gt 1.23) gt 0
  echo \"Error: VOUT settles at \$&settled V before the step, outside 1.17 to 1.23 V\"
  quit 1
end
let undershoot = settled - lowest
echo \"settled_v = \$&settled\"
echo \"undershoot_v = \$&undershoot\"
quit 0
.endc
.end"
}

# PARAMETERS
proc fit::parameters {figures sizes_c pass thermal} {
    variable light
    variable heavy
    set f $figures
    set cm [expr {[dict get $sizes_c CMP] + [dict get $sizes_c CMN]}]
    set ca [expr {[dict get $sizes_c CA] + [dict get $sizes_c CB]}]

    foreach level {light heavy} {
        set gm1($level) [expr {2*acos(-1)*[dict get $f unity_$level]*($cm + $ca)}]
    }
    set gm2 [expr {[dict get $f gm13_light]*[dict get $f gm12_light]/[dict get $f gm12d_light] \
        + [dict get $f gm14_light]*[dict get $f gm11_light]/[dict get $f gm11d_light]}]
    set r1 [expr {[dict get $f first_light]/$gm1(light)}]
    set r2 [expr {[dict get $f second_light]/$gm2}]
    set pass_miller [expr {0.5*([dict get $f pass_miller_c_light] + [dict get $f pass_miller_c_heavy])}]
    set gate [expr {0.5*([dict get $f pass_gate_c_light] + [dict get $f pass_gate_c_heavy])}]
    set drain [expr {0.5*([dict get $f pass_drain_c_light] + [dict get $f pass_drain_c_heavy])}]
    set share [expr {min(max([dict get $f supply_vg], 0.0), 1.0)}]

    return [dict create \
        gm1_light $gm1(light) gm1_heavy $gm1(heavy) \
        iq1_light [dict get $f id8_light] iq1_heavy [dict get $f id8_heavy] \
        load_light $light load_heavy $heavy tau_bias 1e-9 \
        r1 $r1 c1 [expr {[dict get $f cgg13_light] + [dict get $f cgg14_light]}] \
        cm $cm ca $ca gma [expr {0.5*([dict get $f gm8_light] + [dict get $f gm9_light])}] \
        cq [dict get $sizes_c CQ] gmf [dict get $f gm7_light] \
        cgd [expr {[dict get $sizes_c CGD] + $pass_miller}] \
        gm2 $gm2 iq2 [dict get $f id12_light] \
        isink [dict get $f gate_sink] isource [dict get $f gate_source] \
        r2 $r2 supply_share $share c2 [expr {$gate - $pass_miller}] \
        ispec [dict get $pass ispec] vth [dict get $pass vth] slope [dict get $pass slope] \
        thermal $thermal lambda [dict get $pass lambda] \
        cout [expr {$drain - $pass_miller}]]
}

proc fit::check_parameters {parameters} {
    dict for {name value} $parameters {
        if {![string is double -strict $value] || $value < 0 && $name ne "vth"} {
            error "fitted $name is $value"
        }
    }
    foreach name {isink isource gm1_light gm1_heavy gm2 r1 r2 c2} {
        if {[dict get $parameters $name] <= 0} {
            error "fitted $name is [dict get $parameters $name]"
        }
    }
}

# MAIN
proc fit::main {} {
    variable root
    variable caps
    set settings [environment]
    set directory [dict get $settings dir]
    set osdi [expr {[info exists ::env(REEDRAIL_OSDI)] ? $::env(REEDRAIL_OSDI) : [file join $root build model reedrail.osdi]}]
    if {![file exists $osdi]} {
        error "$osdi is missing, so the model cannot run"
    }
    set thermal [expr {1.380649e-23*([dict get $settings temp] + 273.15)/1.602176634e-19}]

    set netlist_text [read_text [dict get $settings netlist]]
    foreach path [regexp -all -inline -line {^\.include\s+(\S+)} $netlist_text] {
        if {[string match .include* $path]} continue
        append netlist_text \n [read_text $path]
    }
    set sizes [mim_sizes $netlist_text $caps]

    # CHARACTERISATION
    set text [simulate $directory fit_characterisation [characterisation_deck $settings $sizes]]
    set names {vout_light vout_heavy vg_light vg_heavy first_light second_light first_heavy second_heavy
        supply_vg gate_sink gate_source}
    foreach level {light heavy} {
        foreach figure {gm13 gm14 gm12 gm12d gm11 gm11d id12 id8 gm8 gm9 gm7 cgg13 cgg14} {
            lappend names ${figure}_$level
        }
        foreach figure {pass_gate_c pass_miller_c pass_drain_c} {
            lappend names ${figure}_$level
        }
    }
    foreach name [dict keys $sizes] {
        lappend names cap_[string tolower $name]
    }
    set figures [figures $text $names]
    set capacitance [dict create]
    foreach name [dict keys $sizes] {
        dict set capacitance $name [dict get $figures cap_[string tolower $name]]
    }

    set loop [table [read_text [file join $directory fit_loop.txt]] {frequency loop_light loop_heavy}]
    dict set figures unity_light [unity_crossing [lmap row $loop {lrange $row 0 1}]]
    dict set figures unity_heavy [unity_crossing [lmap row $loop {list [lindex $row 0] [lindex $row 2]}]]

    set vdd [dict get $settings vdd]
    set points {}
    foreach {name vout} {high 1.2 low 1.0} {
        foreach row [table [read_text [file join $directory fit_pass_$name.txt]] {v-sweep current}] {
            lassign $row vg current
            lappend points [list [expr {$vdd - $vg}] [expr {$vdd - $vout}] $current]
        }
    }
    set pass [fit_pass $points $thermal]

    set parameters [parameters $figures $capacitance $pass $thermal]
    check_parameters $parameters
    set stream [open [file join $directory reedrail_fit.param] w]
    puts $stream ".model reedrail_fit reedrail"
    puts $stream [join [lmap {name value} $parameters {format "+ %s=%.6g" $name $value}] \n]
    close $stream

    # LOAD STEP, MODEL AND TRANSISTORS
    set model_text [simulate $directory step_model [step_deck $settings \
        "nmodel vin 0 vref vout reedrail_fit\n.include $directory/reedrail_fit.param" "" "pre_osdi $osdi"]]
    set model [dict get [figures $model_text {undershoot_v}] undershoot_v]
    set transistor_text [simulate $directory step_transistors [step_deck $settings \
        "xdut vin 0 vref vout reedrail" \
        ".include [dict get $settings header]\n.include [dict get $settings netlist]\n.include $root/spice/reedrail.spice"]]
    set transistors [dict get [figures $transistor_text {undershoot_v}] undershoot_v]

    # FIGURES
    puts "model_undershoot_mv = [format %.2f [expr {1000*$model}]]"
    puts "transistor_undershoot_mv = [format %.2f [expr {1000*$transistors}]]"
    puts "pass_fit_rms_pct = [format %.2f [expr {100*(exp([dict get $pass rms]) - 1)}]]"
    puts "undershoot_error_pct = [format %.2f [undershoot_error $model $transistors]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main} message]} {
        puts stderr "fit: $message"
        exit 1
    }
    exit 0
}
