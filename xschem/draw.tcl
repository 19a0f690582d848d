#!/usr/bin/env tclsh

set table [lindex $argv 0]
set out [lindex $argv 1]
set cell [file rootname [file tail $table]]

set ports {}
set items {}
set title ""

proc ports {args} { set ::ports $args }
proc group {name} { lappend ::items [list group $name] }

proc options {arglist} {
    set result [dict create note ""]
    foreach {key value} $arglist {
        dict set result [string trimleft $key -] $value
    }
    return $result
}

proc fet {name model pins args} { lappend ::items [list fet $name $model $pins [options $args]] }
proc cap {name model pins args} { lappend ::items [list cap $name $model $pins [options $args]] }
proc res {name model pins args} { lappend ::items [list res $name $model $pins [options $args]] }
proc wire {name pins value args} { lappend ::items [list wire $name $value $pins [options $args]] }
proc probe {name pins args} { lappend ::items [list probe $name {} $pins [options $args]] }

source $table
if {[llength $ports] == 0} { error "$table names no ports" }

# SYMBOL PIN OFFSETS
set offsets {
    nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pmos {D {20 30} G {-20 0} S {20 -30} B {20 0}}
    cap  {c0 {0 -30} c1 {0 30}}
    wire {p {0 -30} m {0 30}}
    probe {plus {0 -30} minus {0 30}}
    res  {P {0 -30} M {0 30} B {-20 0}}
}

set lines {}
lappend lines "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
lappend lines "T {Typed out by xschem/draw.tcl from xschem/tables/$cell.tcl, do not edit} 0 -200 0 0 0.4 0.4 {}"

set y 0
foreach port $ports {
    lappend lines "C {iopin.sym} 0 $y 0 0 {name=p_$port lab=$port}"
    incr y 40
}

set label 0
set column 0
set rowtop 0
proc place {} {
    global column rowtop
    set x [expr {400 + 420 * $column}]
    set y $rowtop
    incr column
    if {$column == 5} { set column 0; incr rowtop 260 }
    return [list $x $y]
}

foreach item $items {
    set kind [lindex $item 0]
    if {$kind eq "group"} {
        if {$column != 0} { set column 0; incr rowtop 260 }
        lappend lines "T {[lindex $item 1]} 360 [expr {$rowtop - 90}] 0 0 0.5 0.5 {}"
        continue
    }
    lassign $item kind name model pins opts
    lassign [place] x y
    switch $kind {
        fet {
            set type [expr {[string match p* $model] ? "pmos" : "nmos"}]
            set w [dict get $opts w]; set l [dict get $opts l]
            set nf [expr {[dict exists $opts nf] ? [dict get $opts nf] : 1}]
            set attrs "name=$name L=$l W=$w nf=$nf mult=1"
            append attrs " ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\""
            append attrs " as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\""
            append attrs " nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model=$model spiceprefix=X"
            lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {$attrs}"
            set names {D G S B}
        }
        cap {
            set type cap
            set mf [expr {[dict exists $opts mf] ? [dict get $opts mf] : 1}]
            lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name model=$model W=[dict get $opts w] L=[dict get $opts l] MF=$mf spiceprefix=X}"
            set names {c0 c1}
        }
        res {
            set type res
            set attrs "name=$name model=$model L=[dict get $opts l] mult=1 spiceprefix=X"
            if {[dict exists $opts w]} { append attrs " W=[dict get $opts w]" }
            lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {$attrs}"
            set names {P M B}
        }
        wire {
            set type wire
            lappend lines "C {capa.sym} $x $y 0 0 {name=$name value=$model lvs_ignore=open}"
            set names {p m}
        }
        probe {
            set type probe
            lappend lines "C {ammeter.sym} $x $y 0 0 {name=$name savecurrent=false lvs_ignore=short}"
            set names {plus minus}
        }
    }
    if {[llength $pins] != [llength $names]} { error "$name: [llength $names] pins expected, got $pins" }
    set pinmap [dict get $offsets $type]
    foreach pin $names net $pins {
        lassign [dict get $pinmap $pin] dx dy
        lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 [expr {$dx > 0 ? 1 : 0}] {name=l[incr label] lab=$net}"
    }
    set note [dict get $opts note]
    if {$note ne ""} {
        lappend lines "T {$note} [expr {$x - 60}] [expr {$y + 45}] 0 0 0.2 0.2 {}"
    }
}

set file [open $out w]
puts $file [join $lines \n]
close $file
