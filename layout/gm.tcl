# Joins a terminal that its channel skips, such as the far pad of a tall device, to the net's
# track at HEIGHTS with a stub of its own.
proc reach_track {terminal heights} {
    lassign $terminal - net x y
    set height [dict get $heights $net]
    stub [list $net $x $y] $height
    track $height $x $::columns($net)
}

# Moves the rows ROWS, drawn where nothing else is yet, by DX and DY with their devices, and returns
# TERMINALS moved with them. A row's extent is known only once it is drawn.
proc move_rows {rows terminals dx dy} {
    set boxes [lmap name $rows { set ::rowbox($name) }]
    set x1 [expr {[tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] - 200}]
    set y1 [expr {[tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] - 200}]
    set x2 [expr {[tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] + 200}]
    set y2 [expr {[tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]] + 200}]
    set inside {}
    foreach inst [cellname list childinst [cellname list self]] {
        select cell $inst
        lassign [box values] ix1 iy1 ix2 iy2
        if {$ix1 >= $x1 && $iy1 >= $y1 && $ix2 <= $x2 && $iy2 <= $y2} { lappend inside $inst }
    }
    box values $x1 $y1 $x2 $y2
    select area
    foreach inst $inside { select more cell $inst }
    if {$dx} { move e $dx }
    if {$dy} { move n $dy }
    select clear
    foreach name $rows {
        lassign $::rowbox($name) bx1 by1 bx2 by2
        set ::rowbox($name) [list [expr {$bx1 + $dx}] [expr {$by1 + $dy}] [expr {$bx2 + $dx}] [expr {$by2 + $dy}]]
    }
    return [lmap t $terminals { lreplace $t 2 3 [expr {[lindex $t 2] + $dx}] [expr {[lindex $t 3] + $dy}] }]
}

# COLUMNS INSIDE THE GROUP
set ::columns(SINKL) [um 27.4]
set ::columns(SINKH) [um 21.0]
set right [um 114.5]

# TRACK ORDERS
# PCAS, PG, Y5 and FP carry the local loop of CQ through M7, the mirror and M8, which rang at
# ff_cold with some 30 fF of wiring on PCAS and on PG. Each of them lies between tracks that do
# not run beside it, and the PCAS column stands left of VSS. The gm diodes SINKL and SINKH, and
# the gm outputs D1 and D2, are kept off each other and off NBIAS in the same way.
set below {ABL ABH X4 VSS V1N}
set middle {FN NCAS X4 NBIAS SINKH D2 SINKL PG D1 V1 VIN SBD VBN}
set above {PCAS SINKL Y5 VIN SINKH FP VSENSE VREFB}

# NMOS ROW
# The fold mirrors, MKN, MKP, M9 and M10 stand at the right edge under M5 to M8, which keeps FN,
# V1N, X4 and PG short. MCL and MCH are one 10 um finger each. They stand beside the channels above
# and below the row and reach their drain and source tracks with stubs of their own. The tap after
# them keeps MCH within reach of the substrate.
set high [row NR 0 0 {
    {tap p VSS 2} {M1 1} M3 {M1 1} {M2 1} M4 {M2 1} {tap p VSS 2}
    MKN MKP M10 {M9 "" 1} {tap p VSS 2}}]
set high [move_rows NR $high [expr {$right - [lindex $::rowbox(NR) 2]}] 0]
set low [row NL 0 0 {{tap p VSS 2} MSL MSH}]
set cascodes [row NC [expr {[lindex $::rowbox(NL) 2] + 100}] 0 {MCL MCH {tap p VSS 2}}]
set sourcey [expr {[lindex $::rowbox(NR) 1] - 60 - 160 * [llength $below]}]
select top cell
set bottom [expr {min($sourcey + 20, [lindex [box values] 1])}]
set nrow [move_rows {NL NC NR} [concat $low $cascodes $high] 0 [expr {-$bottom}]]
set sourcey [expr {$sourcey - $bottom}]
set cascodes [lrange $nrow [llength $low] [expr {[llength $low] + 5}]]

# PMOS ROW
# The gm cells are one common-centroid row, from the left: dummy, MLA, MHA, MLB, MHC, tap, MHN,
# MLB, MHB, MLA, dummy, with one finger of MLA or MLB in each of their four places. They are
# flipped to put their drains on the channel below. M5 and M6 follow by fingers as M5 M6 M6, tap,
# M5 M5 M6, whose centroids lie about 0.7 um apart. Their drains face up, as do the sources of M7
# and M8, so that Y5 and FP stay in the channel above, and PG in the one below, with no column.
# The row ends at the right edge, next to the columns.
set middley [expr {[lindex $::rowbox(NR) 3] + 60}]
set far [expr {$middley + [um 100]}]
set prow [row P 0 $far {
    {tap n VIN 2} {dummy MLA VIN} {MLA 1 1} {MHA "" 1} {MLB 1 1} {MHC "" 1} {tap n VIN 2}
    {MHN "" 1} {MLB 1 1} {MHB "" 1} {MLA 1 1} {dummy MLA VIN} {tap n VIN 2}
    {M5 1} {M6 1} {M6 1} MPG {tap n VIN 2} {M5 1} {M5 1} {M6 1} {tap n VIN 2}
    {M7 "" 1} {M8 "" 1} {tap n VIN 2}}]
set prow [move_rows P $prow [expr {$right - [lindex $::rowbox(P) 2]}] \
    [expr {$middley + 160 * [llength $middle] + 60 - [lindex $::rowbox(P) 1]}]]

# PG ON THE MIRROR GATES
# A met2 wire along the centre line joins the gate pads of M5 and M6, with a met3 bridge over the
# tap between them, and the last pad alone drops to the channel. A stub from every pad and a track
# under the whole mirror put about 4 fF more on PG.
set gates [lsort -integer -index 2 [lmap terminal $prow {
    if {[lrange $terminal 0 1] ne {up PG}} continue
    set terminal
}]]
lassign [lindex $gates 0] - - x1 gy
set x2 [lindex $gates end 2]
set ends [list $x1 $x2]
foreach terminal $prow {
    lassign $terminal side net x y
    if {$net eq "VIN" && $x > $x1 && $x < $x2 && abs($y - $gy) < 100} {
        lappend ends [expr {$x - 120}] [expr {$x + 120}]
    }
}
set ends [lsort -integer $ends]
foreach {a b} $ends { rect metal2 $a [expr {$gy - 14}] $b [expr {$gy + 14}] }
foreach {a b} [lrange $ends 1 end-1] {
    via2_at $a $gy
    via2_at $b $gy
    rect metal3 $a [expr {$gy - 38}] $b [expr {$gy + 38}]
}
set prow [lmap terminal $prow {
    if {[lrange $terminal 0 1] eq {up PG}} {
        if {$terminal ne [lindex $gates end]} continue
        lset terminal 0 down
    }
    set terminal
}]

# X4 joins M10's source below the NMOS row to the drains of M4 and MKP above it, on a column of
# its own at M10.
set ::columns(X4) [lindex [lsearch -inline -index 0 [lsearch -all -inline -index 1 $nrow X4] down] 2]

# NMOS SOURCES
set heights [channel $sourcey $below $nrow]
foreach index {2 5} { reach_track [lindex $cascodes $index] $heights }

# MIDDLE CHANNEL
# Nets of the NMOS row alone take the lowest tracks and those of the PMOS row alone the highest.
# A stub from below can then cross one from above only among SINKL, D1, D2, SINKH and PG.
set heights [channel $middley $middle [concat $nrow $prow]]
foreach index {1 4} { reach_track [lindex $cascodes $index] $heights }

# PMOS GATES AND SOURCES
channel [expr {[lindex $::rowbox(P) 3] + 60}] $above $prow

# COLUMNS AND PINS
columns
foreach net {VIN VSS VSENSE VREFB NBIAS NCAS PCAS ABL ABH SBD VBN D2 Y5 FP FN V1 V1N} {
    column_pin $net
}
