# Tolvern -- tests of the model's block runs' log reading and parameter file (model/blocks.tcl)
# Known logs (tests/cases/model_*.log): the gain case's readings were made from gain_a 2.002,
# gain_b 1.998, set A's offset 0.3 mV (0.5 mV in cycle 1), set B's 0.4 mV, Vref 0.6 V, in the
# model's form OUT = g vin - (g - 1) d Vref + off. No test runs ngspice.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model blocks.tcl]

proc near {x t tol} { expr {abs($x - $t) <= $tol} }
proc case_log {name} {
    offset::read_file [file join $::root tests cases model_$name.log]
}
proc edit {text args} {
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "test set-up: \"$old\" is not in the case"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    model_blocks_test_[pid]]
file mkdir $scratch
proc params_file {name text} {
    set f [file join $::scratch $name]
    offset::write_file $f $text
    return $f
}
set good_params [dict create gain_a 2.0002 gain_b 1.9999 dac_a 1.0001 dac_b 0.99995 offset_a_v -2.5e-05 \
    offset_b_v -2.2e-05 cycle1_offset_v -0.0005 level_hi_v 0.151 level_lo_v -0.149 \
    level_zero_v 0.002 vref_v 0.6 noise_v 0.00023]

# ---- gain
test gain-known {the gain case gives its parameters, in V} -body {
    set g [blocks::gain_params [case_log gain_known]]
    list [near [dict get $g gain_a] 2.002 1e-7] [near [dict get $g gain_b] 1.998 1e-7] \
        [near [dict get $g dac_a] 1.002 1e-7] [near [dict get $g dac_b] 0.998 1e-7] \
        [near [dict get $g offset_a_v] 3e-4 1e-7] [near [dict get $g cycle1_offset_v] 2e-4 1e-7] \
        [near [dict get $g offset_b_v] 4e-4 1e-7] [near [dict get $g offset_b_steady_v] 4e-4 1e-7] \
        [near [dict get $g deck_offset_b2_hold_v] 0.397e-3 1e-12] \
        [near [dict get $g deck_cycle1_offset_v] 0.154e-3 1e-12]
} -result {1 1 1 1 1 1 1 1 1 1}
# the known case's readings rewritten with a DAC step of g/2 (an OTA's finite gain, not a
# ratio error): hold = g vin - k (2 vin - ideal) + off, set A g 2.0004, k 1.0002, off 0.1 mV
# (0.3 mV in cycle 1), set B g 1.9996, k 0.9998, off -0.2 mV. A fit that took k = g - 1
# would read gain_a about 2.00013 (at most 1e-7 is allowed here).
proc half_dac_log {} {
    set out {}
    foreach line [split [case_log gain_known] \n] {
        if {[regexp {^amp (\d+) (\d+) : vin (\S+) d (\S+) ideal (\S+) end \S+ hold \S+$} $line \
                -> k i vin d ideal]} {
            if {$i % 2} {
                lassign {2.0004 1.0002 1e-4} g kd off
                if {$i == 1} {set off 3e-4}
            } else {
                lassign {1.9996 0.9998 -2e-4} g kd off
            }
            set h [expr {$g * $vin - $kd * (2 * $vin - $ideal) + $off}]
            set line [format "amp %d %d : vin %s d %s ideal %s end %.10g hold %.10g" \
                $k $i $vin $d $ideal $h $h]
        }
        lappend out $line
    }
    join $out \n
}
test gain-dac-step {a DAC step of g/2 is fitted apart from the gain} -body {
    set g [blocks::gain_params [half_dac_log]]
    list [near [dict get $g gain_a] 2.0004 1e-7] [near [dict get $g dac_a] 1.0002 1e-7] \
        [near [dict get $g gain_b] 1.9996 1e-7] [near [dict get $g dac_b] 0.9998 1e-7] \
        [near [dict get $g offset_a_v] 1e-4 1e-8] [near [dict get $g cycle1_offset_v] 2e-4 1e-8] \
        [near [dict get $g offset_b_v] -2e-4 1e-8]
} -result {1 1 1 1 1 1 1}
test gain-not-mv {an offset in mV is not taken for volts} -body {
    set g [blocks::gain_params [case_log gain_known]]
    expr {[dict get $g offset_a_v] < 1e-3 && [dict get $g offset_b_v] < 1e-3}
} -result 1
test gain-end-not-hold {the hold reading is taken, not the end of amplify} -body {
    # the case's end readings are 1 uV above the holds
    set g [blocks::gain_params [case_log gain_known]]
    near [dict get $g offset_b_v] 4e-4 1e-7
} -result 1
test gain-truncated {a log that stops before its figures fails} -body {
    blocks::gain_params [case_log gain_truncated]
} -returnCodes error -match glob -result {*missing from the log*}
test gain-unread {unread readings fail} -body {
    blocks::gain_params [edit [case_log gain_known] "unread_values = 0" "unread_values = 2"]
} -returnCodes error -match glob -result {*2 readings unread*}
test gain-garbled-line {a garbled reading line fails} -body {
    blocks::gain_params [edit [case_log gain_known] "amp 3 5 : vin 0.467353665 d 1" \
        "amp 3 5 : vin 0.4673.53665 d 1"]
} -returnCodes error -match glob -result {*not a number*}
test gain-cut-line {a reading line cut short fails} -body {
    blocks::gain_params [edit [case_log gain_known] " hold 0.14127001" ""]
} -returnCodes error -match glob -result {garbled reading line*}
test gain-no-full {no full conversion: no cycles 3, 5, 7} -body {
    set t [case_log gain_known]
    foreach i {3 4 5 6 7} {
        regsub -line "^amp 3 $i .*$" $t {} t
    }
    blocks::gain_params $t
} -returnCodes error -match glob -result {*cycles 3, 5, 7 were not read*}
test gain-twice {a reading printed twice fails} -body {
    set t [case_log gain_known]
    regexp -line {^amp 2 1 .*$} $t line
    blocks::gain_params "$t\n$line\n"
} -returnCodes error -match glob -result {*printed twice*}
test gain-digit {a digit that is not -1, 0 or +1 fails} -body {
    blocks::gain_params [edit [case_log gain_known] "amp 2 1 : vin 0.113 d 0" \
        "amp 2 1 : vin 0.113 d 0.5"]
} -returnCodes error -match glob -result {*digit 0.5*}
test gain-error-line {an ngspice error line fails} -body {
    blocks::gain_params [edit [case_log gain_known] "iota_ua = 10.2048" \
        "Error: .nodeset syntax error."]
} -returnCodes error -match glob -result {ngspice error*}

# ---- levels
test levels-known {the levels case gives its levels in V, signs kept} -body {
    set l [blocks::level_params [case_log levels_known]]
    list [near [dict get $l level_hi_v] 0.15125 1e-12] [near [dict get $l level_lo_v] -0.14875 1e-12] \
        [near [dict get $l level_zero_v] 0.00225 1e-12]
} -result {1 1 1}
test levels-timestep {a run stopped on 'timestep too small' fails} -body {
    blocks::level_params [case_log levels_timestep]
} -returnCodes error -match glob -result {*timestep too small*}
test levels-missing {a missing level fails} -body {
    blocks::level_params [edit [case_log levels_known] "level_zero_mv = 2.25\n" ""]
} -returnCodes error -match glob -result {level_zero_mv missing*}
test levels-garbled {a garbled level fails} -body {
    blocks::level_params [edit [case_log levels_known] "level_lo_mv = -148.75" "level_lo_mv = -14x8.75"]
} -returnCodes error -match glob -result {*not a number*}
test levels-errors {a search error fails} -body {
    blocks::level_params [edit [case_log levels_known] "search_errors = 0" "search_errors = 1"]
} -returnCodes error -match glob -result {*1 search errors*}
test levels-window {a level at its window's edge fails} -body {
    blocks::level_params [edit [case_log levels_known] "level_hi_mv = 151.25" "level_hi_mv = 277.75"]
} -returnCodes error -match glob -result {*window missed*}
test levels-window-lo {the lower level at its window's edge fails} -body {
    blocks::level_params [edit [case_log levels_known] "level_lo_mv = -148.75" "level_lo_mv = -22.25"]
} -returnCodes error -match glob -result {*window missed*}
test levels-wide {a level of 225 mV, inside the window, is read} -body {
    dict get [blocks::level_params [edit [case_log levels_known] "level_hi_mv = 151.25" \
        "level_hi_mv = 225.25"]] level_hi_v
} -result 0.22525

# ---- noise
test noise-known {kT/C of 500 fF a side at 27 C, differential, with 400 uV / 2 of the OTA} -body {
    set n [blocks::noise_params [case_log noise_known] 27 2.0]
    set ktc [expr {sqrt(2 * 1.380649e-23 * 300.15 / 500e-15)}]
    list [near [dict get $n ktc_v] $ktc 1e-12] [near [dict get $n ota_v] 2e-4 1e-12] \
        [near [dict get $n noise_v] [expr {hypot($ktc, 2e-4)}] 1e-12] \
        [near [dict get $n noise_v] 2.378e-4 1e-6]
} -result {1 1 1 1}
test noise-garbled {a garbled noise figure fails} -body {
    blocks::noise_params [case_log noise_garbled] 27 2.0
} -returnCodes error -match glob -result {*not a number*}
test noise-empty {an empty log fails} -body {
    blocks::noise_params "" 27 2.0
} -returnCodes error -result {empty ngspice log}
test noise-cap {a capacitance far from 500 fF fails} -body {
    blocks::noise_params [edit [case_log noise_known] "cap_a_side_ff = 500" "cap_a_side_ff = 0.5"] 27 2.0
} -returnCodes error -match glob -result {*not about 500*}

# ---- parameter file
test params-roundtrip {written parameters read back equal} -body {
    set f [file join $scratch p1.txt]
    blocks::write_params $f $good_params "corner tt, runs in /x"
    set p [blocks::read_params $f]
    set ok 1
    dict for {k v} $good_params {
        if {![near [dict get $p $k] $v [expr {1e-8 * abs($v)}]]} {set ok 0}
    }
    list $ok [llength [dict keys $p]] [string match "# Tolvern -- model_params:*" \
        [lindex [split [offset::read_file $f] \n] 0]]
} -result {1 12 1}
test params-write-missing {writing without a parameter fails} -body {
    blocks::write_params [file join $scratch p2.txt] [dict remove $good_params noise_v] x
} -returnCodes error -result {parameter noise_v missing}
test params-missing {a file without a parameter fails} -body {
    set f [file join $scratch p3.txt]
    blocks::write_params $f $good_params x
    set t [offset::read_file $f]
    regsub -line {^gain_b = .*\n} $t {} t
    blocks::read_params [params_file p3b.txt $t]
} -returnCodes error -match glob -result {*parameter gain_b missing}
test params-unknown {an unknown parameter fails} -body {
    set f [file join $scratch p4.txt]
    blocks::write_params $f $good_params x
    blocks::read_params [params_file p4b.txt "[offset::read_file $f]offset_c_v = 1e-4\n"]
} -returnCodes error -match glob -result {*unknown parameter offset_c_v}
test params-garbled {a garbled value fails} -body {
    set f [file join $scratch p5.txt]
    blocks::write_params $f $good_params x
    set t [offset::read_file $f]
    regsub -line {^(vref_v = ).*$} $t {\1 0.6V} t
    blocks::read_params [params_file p5b.txt $t]
} -returnCodes error -match glob -result {*vref_v is not a number: "0.6V"}
test params-unparsed {a line that is not name = value fails} -body {
    set f [file join $scratch p6.txt]
    blocks::write_params $f $good_params x
    blocks::read_params [params_file p6b.txt "[offset::read_file $f]noise_v\n"]
} -returnCodes error -match glob -result {*unparsed line*}
test params-twice {a parameter given twice fails} -body {
    set f [file join $scratch p7.txt]
    blocks::write_params $f $good_params x
    blocks::read_params [params_file p7b.txt "[offset::read_file $f]gain_a = 2\n"]
} -returnCodes error -match glob -result {*gain_a given twice}
test params-no-file {a missing file fails} -body {
    blocks::read_params [file join $scratch none.txt]
} -returnCodes error -match glob -result {cannot read*}

# ---- run decks
test deck-flat {the OTA's nodes renamed for a flat core, includes made absolute} -body {
    set d [blocks::run_deck gain "* banner\n.include benches/x.ctl\n.nodeset v(xdut.xota.xp)=0.8\n" \
        /h.spice /n.spice tt 1]
    list [string match "*.include [file join $root benches x.ctl]\n*" $d] \
        [string match "*v(xdut.xota_xp)=0.8*" $d] [string match "*banner*" $d]
} -result {1 1 0}
test deck-hier {the OTA's nodes kept for a core with subcircuits} -body {
    set d [blocks::run_deck gain "* banner\n.nodeset v(xdut.xota.xp)=0.8\n" /h /n tt 0]
    string match "*v(xdut.xota.xp)=0.8*" $d
} -result 1
test flat-core {a netlist with the ota subcircuit is not flat} -body {
    list [blocks::flat_core ".subckt ota VDD VSS\n.ends\n"] [blocks::flat_core ".subckt mdac_core A\n.ends\n"]
} -result {0 1}

file delete -force $scratch
cleanupTests
