# Tolvern -- tests of the flow bench's report reading (flow/flow.tcl): the timing session, the
# router's DRC report and log, the antenna check and the finish metrics. Known answers in
# tests/cases/flow_*; no test runs the flow.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
# a case file's text without its banner line
proc case {name} {
    set t [flow::slurp [file join $::root tests cases $name]]
    regsub {^Tolvern -- [^\n]*\n} $t {} t
    return $t
}
# the known session's text with one line replaced (or dropped, with {})
proc edit {name old new} {
    set out {}
    foreach line [split [case $name] \n] {
        if {$line eq $old} {
            if {$new ne {}} { lappend out $new }
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

# Known session: setup worst at the slow corner (158.2288 against 159.1968 at fast), hold worst
# at the fast corner (0.1038 against 0.3738 at slow). With setup and hold swapped the figures
# would be 0.1038 and 158.2288.
test flow-1.1 "known timing: worst setup and hold over corners and edges" -body {
    set d [flow::read_sta [case flow_sta_known.log]]
    list [dict get $d setup] [dict get $d hold] [dict get $d setup_slow] [dict get $d setup_fast] \
        [dict get $d hold_slow] [dict get $d hold_fast]
} -result {158.2288 0.1038 158.2288 159.1968 0.3738 0.1038}

# The other order: setup worst at fast, hold worst at slow, both negative, and the worst edge
# is the last (outputs) for setup and the middle one (falling edge) for hold.
test flow-1.2 "negative slacks keep their sign; worsts in the other corners" -body {
    set d [flow::read_sta [case flow_sta_negative.log]]
    list [dict get $d setup] [dict get $d hold] [dict get $d setup_slow] [dict get $d hold_fast]
} -result {-3.5000 -0.0215 10.2500 0.1000}

test flow-1.3 "each corner's table kept apart" -body {
    set d [flow::read_sta [case flow_sta_known.log]]
    list [dict get $d slack setup fast fall] [dict get $d slack hold slow out] \
        [dict get $d registers rise] [dict get $d registers fall]
} -result {159.1968 0.9216 22 27}

test flow-2.1 "a session cut short fails" -body {
    flow::read_sta [edit flow_sta_known.log "sta done" {}]
} -returnCodes error -match glob -result "*did not finish*"

test flow-2.2 "a missing slack fails" -body {
    flow::read_sta [edit flow_sta_known.log "slack hold fast fall 0.1626" {}]
} -returnCodes error -match glob -result "no hold slack at the fast corner for edge 'fall'"

test flow-2.3 "a garbled slack fails" -body {
    flow::read_sta [edit flow_sta_known.log "slack setup slow out 178.5577" "slack setup slow out 17#.55"]
} -returnCodes error -match glob -result "unread slack:*"

test flow-2.4 "an unread line of the session fails" -body {
    flow::read_sta [edit flow_sta_known.log "slack setup slow out 178.5577" "slack setup slow 178.5577"]
} -returnCodes error -match glob -result "unread line*"

test flow-2.5 "a check with no path fails" -body {
    flow::read_sta [edit flow_sta_known.log "slack hold slow rise 0.3738" "slack hold slow rise none"]
} -returnCodes error -match glob -result "no hold check*"

test flow-2.6 "no falling-edge register fails" -body {
    flow::read_sta [edit flow_sta_known.log "registers fall 27" "registers fall 0"]
} -returnCodes error -match glob -result "no register on the clock's fall edge"

test flow-2.7 "an unconstrained endpoint fails" -body {
    flow::read_sta [edit flow_sta_known.log "unconstrained 0" "unconstrained 2"]
} -returnCodes error -match glob -result "2 endpoint-corner pairs*"

test flow-2.8 "a driver without parasitics fails" -body {
    flow::read_sta [edit flow_sta_known.log "unannotated 0" "unannotated 3"]
} -returnCodes error -match glob -result "3 drivers without*"

test flow-2.9 "a slack given twice fails" -body {
    flow::read_sta [edit flow_sta_known.log "slack hold fast out 0.3694" "slack hold fast fall 0.3694"]
} -returnCodes error -match glob -result "slack given twice*"

test flow-3.1 "DRC: three markers in the report and the log's last count" -body {
    flow::read_drc [case flow_drc_three.rpt] [case flow_route_three.log]
} -result 3

test flow-3.2 "DRC: an empty report with a last count of zero" -body {
    flow::read_drc {} [case flow_route_zero.log]
} -result 0

test flow-3.3 "DRC: report and log disagree" -body {
    flow::read_drc {} [case flow_route_three.log]
} -returnCodes error -match glob -result "*holds 0 markers, its log says 3"

test flow-3.4 "DRC: a log without the router's count fails" -body {
    flow::read_drc [case flow_drc_three.rpt] {[INFO DRT-0198] Complete detail routing.}
} -returnCodes error -match glob -result "*no 'Number of violations'"

test flow-3.5 "DRC: markers without their boxes fail" -body {
    set rpt [string map {bbox box} [case flow_drc_three.rpt]]
    flow::read_drc $rpt [case flow_route_three.log]
} -returnCodes error -match glob -result "*no marker's box"

test flow-4.1 "antenna: the last check counts" -body {
    list [flow::read_antenna [case flow_route_three.log] [case flow_antenna_one.log]] \
        [flow::read_antenna [case flow_route_zero.log] {}]
} -result {{1 1} {0 0}}

test flow-4.2 "antenna: no check in the log fails" -body {
    flow::read_antenna {[INFO DRT-0198] Complete detail routing.} {}
} -returnCodes error -match glob -result "*no antenna check"

test flow-4.3 "antenna: nets counted but none reported fails" -body {
    flow::read_antenna [case flow_route_three.log] {}
} -returnCodes error -match glob -result "*its report none"

test flow-5.1 "metrics: die area and standard cells, not the count with fillers" -body {
    flow::read_metrics [case flow_metrics_known.json]
} -result {28104.8 499}

test flow-5.2 "metrics: a truncated file fails" -body {
    flow::read_metrics [case flow_metrics_truncated.json]
} -returnCodes error -match glob -result "*not a whole JSON object"

test flow-5.3 "metrics: a missing die area fails" -body {
    flow::read_metrics [string map {die__area diearea} [case flow_metrics_known.json]]
} -returnCodes error -match glob -result "*no die area"

cleanupTests
