# Drawing procedures shared by the scripts of reedrail_core. Coordinates are in Magic's internal
# units of 5 nm; the procedures that take microns say so.

# DEVICE TABLES
array set ::dev {}
set ::netmap {}

proc mapped {pins} {
    lmap pin $pins { expr {[dict exists $::netmap $pin] ? [dict get $::netmap $pin] : $pin} }
}

proc table_fet {name model pins args} {
    set opts [dict create nf 1]
    foreach {key value} $args { dict set opts [string trimleft $key -] $value }
    set ::dev($name) [list fet $model [mapped $pins] [dict get $opts w] [dict get $opts l] [dict get $opts nf]]
}

proc table_cap {name model pins args} {
    set opts [dict create]
    foreach {key value} $args { dict set opts [string trimleft $key -] $value }
    set ::dev($name) [list cap $model [mapped $pins] [dict get $opts w] [dict get $opts l] 1]
}

# Reads a device table. NETMAP renames a block's pins to the nets of the core that they join.
proc load_table {path {netmap {}}} {
    set ::netmap $netmap
    set reader [interp create]
    $reader alias fet table_fet
    $reader alias cap table_cap
    foreach ignored {ports group wire probe res} { $reader eval [list proc $ignored args {}] }
    $reader eval [list source $path]
    interp delete $reader
    set ::netmap {}
}

proc um {value} { return [expr {int(round($value * 200.0))}] }

# PAINT
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# a square of side SIDE centred on x y
proc square {layer x y side} {
    set half [expr {$side / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x - $half + $side}] [expr {$y - $half + $side}]
}

# CONTACTS, centred on x y
proc mcon_at {x y} { square li $x $y 34; square metal1 $x $y 64; square viali $x $y 34 }
proc via1_at {x y} { square metal1 $x $y 64; square metal2 $x $y 64; square via1 $x $y 52 }
proc via2_at {x y} { square metal2 $x $y 76; square metal3 $x $y 76; square via2 $x $y 56 }
proc via3_at {x y} { square metal3 $x $y 76; square metal4 $x $y 76; square via3 $x $y 64 }
proc via4_at {x y} { square metal4 $x $y 300; square metal5 $x $y 340; square via4 $x $y 236 }

# GENERATED CELL GEOMETRY
# Writes a generated cell to the device folder once, and reads its rectangles from that file.
proc cell_file {def} {
    set path $::devdir/$def.mag
    if {![file exists $path]} {
        cellname filepath $def $::devdir
        writeall force $def
    }
    if {![file exists $path]} { error "could not write $path" }
    return $path
}

proc cell_rects {def layer} {
    set rects {}
    set current ""
    set file [open [cell_file $def]]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    return $rects
}

# the union of the rectangles of a generated cell on LAYERS, or on every layer
proc cell_extent {def {layers {}}} {
    set xs {}; set ys {}
    set current ""
    set file [open [cell_file $def]]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current in {checkpaint properties labels end}} continue
        if {[llength $layers] && $current ni $layers} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend xs $x1 $x2; lappend ys $y1 $y2
        }
    }
    close $file
    if {![llength $xs]} { error "$def has nothing on $layers" }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# the extent that Magic gives the cell: its fixed box, else the union of its paint
proc cell_bbox {def} {
    set file [open [cell_file $def]]
    set text [read $file]
    close $file
    if {[regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> x1 y1 x2 y2]} {
        return [list $x1 $y1 $x2 $y2]
    }
    return [cell_extent $def]
}

# Magic refuses a new cell on an exact copy of itself, so every generated cell is dropped far
# from the drawing and then moved into place.
set ::droppoint [um -1000]

# Places a generated cell with its own origin at x y.
proc place_gencell {generator inst params x y} {
    box values $::droppoint $::droppoint $::droppoint $::droppoint
    magic::gencell sky130::$generator $inst {*}$params
    set def [instance list celldef $inst]
    lassign [cell_bbox $def] dx1 dy1 dx2 dy2
    select cell $inst
    lassign [box values] ix1 iy1 ix2 iy2
    if {$ix2 - $ix1 != $dx2 - $dx1 || $iy2 - $iy1 != $dy2 - $dy1} {
        error "$inst: extent [box values] differs from $def's $dx1 $dy1 $dx2 $dy2"
    }
    move to [expr {$x + $dx1}] [expr {$y + $dy1}]
    select clear
    return $def
}

# MOSFET
# Draws FINGERS fingers of table device NAME, its outline's left edge at x and its channel's centre
# line at y, and wires them: gates on li around the left side to a met2 pad, odd diffusion stripes
# up to a met1 bar (drain), even stripes down to a met1 bar (source), or the other way round with
# FLIP. A dummy has all three on TIED. Returns a dict with the met2 pad centres of g, d and s,
# their nets, and the outline.
proc fet {inst name x y {fingers ""} {flip 0} {tied ""}} {
    lassign $::dev($name) kind model pins w l nf
    lassign $pins drain gate source bulk
    if {$flip} { lassign [list $source $drain] drain source }
    if {$tied ne ""} { lassign [list $tied $tied $tied] drain gate source }
    if {$fingers eq ""} { set fingers $nf }
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w [format %.3f [expr {double($w) / $nf}]]
    dict set params l $l
    dict set params nf $fingers
    dict set params guard 0
    dict set params botc 0
    dict set params viagate 0
    set def [place_gencell sky130_fd_pr__$model $inst $params 0 0]

    # the outline's left edge goes to x, the channel's centre line to y
    set stripes [lsort -integer -index 0 [cell_rects $def viali]]
    lassign [cell_bbox $def] bx1 by1 bx2 by2
    set reach [expr {min($bx1, [lindex $stripes 0 0] - 6 - 68 - 34 - 40)}]
    set x [expr {$x - $reach}]
    select cell $inst
    move to [expr {$x + $bx1}] [expr {$y + $by1}]
    select clear

    set pads [cell_rects $def polycont]
    set diff [cell_rects $def [expr {[string match p* $model] ? "pdiff" : "ndiff"}]]
    set sdtop [tcl::mathfunc::max {*}[lmap r $diff {lindex $r 3}]]
    set sdbottom [tcl::mathfunc::min {*}[lmap r $diff {lindex $r 1}]]

    # gate ring on li
    set top {}; set bottom {}
    foreach pad $pads {
        if {[lindex $pad 1] > 0} { lappend top $pad } else { lappend bottom $pad }
    }
    set left [lindex $stripes 0 0]
    set lix2 [expr {$left - 6 - 68}]
    set lix1 [expr {$lix2 - 34}]
    set gymid [expr {($sdtop + $sdbottom) / 2}]
    set gy1 [expr {$gymid - 17}]; set gy2 [expr {$gymid + 17}]
    foreach group [list $top $bottom] {
        if {[llength $group] == 0} continue
        set y1 [lindex $group 0 1]; set y2 [lindex $group 0 3]
        set x2 [tcl::mathfunc::max {*}[lmap r $group {lindex $r 2}]]
        rect li [expr {$x + $lix1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
        set gy1 [expr {min($gy1, $y1)}]; set gy2 [expr {max($gy2, $y2)}]
    }
    rect li [expr {$x + $lix1}] [expr {$y + $gy1}] [expr {$x + $lix2}] [expr {$y + $gy2}]
    set gx [expr {$x + ($lix1 + $lix2) / 2}]
    set gy [expr {$y + $gymid}]
    mcon_at $gx $gy
    via1_at $gx $gy

    # drain and source bars on met1
    set dbar [expr {max($gy2, $sdtop) + 40}]
    set sbar [expr {min($gy1, $sdbottom) - 40}]
    set dxs {}; set sxs {}
    set index 0
    foreach stripe $stripes {
        lassign $stripe x1 y1 x2 y2
        if {$index % 2} {
            rect metal1 [expr {$x + $x1 - 6}] [expr {$y + $y1}] [expr {$x + $x2 + 6}] [expr {$y + $dbar + 64}]
            lappend dxs [expr {($x1 + $x2) / 2}]
        } else {
            rect metal1 [expr {$x + $x1 - 6}] [expr {$y + $sbar - 64}] [expr {$x + $x2 + 6}] [expr {$y + $y2}]
            lappend sxs [expr {($x1 + $x2) / 2}]
        }
        incr index
    }
    set result [dict create name $name inst $inst g [list $gate $gx $gy]]
    foreach {term xs ybar} [list d $dxs [expr {$dbar + 32}] s $sxs [expr {$sbar - 32}]] {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 32}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 32}]
        rect metal1 [expr {$x + $x1}] [expr {$y + $ybar - 32}] [expr {$x + $x2}] [expr {$y + $ybar + 32}]
        set cx [expr {$x + ($x1 + $x2) / 2}]
        via1_at $cx [expr {$y + $ybar}]
        dict set result $term [list [expr {$term eq "d" ? $drain : $source}] $cx [expr {$y + $ybar}]]
    }
    dict set result box [list [expr {$x + $reach}] [expr {$y + $sbar - 100}] \
        [expr {$x + $bx2}] [expr {$y + $dbar + 164}]]
    return $result
}

# TAPS
# The diffusion, contacts, li and met1 of a tap strip from x1 to x2 at height y, with no pad.
proc tap_strip {kind x1 x2 y} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff [expr {$x1 - 41}] [expr {$y - 42}] [expr {$x2 + 41}] [expr {$y + 42}]
    rect $cont $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
    rect li [expr {$x1 - 16}] [expr {$y - 17}] [expr {$x2 + 16}] [expr {$y + 17}]
    for {set cx [expr {$x1 + 40}]} {$cx <= $x2 - 40} {incr cx 120} { square viali $cx $y 34 }
    rect metal1 $x1 [expr {$y - 32}] $x2 [expr {$y + 32}]
}

# A substrate (p) or well (n) tap strip from x1 to x2 on a met1 bar at height y, with a met2 pad
# at its centre. Returns the pad as a terminal on NET.
proc tap {kind net x1 x2 y} {
    tap_strip $kind $x1 $x2 $y
    set cx [expr {($x1 + $x2) / 2}]
    via1_at $cx $y
    return [list $net $cx $y]
}

# WIRING
# A terminal {net x y} rises or falls on met2 to a met3 track at height ytrack.
proc stub {terminal ytrack} {
    lassign $terminal net x y
    rect metal2 [expr {$x - 14}] $y [expr {$x + 14}] $ytrack
    via2_at $x $ytrack
}

# A met3 track 0.4 um high from x1 to x2.
proc track {y x1 x2} {
    set left [expr {min($x1, $x2) - 38}]
    set right [expr {max($left + 160, max($x1, $x2) + 38)}]
    rect metal3 $left [expr {$y - 40}] $right [expr {$y + 40}]
}


# ROWS AND CHANNELS
# Places the items of a row from x, centred on y, 0.5 um apart. An item is a table device, a list of
# device, finger count ("" for the table's) and flip, {dummy DEVICE NET ?FINGERS?} for a dummy of
# DEVICE's size with every terminal on NET, or {tap p|n NET LENGTH_UM}. A row with a pfet gets one
# well over the whole row.
# Returns the terminals as a list of {side net x y} and sets ::rowbox(ROW) to the row's outline.
proc row {rowname x y items} {
    set terminals {}
    set x1 $x; set y1 $y; set x2 $x; set y2 $y
    set wells 0
    foreach item $items {
        if {[lindex $item 0] eq "tap"} {
            lassign $item - kind net length
            set length [um $length]
            lappend terminals [list down {*}[tap $kind $net [expr {$x + 41}] [expr {$x + 41 + $length}] $y]]
            set box [list $x [expr {$y - 42}] [expr {$x + $length + 82}] [expr {$y + 42}]]
            if {$kind eq "n"} { incr wells }
        } else {
            if {[lindex $item 0] eq "dummy"} {
                lassign $item - name tied fingers
                if {$fingers eq ""} { set fingers 1 }
                set flip 0
                set base DUMMY_$name
            } else {
                lassign $item name fingers flip
                if {$flip eq ""} { set flip 0 }
                set tied ""
                set base $name
            }
            set inst [expr {[info exists ::placed($base)] ? "${base}_[incr ::placed($base)]" : $base}]
            if {![info exists ::placed($base)]} { set ::placed($base) 1 }
            set result [fet $inst $name $x $y $fingers $flip $tied]
            lappend terminals [list up {*}[dict get $result g]] [list up {*}[dict get $result d]] \
                [list down {*}[dict get $result s]]
            set box [dict get $result box]
            if {[string match p* [lindex $::dev($name) 1]]} { incr wells }
        }
        lassign $box bx1 by1 bx2 by2
        set y1 [expr {min($y1, $by1)}]; set y2 [expr {max($y2, $by2)}]
        set x2 $bx2
        set x [expr {$bx2 + 100}]
    }
    if {$wells} { rect nwell [expr {$x1 - 40}] [expr {$y1 - 40}] [expr {$x2 + 40}] [expr {$y2 + 40}] }
    set ::rowbox($rowname) [list $x1 $y1 $x2 $y2]
    return $terminals
}

# Draws a channel of met3 tracks, 0.8 um apart from y upward, one for each net in NETS (bottom
# first), and joins to them every terminal of TERMINALS that faces the channel. Stubs of two nets
# that would overlap stop the script. Nets listed in
# ::columns also reach their column. Returns the track heights as a dict.
proc channel {y nets terminals} {
    set heights [dict create]
    set spans [dict create]
    set index 0
    foreach net $nets {
        dict set heights $net [expr {$y + 60 + 160 * $index}]
        incr index
    }
    set top [expr {$y + 160 * $index}]
    set stubs {}
    foreach terminal $terminals {
        lassign $terminal side net x ty
        if {($side eq "up" && $ty > $y) || ($side eq "down" && $ty < $top)} continue
        if {![dict exists $heights $net]} { error "channel at $y has no track for $net" }
        set height [dict get $heights $net]
        lappend stubs [list $net $x [expr {min($ty, $height)}] [expr {max($ty, $height)}] $ty]
    }
    check_stubs $y $stubs
    foreach item $stubs {
        lassign $item net x - - ty
        stub [list $net $x $ty] [dict get $heights $net]
        dict lappend spans $net $x
    }
    dict for {net height} $heights {
        set xs [expr {[dict exists $spans $net] ? [dict get $spans $net] : {}}]
        if {[info exists ::columns($net)]} {
            lappend xs $::columns($net)
            via3_at $::columns($net) $height
            lappend ::columntaps($net) $height
        }
        if {[llength $xs] == 0} { error "track $net at $y joins nothing" }
        track $height [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        lappend ::tracks($net) [list $height [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $heights
}


# CELLS
# Every net that runs between the groups of the core has a met4 column at a fixed x across the
# whole core, in microns. The supplies are wide. The nets on a capacitor's top plate are 2.4 um
# apart, so that a via4 pad fits on their column. PCAS stands left of VSS, where no signal column
# runs beside it and its tracks are shortest, because its wiring capacitance sets a pole of the
# current buffers' local loop.
set ::columnplan {
    PCAS 115.45 0.3
    VSS 117.2 1.6   VIN 119.2 1.6
    VOUT 120.8 0.3  VSENSE 121.6 0.3  VREFB 122.4 0.3  NBIAS 123.2 0.3  PBIAS 124.0 0.3
    NCAS 124.8 0.3  ABL 126.4 0.3  ABH 127.2 0.3  SBD 128.0 0.3  VBN 128.8 0.3
    D2 129.6 0.3  Y5 130.4 0.3
    VG 132.4 0.3  V1 134.8 0.3  V1N 137.2 0.3  FP 139.6 0.3  FN 142.0 0.3  GP 144.4 0.3  GN 146.8 0.3
}
set ::groupwidth [um 115]

# Starts a cell of the core and forgets the tracks, rows and columns of the one before.
proc begin_cell {name} {
    cellname create $name
    load $name
    foreach var {columns columntaps tracks rowbox placed} {
        if {[info exists ::$var]} { unset ::$var }
    }
    array set ::columns {}
    foreach {net x width} $::columnplan { set ::columns($net) [um $x] }
}

# Draws each net's met4 column over the heights of its taps, supplies at their width.
proc columns {} {
    array set widths {}
    foreach {net x width} $::columnplan { set widths($net) [um $width] }
    foreach net [array names ::columntaps] {
        set ys $::columntaps($net)
        set half [expr {[info exists widths($net)] ? $widths($net) / 2 : 30}]
        set x $::columns($net)
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 38}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 38, $y1 + 200)}]
        rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
}

# Labels NET as a port on the top of its column.
proc column_pin {net} {
    if {![info exists ::columntaps($net)]} { error "column_pin $net has no column in this cell" }
    set y [tcl::mathfunc::max {*}$::columntaps($net)]
    set x $::columns($net)
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $net FreeSans 0.2um 0 0 0 c metal4
    port make
}

# Stubs of two nets that overlap on met2 short them, which DRC does not see. STUBS are
# {net x y1 y2} of the channel at height y, and any such pair stops the script.
proc check_stubs {y stubs} {
    set stubs [lsort -integer -index 1 $stubs]
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] other xo yo1 yo2
            if {$xo - $x >= 104} break
            if {$other ne $net && $yo1 < $y2 + 66 && $y1 < $yo2 + 66} {
                error "channel at [expr {$y / 200.0}] um: stubs of $net and $other meet near x = [expr {$x / 200.0}] um"
            }
        }
    }
}
