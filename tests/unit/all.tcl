# Runs every tests/unit/*.test with tcltest and closes on one line 'N passed, N failed'.
# Exit 1 if any test failed or any file could not be run. Run from anywhere: tclsh tests/unit/all.tcl
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}
# Count over all files: tcltest keeps per-file totals in ::tcltest::numTests, reset by cleanupTests.
# Skipped tests count as failed: nothing here may be skipped.
set passed 0
set failed 0
set broken {}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
    incr ::failed [expr {$numTests(Skipped) > 0 ? $numTests(Skipped) : 0}]
}
# The test files run at global level and may use any global name; the loop keeps its own in ::all.
namespace eval all { variable files; variable i 0; variable t0 }
set all::files $files
for {set all::i 0} {$all::i < [llength $all::files]} {incr all::i} {
    set all::t0 [clock milliseconds]
    puts "== [file tail [lindex $all::files $all::i]]"
    if {[catch {uplevel #0 [list source [lindex $all::files $all::i]]} all::err]} {
        puts "ERROR [file tail [lindex $all::files $all::i]]: $all::err"
        lappend broken [file tail [lindex $all::files $all::i]]
        incr failed
    }
    puts "   [expr {([clock milliseconds] - $all::t0) / 1000.0}] s"
}
if {[llength $broken]} { puts "files that did not run to the end: $broken" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
