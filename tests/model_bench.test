# Tolvern -- tests of the model bench's own reading and comparison (model/bench.tcl): the
# transistors' ten codes from a converter log, and the worst code difference. No test runs
# ngspice or the model.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model bench.tcl]

proc ten_log {} {
    offset::read_file [file join $::root tests cases model_ten_known.log]
}
proc edit {text old new} {
    if {[string first $old $text] < 0} {error "test set-up: \"$old\" is not in the case"}
    string map [list $old $new] $text
}

test ten-known {the ten codes and their ideals, in input order} -body {
    set t [mbench::ten_codes [ten_log]]
    list [llength $t] [lindex $t 0] [lindex $t 4] [lindex $t 9]
} -result {10 {3 3} {254 255} {509 508}}
test ten-missing {a conversion not printed fails} -body {
    mbench::ten_codes [edit [ten_log] "conversion 7: code 384, ideal 384 (centre 0.301172 V), error 0\n" ""]
} -returnCodes error -result {conversion 7 not printed}
test ten-twice {a conversion printed twice fails} -body {
    mbench::ten_codes [edit [ten_log] "conversion 7: code 384" "conversion 6: code 384"]
} -returnCodes error -result {conversion 6 printed twice}
test ten-garbled {a garbled code fails} -body {
    mbench::ten_codes [edit [ten_log] "conversion 2: code 128," "conversion 2: code 12x8,"]
} -returnCodes error -match glob -result {garbled line: conversion 2*}
test ten-range {a code beyond 511 fails} -body {
    mbench::ten_codes [edit [ten_log] "code 447, ideal 447" "code 612, ideal 447"]
} -returnCodes error -match glob -result {*612*}
test ten-valid {VALID errors fail} -body {
    mbench::ten_codes [edit [ten_log] "valid_errors = 0" "valid_errors = 2"]
} -returnCodes error -result {valid_errors = 2}
test ten-unread {a missing count fails} -body {
    mbench::ten_codes [edit [ten_log] "unread_values = 0\n" ""]
} -returnCodes error -result {no line 'unread_values = ...'}
test ten-stopped {a stopped run fails} -body {
    mbench::ten_codes "[ten_log]\ndoAnalyses: TRAN:  Timestep too small; time = 2.2e-06"
} -returnCodes error -result {ngspice stopped: timestep too small}
test ten-empty {an empty log fails} -body {
    mbench::ten_codes "  \n"
} -returnCodes error -result {empty ngspice log}

test diff-worst {the worst difference, either sign and either order} -body {
    list [mbench::worst_diff {3 64 255 508} {3 65 254 508}] \
        [mbench::worst_diff {3 64 255 508} {3 64 257 508}] \
        [mbench::worst_diff {3 64 257 508} {3 64 255 508}] \
        [mbench::worst_diff {10 20} {10 20}]
} -result {1 2 2 0}
test diff-length {lists of different lengths fail} -body {
    mbench::worst_diff {1 2 3} {1 2}
} -returnCodes error -result {code lists of 3 and 2 codes}

cleanupTests
