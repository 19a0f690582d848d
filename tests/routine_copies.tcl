#!/usr/bin/env tclsh
# ngspice has no include for control lines, so the loop-margin routine is copied into three decks
# and must stay the same in each.
set files {benches/stability.sp benches/refbuf.sp tests/cases/tian_twopole.sp}
set copies {}
foreach file $files {
    set stream [open $file]
    set text [read $stream]
    close $stream
    set start [string first "let loop_db = db(loop)" $text]
    set end [string first "let gbw = crossing_first/1e6" $text]
    if {$start < 0 || $end < 0} {
        puts "$file: the loop-margin routine is missing"
        exit 1
    }
    set lines {}
    foreach line [split [string range $text $start $end] \n] {
        lappend lines [string trim $line]
    }
    dict set copies $file $lines
}
set reference [dict get $copies [lindex $files 0]]
set differ 0
foreach file [lrange $files 1 end] {
    if {[dict get $copies $file] ne $reference} {
        puts "$file: the loop-margin routine differs from [lindex $files 0]"
        set differ 1
    }
}
if {!$differ} { puts "loop-margin routine: [llength $files] copies agree" }
exit $differ
