# Joins a terminal that its channel skips, such as the far pad of a tall device, to the net's
# track at HEIGHTS with a stub of its own.
proc reach_track {terminal heights} {
    lassign $terminal - net x y
    set height [dict get $heights $net]
    stub [list $net $x $y] $height
    track $height $x $::columns($net)
}

# Moves the rows ROWS, drawn where nothing else is yet, up by DY with their devices, and returns
# TERMINALS moved with them. A row's height is known only once it is drawn.
proc lift_rows {rows terminals dy} {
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
    move n $dy
    select clear
    foreach name $rows {
        lassign $::rowbox($name) bx1 by1 bx2 by2
        set ::rowbox($name) [list $bx1 [expr {$by1 + $dy}] $bx2 [expr {$by2 + $dy}]]
    }
    return [lmap t $terminals { lreplace $t 3 3 [expr {[lindex $t 3] + $dy}] }]
}

# COLUMNS INSIDE THE GROUP
set ::columns(SINKL) [um 27.4]
set ::columns(SINKH) [um 28.2]
set ::columns(PG) [um 61.4]

# TRACK ORDERS
set below {ABL ABH V1N PG VSS}
set middle {NBIAS NCAS FN X4 SINKL SINKH D1 D2 SBD VBN VIN Y5 FP}
set above {VIN VREFB VSENSE SINKL SINKH PG PCAS V1}

# NMOS ROW
# MCL and MCH are one 10 um finger each. They stand beside the channels above and below the row
# and reach their drain and source tracks with stubs of their own.
set low [row NL 0 0 {{tap p VSS 2} MSL MSH}]
set cascodes [row NC [expr {[lindex $::rowbox(NL) 2] + 100}] 0 {MCL MCH}]
set high [row NR [expr {[lindex $::rowbox(NC) 2] + 100}] 0 {
    {tap p VSS 2} {M1 1} M3 {M1 1} {M2 1} M4 {M2 1} {tap p VSS 2}
    MKN MKP {M9 "" 1} {M10 "" 1} {tap p VSS 2}}]
set sourcey [expr {[lindex $::rowbox(NR) 1] - 60 - 160 * [llength $below]}]
select top cell
set bottom [expr {min($sourcey + 20, [lindex [box values] 1])}]
set nrow [lift_rows {NL NC NR} [concat $low $cascodes $high] [expr {-$bottom}]]
set sourcey [expr {$sourcey - $bottom}]
set cascodes [lrange $nrow [llength $low] [expr {[llength $low] + 5}]]

# NMOS SOURCES
set heights [channel $sourcey $below $nrow]
foreach index {2 5} { reach_track [lindex $cascodes $index] $heights }

# PMOS ROW
# The gm cells are one common-centroid row, from the left: dummy, MLA, MHA, MLB, MHC, tap, MHN,
# MLB, MHB, MLA, dummy, with one finger of MLA or MLB in each of their four places. M5 and M6
# follow by fingers as M5 M6 M6, tap, M5 M5 M6, whose centroids lie about 0.7 um apart. The gm
# cells, M5 and M6 are flipped to put their drains on the channel below.
set middley [expr {[lindex $::rowbox(NR) 3] + 60}]
set far [expr {$middley + [um 100]}]
set prow [row P 40 $far {
    {tap n VIN 2} {dummy MLA VIN} {MLA 1 1} {MHA "" 1} {MLB 1 1} {MHC "" 1} {tap n VIN 2}
    {MHN "" 1} {MLB 1 1} {MHB "" 1} {MLA 1 1} {dummy MLA VIN} {tap n VIN 2}
    {M5 1 1} {M6 1 1} {M6 1 1} {tap n VIN 2} {M5 1 1} {M5 1 1} {M6 1 1} {tap n VIN 2}
    M7 M8 {tap n VIN 2}}]
set prow [lift_rows P $prow [expr {$middley + 160 * [llength $middle] + 60 - [lindex $::rowbox(P) 1]}]]

# MIDDLE CHANNEL
# Nets of the NMOS row alone take the lowest tracks and those of the PMOS row alone the highest.
# A stub from below can then cross one from above only among SINKL, SINKH, D1 and D2.
set heights [channel $middley $middle [concat $nrow $prow]]
foreach index {1 4} { reach_track [lindex $cascodes $index] $heights }

# PMOS GATES AND SOURCES
channel [expr {[lindex $::rowbox(P) 3] + 60}] $above $prow

# COLUMNS AND PINS
columns
foreach net {VIN VSS VSENSE VREFB NBIAS NCAS PCAS ABL ABH SBD VBN D2 Y5 FP FN V1 V1N} {
    column_pin $net
}
