#!/usr/bin/env tclsh
package require tcltest 2
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set passed 0
set failed 0
set skipped 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
    incr ::skipped $numTests(Skipped)
}
foreach file [lsort [glob -nocomplain -directory [configure -testdir] *.test]] {
    source $file
}
if {$passed + $failed == 0} {
    puts "no test ran"
    exit 1
}
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
