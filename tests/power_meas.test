# Tolvern -- tests of the power measurement (benches/power_meas.ctl) on a deck of known
# sources (tests/cases/power_meas_known.sp): the known answer, and inputs it must refuse.
package require tcltest 2
namespace import ::tcltest::*

# the project root, from this file's place (an environment variable set by tests/all.tcl does not
# outlast the cleanup of the test file run before this one)
set root [file dirname [file dirname [file normalize [info script]]]]

# Runs the known deck with its three settings; returns {name value ...} of every
# "name = number" line and the whole log under the key log.
proc run_power_meas {tstop vipin valid} {
    global root
    set f [open $root/tests/cases/power_meas_known.sp]
    set deck [string map [list @TSTOP@ $tstop @VIPIN@ $vipin @VALID@ $valid] [read $f]]
    close $f
    append deck ".include $root/benches/power_meas.ctl\n.end\n"
    set fh [file tempfile sp /tmp/power_meas.sp]
    puts -nonewline $fh $deck
    close $fh
    catch {exec ngspice -b $sp 2>@1} log
    file delete $sp
    set d [dict create log $log]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (-?[0-9.eE+-]+)\s*$} $line -> name value]} {
            dict set d $name $value
        }
    }
    return $d
}
proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

set pulses "pulse(0 1.2 10.0u 1n 1n 0.4u 4u)"

test power_meas-1.1 {known answer: the supply pin's power over the window} -body {
    set d [run_power_meas 14.15u Vipin $pulses]
    list [near [dict get $d power_mw] 1.5003 0.005] \
        [near [dict get $d pconv_mw_0] 1.5003 0.005] [near [dict get $d pconv_mw_1] 1.5003 0.005] \
        [dict get $d code_0] [dict get $d code_1] \
        [dict get $d valid_errors] [dict get $d unread_values]
} -result {1 1 1 300 300 0 0}

test power_meas-1.2 {known answer: the bench's sources, with their signs} -body {
    set d [run_power_meas 14.15u Vipin $pulses]
    list [near [dict get $d iref_p_ua] 100 0.005] [near [dict get $d iref_n_ua] -50 0.005] \
        [near [dict get $d pclk_uw] 1200 0.005]
} -result {1 1 1}

test power_meas-2.1 {a transient that ends inside the window gives no power} -body {
    set d [run_power_meas 10u Vipin $pulses]
    list [dict exists $d power_mw] [dict exists $d pconv_mw_0] [dict get $d unread_values] \
        [string match "*the last reading is at*after the transient*" [dict get $d log]]
} -result {0 0 1 1}

test power_meas-2.4 {a transient that ends before the last reading gives no power} -body {
    set d [run_power_meas 13.9u Vipin $pulses]
    list [dict exists $d power_mw] [dict get $d unread_values]
} -result {0 1}

test power_meas-2.2 {a conversion without its VALID pulse gives no power} -body {
    set d [run_power_meas 14.15u Vipin "pwl(0 0 10.0u 0 10.001u 1.2 10.4u 1.2 10.401u 0)"]
    list [dict exists $d power_mw] [dict get $d valid_errors]
} -result {0 1}

test power_meas-2.3 {no pin-current source: no power} -body {
    set d [run_power_meas 14.15u Vother $pulses]
    list [dict exists $d power_mw] [expr {[dict get $d unread_values] > 0}]
} -result {0 1}

cleanupTests
