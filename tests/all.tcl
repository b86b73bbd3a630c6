#!/usr/bin/env tclsh
# ============================================================================
# all.tcl    Runs every tcltest suite of the project
# ============================================================================

package require tcltest 2.5

# ----------------------------------------------------------------------------
# Suites
# ----------------------------------------------------------------------------
# Each suite runs in its own tclsh, so a suite that crashes or exits early
# counts as a failure instead of ending the run.

set here   [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    puts "==== $name"
    set code [catch {exec [info nameofexecutable] $suite -verbose e 2>@1} output]
    puts $output

    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    if {$skip > 0} {
        puts "$name skipped $skip cases, which is not allowed"
        lappend broken $name
    }
    if {$code && $fail == 0} {
        lappend broken $name
    }
    incr passed $pass
    incr failed $fail
}

foreach name $broken {
    puts "suite $name did not finish cleanly"
    incr failed
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
