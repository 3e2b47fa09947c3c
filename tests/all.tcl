#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# all.tcl  --  runs every tcltest suite
# ------------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
set broken [runAllTests]

# A file that stops on an error counts as one failure.
if {$broken && $failed == 0} {
    incr failed
}
puts "tests: $passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
