# Tolvern -- edges_meas: each transition's shift in the dc_edges bench, from the residue readout
# Post script of dc_edges (signoff runs it after the deck: tclsh benches/edges_meas.tcl),
# reading $SIGNOFF_DIR/run.log, or the log named as its one argument. Product code, tested
# by tests/edges_meas.test.
#
# The deck prints, for each conversion, "residue N: vin_lsb = X code = C b9 = B r8_v = R".
# Inputs beyond +-256 LSB are over-range (their codes are judged by the deck's max_err_lsb)
# and give no shift. Every other input lies near a transition T (LSB from 0 V, the nearest
# integer: between codes T + 255 and T + 256), and each transition must have one input
# below it and one above. The converter's reading of each input (benches/residue.tcl) gives
# the transition's shift there, vin - reading; printed for each transition between codes
# c - 1 and c:
#     shift_<c-1>_<c>_lo_lsb, shift_<c-1>_<c>_hi_lsb   from the input below and above
#     shift_<c-1>_<c>_lsb                              their mean
# and max_shift_lsb, the worst |mean| over the transitions, with transitions, their count.
# Any line that begins "residue" but does not parse, a missing log, no residue line, a
# transition with other than one input on each side, a residue beyond +-Vref at a
# transition input or a b9 that contradicts its residue's sign fails: a message on stderr,
# exit 1, no figure.

source [file join [file dirname [file normalize [info script]]] residue.tcl]

namespace eval edges {
    # Vref = VREFP - VREFN, 0.9 V - 0.3 V as the converter decks apply them
    variable vref_v 0.6
    # b9 against r8's sign: the upper comparator's level zero lies within 0 +- 10 mV
    # (Tolvern architecture, section Blocks, comparator)
    variable sign_margin_v 0.010
    # |vin| beyond this is over-range: no transition
    variable full_scale_lsb 256.0
}

# The residue lines of a log (a list of lines) as parsed dicts, in the order printed.
proc edges::residues {lines} {
    set out {}
    foreach line $lines {
        if {[regexp {^\s*residue\y} $line]} {
            lappend out [residue::parse_line $line]
        }
    }
    if {[llength $out] == 0} {
        error "no residue line in the log"
    }
    return $out
}

# The shifts from a list of parsed residue dicts: a dict of figure name -> value, in the
# order of the transitions from lowest to highest.
proc edges::shifts {residues} {
    variable vref_v
    variable sign_margin_v
    variable full_scale_lsb
    set sides [dict create]
    foreach d $residues {
        set vin [dict get $d vin_lsb]
        if {abs($vin) > $full_scale_lsb} {
            continue
        }
        residue::check_sign [dict get $d b9] [dict get $d r8_v] $sign_margin_v
        set t [expr {int(round($vin))}]
        if {$vin == $t} {
            error "input [dict get $d n] lies on the transition at $t LSB, on neither side"
        }
        set side [expr {$vin < $t ? "lo" : "hi"}]
        if {[dict exists $sides $t $side]} {
            error "transition at $t LSB has two inputs on its $side side"
        }
        dict set sides $t $side [residue::shift $d $vref_v]
    }
    if {[dict size $sides] == 0} {
        error "no input near a transition (all over-range)"
    }
    set fig [dict create]
    set worst 0.0
    foreach t [lsort -integer [dict keys $sides]] {
        foreach side {lo hi} {
            if {![dict exists $sides $t $side]} {
                error "transition at $t LSB has no input on its $side side"
            }
        }
        set c [expr {$t + 256}]
        set name "shift_[expr {$c - 1}]_$c"
        set lo [dict get $sides $t lo]
        set hi [dict get $sides $t hi]
        set mean [expr {($lo + $hi) / 2.0}]
        dict set fig ${name}_lo_lsb $lo
        dict set fig ${name}_hi_lsb $hi
        dict set fig ${name}_lsb $mean
        if {abs($mean) > $worst} {
            set worst [expr {abs($mean)}]
        }
    }
    dict set fig transitions [dict size $sides]
    dict set fig max_shift_lsb $worst
    return $fig
}

# The figures of one log file.
proc edges::measure {path} {
    if {![file readable $path]} {
        error "no readable log at \"$path\""
    }
    set f [open $path]
    set text [read $f]
    close $f
    edges::shifts [edges::residues [split $text \n]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set log [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: tclsh benches/edges_meas.tcl \[RUN_LOG\] (default \$SIGNOFF_DIR/run.log)"
        exit 1
    }
    if {[catch {edges::measure $log} fig]} {
        puts stderr "edges_meas: FAILED: $fig"
        exit 1
    }
    dict for {k v} $fig {
        if {$k eq "transitions"} {
            puts "$k = $v"
        } else {
            puts [format "%s = %.4f" $k $v]
        }
    }
}
