# Draws reedrail_core from its three groups, stacked bottom to top, and the columns that join them.
# Run by make layout from the project's root; writes build/layout.

snap internal
set root [pwd]
set out build/layout

# Saves the edit cell as NAME in FOLDER. Magic names a cell after the path it is saved to, so the
# save is made from inside the folder.
proc save_in {folder name} {
    set here [pwd]
    cd $folder
    save $name
    cd $here
}
set ::devdir [file normalize $out/devs]
file mkdir $::devdir
addpath $out
addpath $::devdir
source layout/lib.tcl
load_table xschem/tables/reedrail_erramp.tcl
load_table xschem/tables/reedrail_abias.tcl {VOUT VSENSE}

# GROUPS
set groups {gm control bias}
set gap [um 2]
foreach group $groups {
    begin_cell reedrail_core_$group
    source layout/$group.tcl
    set taps($group) [array get ::columntaps]
    select top cell
    set extent($group) [box values]
    select clear
    save_in $out reedrail_core_$group
}

# CORE
begin_cell reedrail_core
set y 0
set spans [dict create]
foreach group $groups {
    lassign $extent($group) x1 y1 x2 y2
    set offset [expr {$y - $y1}]
    box values 0 0 0 0
    select cell [getcell reedrail_core_$group]
    move to $x1 $y
    select clear
    foreach {net heights} $taps($group) {
        foreach height $heights { dict lappend spans $net [expr {$height + $offset}] }
    }
    set y [expr {$y + $y2 - $y1 + $gap}]
}

# Every shared net's column runs from its lowest tap to its highest, across the groups between.
foreach {net x width} $::columnplan {
    if {[dict exists $spans $net]} { set ::columntaps($net) [dict get $spans $net] }
}
columns
foreach net {VIN VSS VOUT VREFB VG NBIAS PBIAS NCAS PCAS VSENSE} { column_pin $net }

select top cell
puts "reedrail_core: [expr {[lindex [box values] 2] / 200.0}] um by [expr {[lindex [box values] 3] / 200.0}] um"
save_in $out reedrail_core
cd $out
gds write reedrail_core.gds
cd $root
quit -noprompt
