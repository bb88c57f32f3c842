# Tolvern -- flow: hardens the sequencer (rtl/tolvern_seq.sv) with the kit's stock OpenROAD flow
# (ORFS, platform ihp-sg13g2) and prints the routed block's figures, as the bench 'flow'.
#
# Usage, from the project's root: tclsh flow/flow.tcl   (FLOW_HOME names ORFS's flow folder)
#
# It writes the ORFS configuration, the SDC and four small hook scripts into build/flow/, runs
# the stock Makefile there (synthesis, floorplan, place, CTS, route, final; three threads), then
# times the routed design (6_final.odb with the flow's extracted 6_final.spef) in one openroad
# session with both corners, slow and fast, and prints:
#   violations     = DRC markers after detailed routing (the router's 5_route_drc.rpt, checked
#                    against its last 'Number of violations') plus the nets that check_antennas
#                    finds breaking the antenna rule after detailed routing (the route log)
#   setup_slack_ns = worst setup or recovery slack over both corners and both clock edges
#   hold_slack_ns  = worst hold or removal slack over both corners and both clock edges
#   area_um2       = the routed block's die area (the flow's finish metrics)
#   cells          = standard-cell instances of the routed block, fillers left out (the kit has
#                    no tap cells; the flow's finish metrics)
# Anything missing, unread or out of place exits non-zero with the reason.
#
# Traps taken from the sign-off tool's notes (signoff help closing, sections Every kit and
# ihp-sg13g2): both corners in the flow with a hold margin; timing repair after the tree in a
# hook that reads the SDC again; the clock tree's leaves in clusters of 8 at most (the Liberty's
# fanout limit); routing tracks on the cells' grid with a global-routing layer adjustment of
# 0.3; no decap cells among the fillers.

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ---- configuration ----------------------------------------------------------------------------

# The SDC. Times in ns, loads in pF (the kit's Liberty units).
proc flow::sdc_text {} {
    return {# Tolvern -- tolvern_seq.sdc: constraints of the sequencer, written by flow/flow.tcl.
# PH_A at 2.5 MHz: the rising edge starts phase A, the falling edge ends it; registers use both.
create_clock -name clk -period 400 -waveform {0 200} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# the clock generator's edges are 1 ns at most
set_input_transition 1.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
# 5 % derate on cells and nets, clock and data, at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set ins [get_ports {cmp_hi cmp_lo rst_n}]
set ctl_b [get_ports {a_top_b a_vin_b a_amp_b a_rst_b b_rst_b b_amp_b lz_b negb}]
set ctl_a [get_ports {a_top_a a_vin_a a_smp_a a_hold_a a_dec_a b_top_a b_smp_a b_smx_a
                      b_hold_a b_dec_a idle_a lz_a}]
set data [get_ports {code[*] valid}]

# Inputs. The comparators latch on PH_A's rising edge, decide within 30 ns and hold their
# outputs in an SR latch until the next rising edge; the sequencer reads them at the falling
# edge. The reset is timed as if released in that same window after a rising edge: the RTL has
# no synchroniser, so its release is the converter's user's to place.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $ins
set_input_delay -clock clk -max 40 $ins
set_input_delay -clock clk -min 0 $ins

# Outputs: the switch drivers AND each control with its phase, so a control must settle before
# its phase rises (20 ns budget for the drivers and the phases' non-overlap) and must not move
# before the opposite phase has fallen, i.e. before the edge that launched it.
# Phase-B controls: launched on the rising edge, needed before the falling edge.
set_output_delay -clock clk -clock_fall -max 20 $ctl_b
set_output_delay -clock clk -min 0 -add_delay $ctl_b
# Phase-A controls: launched on the falling edge, needed before the next rising edge.
set_output_delay -clock clk -max 20 $ctl_a
set_output_delay -clock clk -clock_fall -min 0 -add_delay $ctl_a
# code and valid are read by the user's logic on the next rising edge
set_output_delay -clock clk -max 40 $data
set_output_delay -clock clk -min 0 $data
# a switch driver's inputs and a few microns of wire; 20 fF at the code pins
set_load 0.01 [concat $ctl_a $ctl_b]
set_load 0.02 $data
}
}

# The ORFS configuration; dir is the build folder (absolute).
proc flow::config_text {dir} {
    variable root
    return "# Tolvern -- config.mk: ORFS configuration of the sequencer, written by flow/flow.tcl.
export DESIGN_NAME = tolvern_seq
export DESIGN_NICKNAME = tolvern_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $root/rtl/tolvern_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $dir/tolvern_seq.sdc
# the SDC again after the tree (SDC_FILE is unset by then)
export TOLVERN_SDC = $dir/tolvern_seq.sdc
# both corners in every repair; hold repaired to 0.1 ns past zero
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $dir/post_cts.tcl
# leaves of 8 at most (fanout limit of 8), root buffers every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $dir/tracks.tcl
export FASTROUTE_TCL = $dir/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# synthesis maps 6,158 um2 of cells: a core of 16,965 um2 inside the platform's 17.5 um margin
# for the rings (first run: 6,594 um2 of cells after repair, 39 %)
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
"
}

# Routing tracks on the cells' grid (0.48 um sites, 0.42 um rows' ninths), Metal1 to Metal5.
proc flow::tracks_text {} {
    set t "# Tolvern -- tracks.tcl: routing tracks on the standard cells' grid, written by flow/flow.tcl.\n"
    foreach m {Metal1 Metal2 Metal3 Metal4 Metal5} {
        append t "make_tracks $m -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
    }
    append t "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
    append t "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
    return $t
}

proc flow::fastroute_text {} {
    return "# Tolvern -- fastroute.tcl: global-routing layers, written by flow/flow.tcl.
set_global_routing_layer_adjustment \$::env(MIN_ROUTING_LAYER)-\$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal \$::env(MIN_ROUTING_LAYER)-\$::env(MAX_ROUTING_LAYER)
"
}

# After the tree: the SDC again with the clock propagated, then timing repair at both corners.
proc flow::post_cts_text {} {
    return "# Tolvern -- post_cts.tcl: timing repair after the clock tree, written by flow/flow.tcl.
set ::clock_tree_built 1
read_sdc \$::env(TOLVERN_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
"
}

# Timing of the routed block at each corner, in one openroad session. The flow's one extraction
# (6_final.spef) serves both corners. Prints
#   slack CHECK CORNER EDGE NS    CHECK setup (with recovery) or hold (with removal); EDGE rise
#                                  or fall (registers' capturing clock edge), or out (ports)
#   registers EDGE N              registers of each clock edge
#   unconstrained N               endpoint-corner pairs (registers, outputs) without a setup check
#   unannotated N                 drivers of a net without the extraction's parasitics
# and 'sta done' at the end.
proc flow::sta_text {results sdc} {
    global env
    set lib $env(FLOW_HOME)/platforms/ihp-sg13g2/lib
    return [string map [list @LIB@ $lib @RES@ $results @SDC@ $sdc] {# Tolvern -- sta.tcl: slack of the routed sequencer at the slow and fast corners, written by flow/flow.tcl.
define_corners slow fast
read_liberty -corner slow @LIB@/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast @LIB@/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db @RES@/6_final.odb
set ::clock_tree_built 1
read_sdc @SDC@
read_spef @RES@/6_final.spef
set sta_recovery_removal_checks_enabled 1

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listed [sta::redirect_string_end]
set n 0
foreach p [split $listed \n] {
    set p [string trim $p]
    if {$p eq {} || [string match Found* $p]} continue
    # the tree's dummy loads drive no net
    if {[[get_pins $p] net] ne "NULL"} { incr n }
}
puts "unannotated $n"

proc worst {corner check to} {
    set pes [find_timing_paths -corner $corner -path_delay $check -to $to \
                 -group_path_count 1 -endpoint_path_count 1]
    if {[llength $pes] == 0} { return none }
    set w {}
    foreach pe $pes {
        set s [sta::time_sta_ui [$pe slack]]
        if {$w eq {} || $s < $w} { set w $s }
    }
    return [format %.4f $w]
}
set ends {}
foreach edge {rise fall} {
    puts "registers $edge [llength [all_registers -edge_triggered -${edge}_clock clk]]"
    dict set ends $edge [concat [all_registers -edge_triggered -${edge}_clock clk -data_pins] \
        [all_registers -edge_triggered -${edge}_clock clk -async_pins]]
}
dict set ends out [all_outputs]
foreach corner {slow fast} {
    foreach check {max min} name {setup hold} {
        foreach edge {rise fall out} {
            puts "slack $name $corner $edge [worst $corner $check [dict get $ends $edge]]"
        }
    }
}
set n 0
foreach pin [concat [dict get $ends rise] [dict get $ends fall] [dict get $ends out]] {
    foreach corner {slow fast} {
        if {[llength [find_timing_paths -corner $corner -path_delay max -to $pin]] == 0} { incr n }
    }
}
puts "unconstrained $n"
puts "sta done"
}]
}

# ---- reading the reports ----------------------------------------------------------------------

# DRC markers: the detailed router's report (one 'violation type:' a marker) and its log, whose
# last 'Number of violations = N' must agree. Returns N or raises an error.
proc flow::read_drc {rpt log} {
    set n 0
    foreach line [split $rpt \n] {
        if {[regexp {^\s*violation type:} $line]} { incr n }
    }
    set last {}
    foreach line [split $log \n] {
        if {[regexp {Number of violations = (\d+)\s*\.?\s*$} $line -> v]} { set last $v }
    }
    if {$last eq {}} { error "the detailed router's log has no 'Number of violations'" }
    if {$last != $n} {
        error "the router's report holds $n markers, its log says $last"
    }
    if {$n > 0 && ![regexp {bbox\s*=} $rpt]} { error "the router's report has no marker's box" }
    return $n
}

# Antenna: the last check_antennas of the route log ('Found N net violations' and 'Found N pin
# violations'); its report (drt_antennas.log) lists the nets, so it is empty only at zero.
# Returns {nets pins} or raises an error.
proc flow::read_antenna {log rpt} {
    set nets {}; set pins {}
    foreach line [split $log \n] {
        if {[regexp {ANT-0002\]\s+Found (\d+) net violations} $line -> v]} { set nets $v }
        if {[regexp {ANT-0001\]\s+Found (\d+) pin violations} $line -> v]} { set pins $v }
    }
    if {$nets eq {} || $pins eq {}} { error "the route log has no antenna check" }
    if {$nets > 0 && [string trim $rpt] eq {}} {
        error "the route log finds $nets antenna nets, its report none"
    }
    return [list $nets $pins]
}

# The timing session's output (flow::sta_text). Returns a dict: setup, hold (worst over both
# corners and edges), setup_CORNER, hold_CORNER, and the raw table under slack. Raises an error
# on a missing entry, an unread line, an edge without registers or an unconstrained endpoint.
proc flow::read_sta {text} {
    set d {}
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {}} continue
        if {[regexp {^slack (setup|hold) (slow|fast) (rise|fall|out) (\S+)$} $line -> c k e v]} {
            if {$v eq "none"} { error "no $c check at the $k corner for edge '$e'" }
            if {![string is double -strict $v]} { error "unread slack: $line" }
            if {[dict exists $d slack $c $k $e]} { error "slack given twice: $line" }
            dict set d slack $c $k $e $v
        } elseif {[regexp {^registers (rise|fall) (\d+)$} $line -> e n]} {
            dict set d registers $e $n
        } elseif {[regexp {^unconstrained (\d+)$} $line -> n]} {
            dict set d unconstrained $n
        } elseif {[regexp {^unannotated (\d+)$} $line -> n]} {
            dict set d unannotated $n
        } elseif {$line eq "sta done"} {
            set done 1
        } elseif {[regexp {^(slack|registers|unconstrained|unannotated)\M} $line]} {
            error "unread line of the timing session: $line"
        }
    }
    if {!$done} { error "the timing session did not finish ('sta done' missing)" }
    foreach e {rise fall} {
        if {![dict exists $d registers $e]} { error "no count of $e-edge registers" }
        if {[dict get $d registers $e] == 0} { error "no register on the clock's $e edge" }
    }
    if {![dict exists $d unannotated]} { error "no count of drivers without parasitics" }
    if {[dict get $d unannotated] != 0} {
        error "[dict get $d unannotated] drivers without the extraction's parasitics"
    }
    if {![dict exists $d unconstrained]} { error "no count of unconstrained endpoints" }
    if {[dict get $d unconstrained] != 0} {
        error "[dict get $d unconstrained] endpoint-corner pairs without a timing check"
    }
    foreach c {setup hold} {
        set all {}
        foreach k {slow fast} {
            set w {}
            foreach e {rise fall out} {
                if {![dict exists $d slack $c $k $e]} { error "no $c slack at the $k corner for edge '$e'" }
                set v [dict get $d slack $c $k $e]
                if {$w eq {} || $v < $w} { set w $v }
            }
            dict set d ${c}_$k $w
            lappend all $w
        }
        dict set d $c [tcl::mathfunc::min {*}$all]
    }
    return $d
}

# The flow's finish metrics (6_report.json): die area and standard-cell count (every instance but
# the fillers; the kit has no tap cells). Returns {area cells} or raises an error.
proc flow::read_metrics {json} {
    if {![regexp {^\s*\{.*\}\s*$} $json]} { error "the finish metrics are not a whole JSON object" }
    if {![regexp {"finish__design__die__area"\s*:\s*([-0-9.eE+]+)} $json -> area]} {
        error "the finish metrics have no die area"
    }
    if {![regexp {"finish__design__instance__count__stdcell"\s*:\s*(\d+)} $json -> cells]} {
        error "the finish metrics have no standard-cell count"
    }
    if {![string is double -strict $area] || $area <= 0} { error "unread die area: $area" }
    return [list $area $cells]
}

# ---- running ----------------------------------------------------------------------------------

proc flow::slurp {path} {
    if {![file isfile $path]} { error "missing: $path" }
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

proc flow::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc flow::run {} {
    variable root
    global env
    if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME must name ORFS's flow folder"
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq {}} { error "$tool is not on the PATH" }
    }
    set dir $root/build/flow
    set work $dir/work
    # a fresh run: the folder is the flow's own
    file delete -force $dir
    file mkdir $dir
    spit $dir/tolvern_seq.sdc [sdc_text]
    spit $dir/config.mk [config_text $dir]
    spit $dir/tracks.tcl [tracks_text]
    spit $dir/fastroute.tcl [fastroute_text]
    spit $dir/post_cts.tcl [post_cts_text]

    set t0 [clock milliseconds]
    set cmd [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$dir/config.mk WORK_HOME=$work \
                 NUM_CORES=3 finish]
    if {[catch {exec {*}$cmd >& $dir/make.log} msg]} {
        error "the ORFS flow stopped (build/flow/make.log): [lindex [split $msg \n] end]"
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]

    set res $work/results/ihp-sg13g2/tolvern_seq/base
    set rep $work/reports/ihp-sg13g2/tolvern_seq/base
    set logs $work/logs/ihp-sg13g2/tolvern_seq/base
    spit $dir/sta.tcl [sta_text $res $dir/tolvern_seq.sdc]
    if {[catch {exec openroad -no_init -no_splash -threads 3 -exit $dir/sta.tcl \
                    >& $dir/sta.log} msg]} {
        error "the timing session failed (build/flow/sta.log): [lindex [split $msg \n] end]"
    }

    set route_log [slurp $logs/5_2_route.log]
    set drc [read_drc [slurp $rep/5_route_drc.rpt] $route_log]
    lassign [read_antenna $route_log [slurp $rep/drt_antennas.log]] ant_nets ant_pins
    set sta [read_sta [slurp $dir/sta.log]]
    lassign [read_metrics [slurp $logs/6_report.json]] area cells

    puts "flow: ORFS on ihp-sg13g2, $wall s wall; results in build/flow/work"
    puts "drc: $drc markers after detailed routing; antenna: $ant_nets nets ($ant_pins pins)\
          after detailed routing; violations counts markers and antenna nets"
    puts "timing: routed design (6_final.odb, 6_final.spef), both corners slow and fast, rising- and\
          falling-edge registers ([dict get $sta registers rise] and [dict get $sta registers fall])\
          and outputs, derate 0.95 early and 1.05 late"
    foreach k {slow fast} {
        set s [dict get $sta slack setup $k]
        set h [dict get $sta slack hold $k]
        puts "timing: $k corner setup [dict get $sta setup_$k] ns (rise [dict get $s rise],\
              fall [dict get $s fall], out [dict get $s out]); hold [dict get $sta hold_$k] ns\
              (rise [dict get $h rise], fall [dict get $h fall], out [dict get $h out])"
    }
    puts "area: die area; cells: standard cells without the fillers"
    puts "violations = [expr {$drc + $ant_nets}]"
    puts "setup_slack_ns = [dict get $sta setup]"
    puts "hold_slack_ns = [dict get $sta hold]"
    puts "area_um2 = $area"
    puts "cells = $cells"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::run} msg]} {
        puts "flow: FAILED: $msg"
        exit 1
    }
    exit 0
}
