# CAPACITOR PROCEDURES
# Table capacitor NAME with the lower left corner of its capm at x y. The generated cell's fixed box
# leaves out the bottom plate's contact strip, so the extent is taken from the paint.
proc bias_mim {inst name x y} {
    lassign $::dev($name) kind model pins w l
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    dict set params bconnect 0
    box values $::droppoint $::droppoint $::droppoint $::droppoint
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst {*}$params
    set def [instance list celldef $inst]
    lassign [cell_extent $def] px1 py1 px2 py2
    lassign [cell_extent $def mimcap] cx1 cy1 cx2 cy2
    lassign [cell_extent $def metal3] mx1 my1 mx2 my2
    set dx [expr {$x - $cx1}]
    set dy [expr {$y - $cy1}]
    select cell $inst
    move to [expr {$px1 + $dx}] [expr {$py1 + $dy}]
    if {[box values] ne [list [expr {$px1 + $dx}] [expr {$py1 + $dy}] [expr {$px2 + $dx}] [expr {$py2 + $dy}]]} {
        error "$inst: placed at [box values], not at the extent of $def"
    }
    select clear
    return [dict create name $name top [lindex $pins 0] bottom [lindex $pins 1] \
        capm [list $x $y [expr {$cx2 + $dx}] [expr {$cy2 + $dy}]] \
        plate [list [expr {$mx1 + $dx}] [expr {$my1 + $dy}] [expr {$mx2 + $dx}] [expr {$my2 + $dy}]]]
}

# A column tap that the library's channels do not draw: a via on NET's column at height y.
proc bias_column_tap {net y via} {
    $via $::columns($net) $y
    lappend ::columntaps($net) $y
}

# Joins a capacitor's top plate to its column on met5: a met4 tab out of the plate's top edge at x,
# a via4 above the capm, a strap up to height LANE and along it to the column. Via4 stays off the
# plate, because Magic does not stack a via on the capacitor's contact.
proc bias_top_strap {cap x lane} {
    lassign [dict get $cap capm] cx1 cy1 cx2 cy2
    set net [dict get $cap top]
    set pad [expr {$cy2 + [um 1.2]}]
    if {$lane < $pad} { error "[dict get $cap name]: lane below its via" }
    rect metal4 [expr {$x - 150}] [expr {$cy2 - 100}] [expr {$x + 150}] $pad
    via4_at $x $pad
    rect metal5 [expr {$x - 160}] $pad [expr {$x + 160}] $lane
    rect metal5 [expr {$x - 160}] [expr {$lane - 160}] $::columns($net) [expr {$lane + 160}]
    bias_column_tap $net $lane via4_at
}

# A substrate or well tap strip along a row at height y, with pads that face down every 10 um or so,
# clear of the row's own downward terminals. The library's tap puts its one pad at the centre,
# where a terminal's stub may pass.
proc bias_tap_strip {kind net x1 x2 y terminals} {
    tap_strip $kind $x1 $x2 $y
    set taken [lmap terminal $terminals { if {[lindex $terminal 0] ne "down"} continue; lindex $terminal 2 }]
    set pads {}
    set last -100000
    for {set x [expr {$x1 + 100}]} {$x <= $x2 - 100} {incr x 20} {
        if {$x - $last < [um 10]} continue
        if {[llength [lmap other $taken { if {abs($other - $x) > 130} continue; set other }]]} continue
        via1_at $x $y
        lappend pads [list down $net $x $y]
        set last $x
    }
    return $pads
}

# CAPACITOR ROW
# The bottom plates on VOUT abut, and a met3 bus along their lower edge takes them to the column
# under CQ, which is raised clear of it. The top plates' straps rise from each capacitor and run
# right to the columns, the leftmost highest, so that no strap crosses another net's plate or strap.
set caps {}
set x [um 0.2]
foreach name {CGD CMP CMN CA CB CGN CGP} {
    set cap [bias_mim $name $name $x [um 0.2]]
    lappend caps $cap
    lassign [dict get $cap plate] mx1 my1 mx2 my2
    set x [expr {$mx2 + 40}]
}
rect metal3 0 0 [expr {$::columns(VOUT) + 38}] [um 1]
bias_column_tap VOUT [um 0.5] via3_at

lassign [dict get [lindex $caps end] plate] mx1 my1 mx2 my2
set cq [bias_mim CQ CQ [expr {$mx2 + [um 1.5]}] [um 2.4]]
lassign [dict get $cq plate] qx1 qy1 qx2 qy2
set y5 [expr {($qy1 + $qy2) / 2}]
rect metal3 $qx2 [expr {$y5 - 100}] [expr {$::columns(Y5) + 38}] [expr {$y5 + 100}]
bias_column_tap Y5 $y5 via3_at

set captop [tcl::mathfunc::max {*}[lmap cap $caps {lindex [dict get $cap capm] 3}]]

# N ROW: COPY MIRROR, MAC AND MAK
set ny [expr {$captop + [um 4.2]}]
set nrow [row N [um 0.2] $ny {{tap p VSS 2} {dummy MA3 VSS} {MA3 5} MAL MAC MAH {MA3 5} {dummy MA3 VSS} MAK {tap p VSS 2}}]
lassign $::rowbox(N) nx1 ny1 nx2 ny2
lappend nrow {*}[bias_tap_strip p VSS [expr {$nx1 + 200}] [expr {$nx2 - 200}] [expr {$ny1 - 50}] $nrow]

# P ROW: PASS REPLICA AND DRAIN CASCODE
set mid {VSS AN AC ABL ABH VSENSE AD A1C VIN}
set cy [expr {$ny2 + 100}]
set py [expr {$cy + 160 * [llength $mid] + [um 2.5]}]
set prow [row P [um 0.2] $py {{tap n VIN 2} {dummy MA1A VIN} MA1A {MA1B "" 1} MA1C {MA1D "" 1} {dummy MA1A VIN} MA2 MA4 {tap n VIN 2}}]
lassign $::rowbox(P) px1 py1 px2 py2

# CHANNELS
set ::columns(AN) [expr {$px2 + [um 1.5]}]
set ::columns(AC) [expr {$px2 + [um 2.3]}]
channel [expr {$ny1 - 100 - 160}] {VSS} $nrow
channel $cy $mid [concat $nrow $prow]
set upper [channel [expr {$py2 + 100}] {A1B A1D AC AN VIN VG} $prow]

# TOP PLATE STRAPS
# CQ's strap leaves at its own via, and the others are spread evenly up to the top channel, at most
# 4.4 um apart to keep the coupling between neighbouring straps down.
lassign [dict get $cq capm] qx1 qy1 qx2 qy2
set lane [expr {$qy2 + [um 1.2]}]
bias_top_strap $cq [expr {($qx1 + $qx2) / 2}] $lane
set top [expr {[tcl::mathfunc::max {*}[dict values $upper]] + 40}]
# Met5 needs 3.3 um a strap, so with lower capacitors the highest straps rise above the top channel.
set pitch [expr {max([um 3.3], min([um 4.4], ($top - 170 - $lane) / [llength $caps] / 2 * 2))}]
foreach cap [lreverse $caps] {
    lassign [dict get $cap capm] cx1 cy1 cx2 cy2
    incr lane $pitch
    bias_top_strap $cap [expr {($cx1 + $cx2) / 2}] $lane
}

columns
foreach net {VIN VSS VSENSE VG ABL ABH VOUT V1 V1N FP FN Y5 GP GN} { column_pin $net }
