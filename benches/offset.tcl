# Tolvern -- offset: the converter's offset in LSB, one ngspice run of three conversions a sample
# Command bench of the sign-off (tclsh benches/offset.tcl, no arguments), run once for each
# corner and mismatch sample; it needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
# SIGNOFF_VDD, and build/rtl/tolvern_seq.vvp (make views).
#
# The run (benches/offset_sample.sp, through the sample's header and so its seed) converts
# 0 V and reads its code, b9 and the final residue r8; the converter's reading of 0 V,
#     e = code - 256 + b9 - r8 / Vref   (LSB; benches/residue.tcl),
# is the offset: positive when the converter reads high, its 255/256 transition lies at -e.
# The same run then converts -e + 0.1 and -e - 0.1 LSB, which must give 256 and 255.
# Figures: offset_lsb (e), offset_abs_lsb (|e|, row offset). Lines "offset: ..." say what
# was read. Any failure prints "offset: FAILED: reason" on stderr and exits 1, no figure.
# The run's deck, log and CPU time stay in $SIGNOFF_DIR/sample.

source [file join [file dirname [file normalize [info script]]] residue.tcl]

namespace eval offset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tmpl [file join $root benches offset_sample.sp]
    # Vref = VREFP - VREFN as the deck applies them (0.9 V and 0.3 V)
    variable vref_v 0.6
    # 1 LSB = 1.2 V / 512
    variable lsb_v [expr {1.2 / 512}]
    # the confirming inputs' distance from the estimated transition: well over the
    # level-zero error (10 mV on OUT, 0.017 LSB) and the input's settling, well under 1 LSB
    variable step_lsb 0.1
    # b9 against the sign of r8: the level zero lies within 0 +- 10 mV (Tolvern
    # architecture, section Blocks, comparator)
    variable sign_margin_v 0.010
    # the deck's arithmetic against the bench's (printed with 10 digits)
    variable deck_tol_lsb 1e-6
    # each input pin against the input the deck meant, at its sampling edge
    variable pin_tol_lsb 0.01
}

# The values a sample's log must print, each once.
proc offset::log_keys {} {
    set keys {tconv0 tstop te2 tpause e_deck vin2_lsb vin3_lsb tend}
    foreach k {1 2 3} {
        foreach p {code8 code7 code6 code5 code4 code3 code2 code1 code0 valid qhi outp outn pin_v} {
            lappend keys c${k}_$p
        }
    }
    lappend keys valid_rises valid_falls valid_rise1 valid_rise2 valid_rise3 \
        valid_fall1 valid_fall2 valid_fall3 done
    return $keys
}

# The values of a sample's ngspice log (its text) as a dict NAME -> number (off_NAME lines).
# Error when ngspice stopped or reported an error, a value is missing, printed twice, no
# finite number, or unknown.
proc offset::read_log {text} {
    if {[string trim $text] eq {}} {
        error "empty ngspice log"
    }
    if {[regexp -nocase {timestep too small} $text]} {
        error "ngspice stopped: timestep too small"
    }
    # the one planned pause prints "tran simulation interrupted"; an abort, a second
    # interruption or an error line is a failed run
    # ("tran simulation(s) aborted" for a first run, "simulation aborted" for a resumed one)
    if {[regexp -nocase {simulation(\(s\))? aborted} $text]} {
        error "ngspice aborted the transient"
    }
    set n [regexp -all -nocase {simulation interrupted} $text]
    if {$n != 1} {
        error "the transient was interrupted $n times, not once (the planned pause)"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y} $line]} {
            error "ngspice error: [string trim $line]"
        }
    }
    set keys [offset::log_keys]
    set val [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*off_(\w+)\s*=\s*(.*?)\s*$} $line -> k v]} {
            if {$k ni $keys} {
                error "unknown value off_$k in the log"
            }
            if {[dict exists $val $k]} {
                error "off_$k printed twice in the log"
            }
            dict set val $k [residue::check_number off_$k $v]
        }
    }
    foreach k $keys {
        if {![dict exists $val $k]} {
            error "off_$k missing from the log (the run stopped or the log is garbled)"
        }
    }
    return $val
}

# A logic level read from a pin: 1 or 0 within 10% of a rail, else an error.
proc offset::level {name v vdd} {
    if {$v == -1} {
        error "no reading of $name (its measure failed, preset -1 kept)"
    }
    if {$v > 0.9 * $vdd && $v < 1.1 * $vdd} {
        return 1
    }
    if {$v > -0.1 * $vdd && $v < 0.1 * $vdd} {
        return 0
    }
    error "$name at [format %.3g $v] V, not within 10% of a rail"
}

# The sample from its log values (offset::read_log) and the supply: checks the run and
# returns a dict: e (LSB), the conversions' inputs vin1..3 (LSB), codes code1..3, b9_1..3,
# r8_1..3 (V), readings reading1..3 (LSB), and shift2, shift3 (each confirming conversion's
# own reading minus its input: the same offset seen at -e +- 0.1 LSB). Error when the run
# went wrong or the confirmation contradicts the estimate.
proc offset::evaluate {val vdd} {
    variable vref_v
    variable lsb_v
    variable step_lsb
    variable sign_margin_v
    variable deck_tol_lsb
    variable pin_tol_lsb
    dict with val {}
    if {$done != 1} {
        error "off_done is [offset::count $done], not 1"
    }
    # the times: the pause after conversion 1's reading and before the input step, and a
    # transient that reached its end
    set tread1 [expr {$tconv0 + 4.1e-6}]
    if {!($tpause >= $tread1 && $tpause < $te2)} {
        error "the run paused at [offset::us $tpause], not between conversion 1's reading at\
            [offset::us $tread1] and the input step at [offset::us $te2]"
    }
    if {$tend < $tstop * (1.0 - 1e-6)} {
        error "the transient stopped at [offset::us $tend], before its end at [offset::us $tstop]"
    }
    # VALID: one pulse a conversion, rising with the code (tconv0 + 4 k us) before the
    # reading, falling after it within the next cycle 0
    if {$valid_rises != 3 || $valid_falls != 3} {
        error "VALID rose [offset::count $valid_rises] and fell [offset::count $valid_falls]\
            times in the run, not 3 each"
    }
    foreach k {1 2 3} {
        set r [set valid_rise$k]
        set f [set valid_fall$k]
        if {$r < 0 || $f < 0} {
            error "VALID's edge times were not measured (preset -1 kept)"
        }
        set tv [expr {$tconv0 + 4e-6 * $k}]
        set tr [expr {$tv + 0.1e-6}]
        if {!($r >= $tv && $r < $tr)} {
            error "VALID rose at [offset::us $r], not between [offset::us $tv] and [offset::us $tr]"
        }
        if {!($f > $tr && $f <= $tv + 0.45e-6)} {
            error "VALID fell at [offset::us $f], not between [offset::us $tr] and\
                [offset::us [expr {$tv + 0.45e-6}]]"
        }
    }
    # each conversion's code, b9 and r8 from its pins, the bench's own reading
    set out [dict create]
    foreach k {1 2 3} {
        set code 0
        foreach p {code8 code7 code6 code5 code4 code3 code2 code1 code0} {
            set code [expr {2 * $code + [offset::level "conversion $k [string toupper $p]"\
                [set c${k}_$p] $vdd]}]
        }
        if {![offset::level "conversion $k VALID" [set c${k}_valid] $vdd]} {
            error "VALID low at conversion $k's reading"
        }
        # Signs, from the circuit: mdac_core amplifies OUTP - OUTN = 2 x - d1 Vref = -r1 in
        # 1B; set B samples OUT crossed in 2A (the reversal) and amplifies in even cycles,
        # so OUTP - OUTN at the end of 8B is +r8. b9 is QHI, the upper comparator (RESP =
        # OUTP, RESN = OUTN), latched in 9A at level zero: 1 when OUTP - OUTN > 0.
        set b9 [offset::level "conversion $k QHI (b9)" [set c${k}_qhi] $vdd]
        set r8 [expr {[set c${k}_outp] - [set c${k}_outn]}]
        residue::check_sign $b9 $r8 $sign_margin_v
        dict set out code$k $code
        dict set out b9_$k $b9
        dict set out r8_$k $r8
        dict set out reading$k [residue::reading $code $b9 $r8 $vref_v]
    }
    set e [dict get $out reading1]
    dict set out e $e
    # the deck set conversions 2 and 3 from its own e: it must agree with the bench's, and
    # the pins must carry 0, -e + step, -e - step at the sampling edges
    if {abs($e_deck - $e) > $deck_tol_lsb} {
        error [format "the deck's estimate %+.6f LSB differs from the bench's %+.6f LSB" \
            $e_deck $e]
    }
    set want [list 0.0 [expr {-$e + $step_lsb}] [expr {-$e - $step_lsb}]]
    foreach k {2 3} v [list $vin2_lsb $vin3_lsb] {
        if {abs($v - [lindex $want [expr {$k - 1}]]) > $deck_tol_lsb} {
            error [format "the deck set conversion %d to %+.6f LSB, not %+.6f LSB" $k $v \
                [lindex $want [expr {$k - 1}]]]
        }
    }
    foreach k {1 2 3} {
        set pin [expr {[set c${k}_pin_v] / $lsb_v}]
        set w [lindex $want [expr {$k - 1}]]
        if {abs($pin - $w) > $pin_tol_lsb} {
            error [format "conversion %d's input pins carried %+.4f LSB at its sampling edge,\
                not %+.4f LSB" $k $pin $w]
        }
        dict set out vin$k $w
    }
    dict set out shift2 [expr {[dict get $out reading2] - [lindex $want 1]}]
    dict set out shift3 [expr {[dict get $out reading3] - [lindex $want 2]}]
    residue::confirm $e $step_lsb [dict get $out code2] [dict get $out code3]
    return $out
}

proc offset::count {x} { expr {$x == int($x) ? int($x) : $x} }
proc offset::us {t} { format "%.4g us" [expr {$t * 1e6}] }

# The start-up lines of the run's ngspice (.spiceinit in its folder): one thread, the kit's
# compiled models (found beside the model files that the header calls), and the start-up
# lines of the configuration's [spice] section, as the sign-off's own decks get them.
proc offset::spiceinit {header_text config_text} {
    if {![regexp -line {^\s*\.lib\s+(\S+)/models/\S+} $header_text -> ngdir]} {
        error "no .lib of the kit's ngspice models in the header"
    }
    set osdi [lsort [glob -nocomplain -directory [file join $ngdir osdi] *.osdi]]
    if {[llength $osdi] == 0} {
        error "no compiled models (*.osdi) in [file join $ngdir osdi]"
    }
    # numdgt 10: the values the bench recomputes from are printed to 10 digits
    set s "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach f $osdi {append s "osdi $f\n"}
    foreach line [offset::config_init $config_text] {append s "$line\n"}
    return $s
}

# The init = [...] list of the configuration's [spice] section (empty if none).
proc offset::config_init {config_text} {
    set inspice 0
    set body {}
    foreach line [split $config_text \n] {
        if {[regexp {^\s*\[+\s*([^\]]+?)\s*\]+} $line -> sect]} {
            set inspice [expr {$sect eq "spice"}]
            continue
        }
        if {$inspice && [regexp {^\s*init\s*=\s*\[(.*)\]\s*(#.*)?$} $line -> body]} {
            break
        }
    }
    set out {}
    foreach {- s} [regexp -all -inline {"([^"]*)"} $body] {lappend out $s}
    return $out
}

proc offset::read_file {f} {
    if {![file readable $f]} {
        error "cannot read $f"
    }
    set fh [open $f]
    set t [read $fh]
    close $fh
    return $t
}

proc offset::write_file {f text} {
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
}

# The sample's deck: the template with its words replaced.
proc offset::deck {tmpl_text header netlist adc seq} {
    set d [string map [list @HEADER@ $header @NETLIST@ $netlist @ADC@ $adc @SEQ@ $seq] \
        $tmpl_text]
    if {[regexp {@[A-Z_]+@} $d w]} {
        error "the deck template has a word that the bench does not replace: $w"
    }
    return $d
}

# The environment of a sign-off run, checked before anything is written. Returns a dict.
proc offset::environment {} {
    variable root
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($v)] || $::env($v) eq {}} {
            error "$v is not set (the bench runs under signoff, as a command bench)"
        }
    }
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($v)]} {
            error "$v: cannot read $::env($v)"
        }
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR: no folder $::env(SIGNOFF_DIR)"
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is not a supply voltage: \"$vdd\""
    }
    set vvp [file join $root build rtl tolvern_seq.vvp]
    if {![file readable $vvp]} {
        error "no sequencer $vvp (make views builds it)"
    }
    if {![file executable /usr/bin/time]} {
        error "no /usr/bin/time to take the run's CPU time"
    }
    return [dict create header [file normalize $::env(SIGNOFF_HEADER)] \
        netlist [file normalize $::env(SIGNOFF_NETLIST)] \
        dir [file normalize $::env(SIGNOFF_DIR)] vdd $vdd]
}

# The run: its folder $SIGNOFF_DIR/sample with the deck, .spiceinit and the sequencer's view
# (a copy with the project's path in place of $ROOT); ngspice in it. Returns the log's text
# and the CPU seconds (user + system) of the run.
proc offset::run {envd} {
    variable root
    variable tmpl
    set dir [file join [dict get $envd dir] sample]
    set init [offset::spiceinit [offset::read_file [dict get $envd header]] \
        [offset::read_file [file join $root signoff adc.toml]]]
    set seq [string map [list {$ROOT} $root] \
        [offset::read_file [file join $root spice tolvern_seq_cosim.spice]]]
    set deck [offset::deck [offset::read_file $tmpl] [dict get $envd header] \
        [dict get $envd netlist] [file join $root spice tolvern_adc.spice] \
        [file join $dir tolvern_seq_cosim.spice]]
    file delete -force $dir
    file mkdir $dir
    offset::write_file [file join $dir .spiceinit] $init
    offset::write_file [file join $dir tolvern_seq_cosim.spice] $seq
    offset::write_file [file join $dir offset_sample.sp] $deck
    set here [pwd]
    cd $dir
    set status [catch {exec /usr/bin/time -o cpu.txt -f "%U %S" \
        ngspice -b offset_sample.sp >& ngspice.log} msg]
    cd $here
    set log [file join $dir ngspice.log]
    set text [expr {[file exists $log] ? [offset::read_file $log] : {}}]
    set cpu -1
    if {[file readable [file join $dir cpu.txt]]} {
        set t [offset::read_file [file join $dir cpu.txt]]
        if {[regexp {(?n)^([0-9.]+) ([0-9.]+)\s*$} $t -> u s]} {
            set cpu [expr {$u + $s}]
        }
    }
    return [list $text $cpu $status [lindex [split $msg \n] 0] $log]
}

proc offset::main {argv} {
    if {[llength $argv] != 0} {
        error "takes no arguments (its settings come from signoff: SIGNOFF_HEADER,\
            SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD)"
    }
    set envd [offset::environment]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : {}}]
    puts "offset: one run of three conversions, seed\
        [expr {$seed eq {} ? {none (no mismatch)} : $seed}]"
    flush stdout
    lassign [offset::run $envd] text cpu status msg log
    puts [format "offset: ngspice took %s CPU-s" [expr {$cpu < 0 ? "unknown" : \
        [format %.0f $cpu]}]]
    if {[catch {offset::evaluate [offset::read_log $text] [dict get $envd vdd]} r]} {
        error "$r (see $log)"
    }
    if {$status} {
        error "ngspice exited with an error: $msg (see $log)"
    }
    foreach k {1 2 3} {
        puts [format "offset: conversion %d at %+.4f LSB: code %d, b9 %d, r8 %+.5f V,\
            reading %+.4f LSB" $k [dict get $r vin$k] [dict get $r code$k] [dict get $r b9_$k] \
            [dict get $r r8_$k] [dict get $r reading$k]]
    }
    puts [format "offset: transition 255/256 at %+.4f LSB, confirmed by codes 256 and 255;\
        offset seen from the confirming conversions %+.4f and %+.4f LSB" \
        [expr {-[dict get $r e]}] [dict get $r shift2] [dict get $r shift3]]
    puts [format "offset_lsb = %.5f" [dict get $r e]]
    puts [format "offset_abs_lsb = %.5f" [expr {abs([dict get $r e])}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offset::main $argv} msg]} {
        puts stderr "offset: FAILED: $msg"
        exit 1
    }
    exit 0
}
