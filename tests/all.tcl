# Tolvern -- all: runs every tcltest file of the project's measurement code (tests/*.test)
# and exits non-zero when a test fails, when a test file stops with an error, or when no
# test ran.
package require tcltest 2
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -file *.test -singleproc 1
set ::env(TOLVERN_ROOT) [file dirname [file dirname [file normalize [info script]]]]
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::tolvern_total $numTests(Total)
}
set failed [runAllTests]
if {![info exists ::tolvern_total] || $::tolvern_total == 0} {
    puts "tests/all.tcl: no test ran"
    exit 1
}
if {$failed} { puts "tests/all.tcl: a test failed or a test file stopped with an error" }
exit [expr {$failed ? 1 : 0}]
