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

# Stubs of two nets that overlap on met2 short them, which DRC does not see.
proc crossings {y heights stubs} {
    set stubs [lsort -integer -index 1 $stubs]
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] other xo yo1 yo2
            if {$xo - $x >= 104} break
            if {$other ne $net && $yo1 < $y2 + 66 && $y1 < $yo2 + 66} {
                error "channel at [expr {$y / 200.0}] um: stubs of $net and $other cross near x = [expr {$x / 200.0}] um"
            }
        }
    }
}

# A channel whose stubs of one net that land close together on their track share one wide via,
# because two separate vias there break the via2 and met2 spacing.
proc joined_channel {y nets terminals} {
    set heights [channel $y $nets $terminals]
    set top [expr {$y + 160 * [llength $nets]}]
    set xs [dict create]
    set stubs {}
    foreach terminal $terminals {
        lassign $terminal side net x ty
        if {($side eq "up" && $ty > $y) || ($side eq "down" && $ty < $top)} continue
        dict lappend xs $net $x
        lappend stubs [list $net $x [expr {min($ty, [dict get $heights $net])}] [expr {max($ty, [dict get $heights $net])}]]
    }
    crossings $y $heights $stubs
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

# one-finger pieces in the order of PATTERN, each letter naming a device in LETTERS
proc pieces {pattern letters args} {
    lmap letter $pattern { list [dict get $letters $letter] 1 {*}$args }
}

set pitch 160
set right [um 114.5]

# CLAMP STACK OF THE PULL-DOWN
# Alternate devices of each series stack are flipped, so every inner node faces one channel.
set replica16 {{tap p VSS 2 up} {M16B2 "" 1 down} M16B1 {tap p VSS 2 up}}
set stack16 {{tap n VIN 2 up} M16BS1 {M16BS2 "" 1} M16BS3 {M16BS4 "" 1} {tap n VIN 2 up}}

# PULL-DOWN AND GN DETECTOR
# MGN and M15N sit either side of the centre of the one-finger copies, on which M16K has its
# centroid.
set outputs [list {tap p VSS 2} {M16F "" 1 down} {M16Q "" 0 down} {M16H "" 0 down} {tap p VSS 2} \
    {M16 12} M16D {M16 12} {tap p VSS 2} \
    {*}[pieces {K K K K N K G K K K K} {K M16K N M15N G MGN}] {tap p VSS 2}]
set outputp {{tap n VIN 2} {MGNB "" 0 down} {tap n VIN 2}}

# PULL-UP, CASCODES AND GP DETECTOR
# MGP, M16P and M15K share one centroid.
set cascode {{tap p VSS 2 up} M16C {tap p VSS 2 up}}
set inputp [list {tap n VIN 2 up} {M15 4 1 down} {M15D "" 1 down} {M15 4 1 down} M15F M15C {tap n VIN 2 up} \
    {*}[pieces {P K P P G K K P P} {P M16P K M15K G MGP} 1 down] {tap n VIN 2 up}]
set inputn {{tap p VSS 2 up} {MGPB "" 1} {tap p VSS 2 up}}

# CLASS AB CONTROL, SUMMING STAGE AND RELEASE CLAMP STACK
set replica15 {{tap n VIN 2 up} M15B2 {M15B1 "" 1 down} {tap n VIN 2 up}}
set controln {{tap p VSS 2 up} {M15BS1 "" 1} M15BS2 {M15BS3 "" 1} M15BS4
    {tap p VSS 2 up} {MBD "" 1 down} {MBPS "" 1 down} {tap p VSS 2 up} MBN1 {MBN2 "" 1 down} {MFN "" 1 down}}
set controlp {{MFP "" 0 down} {MBP2 "" 1 down} MBP1 {tap n VIN 2 up} {M13 "" 1 down}
    {M11 2 1 down} {M11D "" 1 down} {M11 2 1 down} {tap n VIN 2 up}}
set summing {{tap p VSS 2 up} {M12 2 1 down} {M12D "" 1 down} {M12 2 1 down} {M14 "" 1} {tap p VSS 2 up}}

# ROWS AND CHANNELS, BOTTOM UP
# GP, GN, N15 and N16 meet only in the channel between the two detector rows, which keeps their
# tracks short. The clamp stack starts under M16F, which it biases.
set outputrow [list outputs $outputs outputp $outputp]
set stackrow [list replica16 $replica16 stack16 $stack16]
set stackright [expr {$right - [parts_width $outputrow] + [parts_width $stackrow]}]
set row1 [parts_row [expr {3 * $pitch}] $stackright $stackrow]
joined_channel 0 {F16S2 F16S4 B16} $row1

set bottom [parts_top stack16 replica16]
set nets {F16S3 PBIAS F16 VSS VIN D2 V1N}
set row2 [parts_row [expr {$bottom + $pitch * [llength $nets]}] $right $outputrow]
joined_channel $bottom $nets [concat $row1 $row2]

set bottom [parts_top outputs outputp]
set nets {GN N16 X16 N15 GP X15}
set row3 [parts_row [expr {$bottom + $pitch * [llength $nets]}] $right \
    [list cascode $cascode inputp $inputp inputn $inputn]]
joined_channel $bottom $nets [concat $row2 $row3]

set bottom [parts_top cascode inputp inputn]
set nets {NCAS PCAS NBIAS VIN VSS VG F15 F15S3 N13 N14 V1 VBP VBN SBD}
set row4 [parts_row [expr {$bottom + $pitch * [llength $nets]}] $right \
    [list replica15 $replica15 controln $controln controlp $controlp summing $summing]]
joined_channel $bottom $nets [concat $row3 $row4]
joined_channel [parts_top replica15 controln controlp summing] \
    {VSS VIN NBIAS F15S2 F15S4 B15 V1N BPX BNX} $row4

columns
foreach net {VIN VSS VG NBIAS PBIAS NCAS PCAS SBD VBN D2 V1 V1N GP GN} { column_pin $net }
