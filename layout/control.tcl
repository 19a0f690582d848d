# ROW HELPERS
# Extent of a row item below and above its centre line, and its width. A device is drawn once
# far from the cell, measured and erased, because its bars and gate ring follow from the
# generated geometry.
proc item_extent {item} {
    if {[lindex $item 0] eq "tap"} { return [list 42 42 [expr {[um [lindex $item 3]] + 82}]] }
    lassign $item name fingers
    if {$fingers eq ""} { set fingers [lindex $::dev($name) 5] }
    if {![info exists ::item_extents($name/$fingers)]} {
        set far [um 3000]
        set result [fet EXTENT_PROBE $name $far $far $fingers]
        lassign [dict get $result box] x1 y1 x2 y2
        select cell EXTENT_PROBE
        delete
        select clear
        box values [expr {$x1 - 400}] [expr {$y1 - 400}] [expr {$x2 + 400}] [expr {$y2 + 400}]
        erase
        set ::item_extents($name/$fingers) [list [expr {$far - $y1}] [expr {$y2 - $far}] [expr {$x2 - $x1}]]
    }
    return $::item_extents($name/$fingers)
}

# A row whose items may carry one more word: "down" turns a device's gate pad to the channel
# below, "up" turns a tap to the channel above.
proc facing_row {rowname x y items} {
    set terminals [row $rowname $x $y $items]
    set turned {}
    set index 0
    foreach item $items {
        if {[lindex $item 0] eq "tap"} {
            set terminal [lindex $terminals $index]
            if {[lindex $item 4] eq "up"} { lset terminal 0 up }
            lappend turned $terminal
            incr index
        } else {
            lassign [lrange $terminals $index [expr {$index + 2}]] gate drain source
            if {[lindex $item 3] eq "down"} { lset gate 0 down }
            lappend turned $gate $drain $source
            incr index 3
        }
    }
    return $turned
}

# width of a row made of PARTS, {name items} pairs placed left to right 1 um apart
proc parts_width {parts} {
    set width [um -1]
    foreach {name items} $parts {
        foreach item $items { incr width [expr {[lindex [item_extent $item] 2] + 100}] }
        incr width [um 0.5]
    }
    return $width
}

# Places the parts of a row on one centre line with its lowest edge at BOTTOM and its right
# edge at RIGHT. Returns the terminals.
proc parts_row {bottom right parts} {
    set depth 0
    foreach {name items} $parts {
        foreach item $items { set depth [expr {max($depth, [lindex [item_extent $item] 0])}] }
    }
    set x [expr {$right - [parts_width $parts]}]
    set y [expr {$bottom + $depth}]
    set terminals {}
    foreach {name items} $parts {
        lappend terminals {*}[facing_row $name $x $y $items]
        set x [expr {[lindex $::rowbox($name) 2] + [um 1]}]
    }
    return $terminals
}

# A channel whose stubs of one net that land close together on their track share one wide via,
# because two separate vias there break the via2 and met2 spacing.
proc joined_channel {y nets terminals} {
    set heights [channel $y $nets $terminals]
    set top [expr {$y + 160 * [llength $nets]}]
    set xs [dict create]
    foreach terminal $terminals {
        lassign $terminal side net x ty
        if {($side eq "up" && $ty > $y) || ($side eq "down" && $ty < $top)} continue
        dict lappend xs $net $x
    }
    dict for {net list} $xs {
        set list [lsort -integer $list]
        set height [dict get $heights $net]
        foreach left [lrange $list 0 end-1] right [lrange $list 1 end] {
            if {$right - $left > 0 && $right - $left < 160} {
                rect metal2 [expr {$left - 38}] [expr {$height - 38}] [expr {$right + 38}] [expr {$height + 38}]
                rect metal3 [expr {$left - 38}] [expr {$height - 38}] [expr {$right + 38}] [expr {$height + 38}]
                rect via2 [expr {$left - 28}] [expr {$height - 28}] [expr {$right + 28}] [expr {$height + 28}]
            }
        }
    }
    return $heights
}

proc parts_top {args} {
    tcl::mathfunc::max {*}[lmap part $args { lindex $::rowbox($part) 3 }]
}

# the terminals of each item of PARTS, a list per item, from the terminals of the row they make
proc item_terminals {parts terminals} {
    set result {}
    foreach {name items} $parts {
        foreach item $items {
            set count [expr {[lindex $item 0] eq "tap" ? 1 : 3}]
            lappend result [lrange $terminals 0 [expr {$count - 1}]]
            set terminals [lrange $terminals $count end]
        }
    }
    return $result
}

# BRIDGES
# Devices of one model, finger width and length have their upper gate contacts at one height, so a
# strip of li along those contacts joins the gates of neighbours, from the gate of item FIRST to
# that of item LAST. Returns the gate pads of the items in DROP, which then need no stub.
proc bridge_gates {parts terminals first last drop} {
    set items [item_terminals $parts $terminals]
    set names [lmap {name list} $parts { lmap item $list { lindex $item 0 } }]
    set names [lrange [concat {*}$names] $first $last]
    set shapes [lsort -unique [lmap name $names {
        lassign $::dev($name) kind model pins w l nf
        list $model [expr {double($w) / $nf}] $l
    }]]
    if {[llength $shapes] != 1} { error "cannot bridge the gates of $names, which differ in shape" }
    set def [instance list celldef [lindex $names 0]]
    set contacts [lmap r [cell_rects $def polycont] { if {[lindex $r 1] <= 0} continue; set r }]
    lassign [lindex $contacts 0] - y1 - y2

    # the gate pad sits at the middle of the diffusion, not at the cell's origin
    set diff [cell_rects $def [expr {[string match p* [lindex $::dev([lindex $names 0]) 1]] ? "pdiff" : "ndiff"}]]
    set middle [expr {([tcl::mathfunc::max {*}[lmap r $diff {lindex $r 3}]] + [tcl::mathfunc::min {*}[lmap r $diff {lindex $r 1}]]) / 2}]
    lassign [lindex $items $first 0] - - x1 y
    lassign [lindex $items $last 0] - - x2
    set y [expr {$y - $middle}]
    rect li [expr {$x1 - 17}] [expr {$y + $y1}] [expr {$x2 + 17}] [expr {$y + $y2}]
    lmap index $drop { lindex $items $index 0 }
}

# A met1 strip joins the drain bars of items FIRST to LAST, which must lie at one height. Returns the
# drain pads of the items in DROP.
proc bridge_drains {parts terminals first last drop} {
    set items [item_terminals $parts $terminals]
    lassign [lindex $items $first 1] - - x1 y
    lassign [lindex $items $last 1] - - x2 ylast
    if {$y != $ylast} { error "drain bars of items $first and $last are not at one height" }
    rect metal1 [expr {$x1 - 32}] [expr {$y - 32}] [expr {$x2 + 32}] [expr {$y + 32}]
    lmap index $drop { lindex $items $index 1 }
}

# A strip of li from the gate ring of item INDEX to its first diffusion stripe makes it a diode
# without a pad on that stripe. The stripe is the source bar's, which must carry the gate's net.
# Returns the source pad.
proc diode_link {parts terminals index} {
    lassign [lindex [item_terminals $parts $terminals] $index] gate - source
    lassign $gate - net x1 y
    lassign $source - other x2
    if {$net ne $other} { error "item $index is no diode on its source side" }
    rect li [expr {$x1 - 17}] [expr {$y - 17}] $x2 [expr {$y + 17}]
    list $source
}

# TERMINALS less those in GONE
proc without {terminals gone} {
    lmap terminal $terminals { if {$terminal in $gone} continue; set terminal }
}

set pitch 160
set right [um 114.5]

# CLAMP STACK OF THE PULL-DOWN
# Alternate devices of each series stack are flipped, so every inner node faces one channel. The
# replica's taps also serve the middle of the row above, which has none of its own.
set replica16 {{tap p VSS 2 up} {M16B2 "" 1 down} M16B1 {tap p VSS 2 up}}
set stack16 {{tap n VIN 2 up} M16BS1 {M16BS2 "" 1} M16BS3 {M16BS4 "" 1} {tap n VIN 2 up}}

# PULL-DOWN AND GN DETECTOR
# Every device on N16 sits in one stretch of the row, so that N16, the slowest node of the droop
# path, carries little wiring. M16K, a sink from NBIAS, stands between M16 and the GN detector.
set outputs {{tap p VSS 2} {M16 8} M16D {M16 8} {M16K "" 0 down} {tap p VSS 1.5} M15N MGN
    {M16F "" 1 down} {M16Q "" 0 down} {M16H "" 0 down} {tap p VSS 2}}
set outputp {{MGNB "" 0 down} {tap n VIN 2}}

# PULL-UP, CASCODES AND GP DETECTOR
# M16C stands over M16, the GP detector over the GN detector, and the pull-up over the clamps of
# the pull-down. MGP stands between the fingers of M16P, and M15K, a source from PBIAS, beside
# the pull-up. The last well tap is longer than the others, which keeps the detector pads of this
# row clear of those below in the channel between them.
set cascode {{tap p VSS 2 up} M16C}
set inputp {{tap n VIN 2 up} M15F {M16P 2 1 down} {MGP "" 1 down} {M16P 3 1 down} {M16PC "" 1}
    {tap n VIN 2 up} {M15 3 1 down} {M15D "" 1 down} {M15 3 1 down} M15C
    {tap n VIN 2 up} {M15K "" 1} {tap n VIN 3.3 up}}
set inputn {{MGPB "" 1} {tap p VSS 2 up}}

# CLASS AB CONTROL, SUMMING STAGE AND RELEASE CLAMP STACK
set replica15 {{tap n VIN 2 up} M15B2 {M15B1 "" 1 down} {tap n VIN 2 up}}
set controln {{tap p VSS 2 up} {M15BS1 "" 1} M15BS2 {M15BS3 "" 1} M15BS4
    {tap p VSS 2 up} {MBD "" 1 down} {MBPS "" 1 down} {tap p VSS 2 up} MBN1 {MBN2 "" 1 down} {MFN "" 1 down}}
set controlp {{MFP "" 0 down} {MBP2 "" 1 down} MBP1 {tap n VIN 2 up} {M13 "" 1 down}
    {M11 2 1 down} {M11D "" 1 down} {M11 2 1 down} {tap n VIN 2 up}}
set summing {{tap p VSS 2 up} {M12 2 1 down} {M12D "" 1 down} {M12 2 1 down} {M14 "" 1} {tap p VSS 2 up}}

# ROWS AND CHANNELS, BOTTOM UP
# GP, GN, N15 and N16 meet only in the channel between the two detector rows. N16 takes the lowest
# track, with N15 above it, which follows N16 part of the way on a step and so loads it less than a
# fixed net would. Strips of li and met1 join neighbouring gates and drains of one net within a row,
# so that N16, GN, GP and N15 need few stubs. The replica
# starts under M16K, and the clamp stack follows it under M16F.
set outputrow [list outputs $outputs outputp $outputp]
set stackrow [list replica16 $replica16 stack16 $stack16]
set detector [expr {$right - [parts_width $outputrow] + [parts_width [list head [lrange $outputs 0 3]]] + [um 0.5]}]
set row1 [parts_row [expr {3 * $pitch}] [expr {$detector - [um 3] + [parts_width $stackrow]}] $stackrow]
joined_channel 0 {F16S2 F16S4 B16} $row1

set bottom [parts_top stack16 replica16]
set nets {F16S3 PBIAS F16 VSS NBIAS VIN D2 V1N}
set row2 [parts_row [expr {$bottom + $pitch * [llength $nets]}] $right $outputrow]
set row2 [without $row2 [concat [bridge_gates $outputrow $row2 1 3 {1 2}] \
    [bridge_gates $outputrow $row2 6 7 {6}] [bridge_drains $outputrow $row2 8 10 {9 10}]]]
joined_channel $bottom $nets [concat $row1 $row2]

set bottom [parts_top outputs outputp]
set nets {N16 N15 X16 GN GP X15 C16}
set inputrow [list cascode $cascode inputp $inputp inputn $inputn]
set row3 [parts_row [expr {$bottom + $pitch * [llength $nets]}] $right $inputrow]
set row3 [without $row3 [concat [bridge_gates $inputrow $row3 4 6 {4 5}] \
    [diode_link $inputrow $row3 5] [bridge_gates $inputrow $row3 9 11 {10 11}]]]

# C16 joins the drains of M16P, which face the channel below, to the source of M16PC, which faces
# the one above, through a short met4 column over M16PC itself.
foreach terminal $row3 {
    lassign $terminal side net x
    if {$side eq "up" && $net eq "C16"} { set ::columns(C16) $x }
}
joined_channel $bottom $nets [concat $row2 $row3]

set bottom [parts_top cascode inputp inputn]
set nets {C16 NCAS PCAS NBIAS PBIAS VIN VSS VG F15 F15S3 N13 N14 V1 VBP VBN SBD}
set row4 [parts_row [expr {$bottom + $pitch * [llength $nets]}] $right \
    [list replica15 $replica15 controln $controln controlp $controlp summing $summing]]
joined_channel $bottom $nets [concat $row3 $row4]
joined_channel [parts_top replica15 controln controlp summing] \
    {VSS VIN NBIAS F15S2 F15S4 B15 V1N BPX BNX} $row4

columns
foreach net {VIN VSS VG NBIAS PBIAS NCAS PCAS SBD VBN D2 V1 V1N GP GN} { column_pin $net }
