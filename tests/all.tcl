#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# all.tcl  runs every tcltest file and fails on any failure
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #0 failed failed
    set failed $numTests(Failed)
}
runAllTests
if {$failed > 0} {
    puts stderr "$failed test(s) failed"
    exit 1
}
