# Tolvern -- logic: tests of the logic bench (benches/logic.tcl): reading its two benches' outputs
# Known outputs (tests/cases/logic_*.txt) give their figures; a garbled, missing, doubled or
# negative figure, an output cut before its end marker, a simulator error, or failure lines
# that contradict the figure are errors. The simulator runner stops a command past its time
# limit and refuses a missing one. Then the bench itself on the project's RTL: both benches
# compile and run, the bench around the model counts no failure, the reset test no unknown
# output, and the same bench without the model's plusargs fails. Needs Icarus (without it
# those tests fail).
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic.tcl]

proc case {name} {
    set f [open [file join $::root tests cases $name]]
    set text [read $f]
    close $f
    return $text
}
proc tb {name} {
    logic::read_output [case $name] failures "tolvern_seq_tb: done" "tolvern_seq_tb: FAIL"
}
proc rst {name} {
    logic::read_output [case $name] unknown_outputs "tolvern_seq_reset_tb: done" \
        "tolvern_seq_reset_tb: at"
}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    logic_test_[pid]]

# --- reading the bench around the model
test logic-1.1 {a passing output: no failure} -body {
    tb logic_tb_pass.txt
} -result 0

test logic-1.2 {an output with three failures, each printed} -body {
    list [tb logic_tb_fail.txt] \
        [llength [logic::failure_lines [case logic_tb_fail.txt] "tolvern_seq_tb: FAIL" 20]]
} -result {3 3}

test logic-1.3 {a garbled figure is an error} -body {
    tb logic_tb_garbled.txt
} -returnCodes error -result {garbled figure line: "failures = 0x1"}

test logic-1.4 {an output cut before its end marker is an error} -body {
    tb logic_tb_truncated.txt
} -returnCodes error -match glob -result {no "tolvern_seq_tb: done" after the figure*}

test logic-1.5 {a missing figure is an error} -body {
    tb logic_tb_missing.txt
} -returnCodes error -result {no "failures = N" line}

test logic-1.6 {a figure printed twice is an error} -body {
    tb logic_tb_twice.txt
} -returnCodes error -result {"failures =" printed 2 times}

test logic-1.7 {a simulator error is an error} -body {
    tb logic_tb_fatal.txt
} -returnCodes error -match glob -result {the simulator reported an error: FATAL:*}

test logic-1.8 {failure lines against a figure of 0 are an error} -body {
    tb logic_tb_inconsistent.txt
} -returnCodes error -result {failures is 0 but 1 failure lines are printed}

test logic-1.9 {an empty output is an error} -body {
    logic::read_output "\n  \n" failures "tolvern_seq_tb: done" "tolvern_seq_tb: FAIL"
} -returnCodes error -result {empty output}

# --- reading the reset test
test logic-2.1 {a passing reset test: no unknown output} -body {
    rst logic_reset_pass.txt
} -result 0

test logic-2.2 {four unknown output bits over three printed instants} -body {
    rst logic_reset_known.txt
} -result 4

test logic-2.3 {a reset test cut before its figure is an error} -body {
    rst logic_reset_truncated.txt
} -returnCodes error -result {no "unknown_outputs = N" line}

test logic-2.4 {a negative figure is an error} -body {
    rst logic_reset_negative.txt
} -returnCodes error -result {garbled figure line: "unknown_outputs = -1"}

# --- the simulator runner
test logic-3.1 {a command past its time limit is stopped, an error} -body {
    logic::run_cmd {sleep 20} 1
} -returnCodes error -result {sleep did not end in 1 s}

test logic-3.2 {a missing command is an error} -body {
    logic::run_cmd {tolvern_no_such_simulator} 1
} -returnCodes error -result {tolvern_no_such_simulator is not on the PATH}

test logic-3.3 {a command's exit status and output} -body {
    logic::run_cmd {sh -c {echo out; exit 3}} 5
} -result [list 3 "out\n"]

# --- the bench on the project's RTL
test logic-4.1 {the bench around the model with ideal parameters: no failure} -body {
    logic::simulate tolvern_seq_tb [file join $scratch tb] \
        [model::plusargs [model::ideal_params 0.6]]
} -result 0

test logic-4.2 {the reset test: no unknown output} -body {
    logic::simulate tolvern_seq_reset_tb [file join $scratch reset] {}
} -result 0

test logic-4.3 {the bench around the model without the model's plusargs fails} -body {
    logic::simulate tolvern_seq_tb [file join $scratch nopar] {}
} -returnCodes error -match glob -result {vvp exited with status 1 on tolvern_seq_tb*}

file delete -force $scratch
cleanupTests
