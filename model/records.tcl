# Tolvern -- records: the model's records beyond CI at one corner (linearity, spectrum, SNDR against amplitude)
# A command bench of the sign-off (model/records.toml, `make records`): tclsh model/records.tcl,
# no arguments, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER from
# signoff. It runs the block simulations of model/blocks.tcl at the corner for the model's
# parameters, writes them to $SIGNOFF_DIR/model_params.txt, then runs the real-number model
# (model/tolvern_model.sv with the sequencer's RTL, in Icarus) with them, noise on, seed 1:
#   ramp     64 samples a code from 4 LSB below the range to 4 LSB above it: code-density
#            DNL and end-point INL (model/measure.tcl), missing codes; and again with the
#            noise off (the static figures: the block parameters' own nonlinearity, apart
#            from the noisy ramp's spread of about 0.1 LSB in the worst DNL)
#   levels   the ramp again with each comparator level (level_hi_v, level_lo_v,
#            level_zero_v) moved +100 mV and -100 mV in turn: missing codes, worst DNL
#            (Tolvern specification: no missing code with each level moved 100 mV either way)
#   sine     a coherent sine of 4096 samples, 127 periods, -0.5 dBFS: SNDR, SFDR, spectrum
#   sweep    the same sine from -40 to 0 dBFS: SNDR and SFDR against amplitude
# Written to $SIGNOFF_DIR: records.txt (the run and every figure, read by
# model/records_collect.tcl), inl_dnl.csv, spectrum.csv, sndr_amplitude.csv, levels.csv.
# Printed: each figure as "name = number". All are model figures; noise_v is an estimate.
#
#   tclsh model/records.tcl --params FILE --corner NAME --out DIR
# runs the model part alone on a parameter file (blocks::write_params) into DIR.
# Tests: tests/records.test.

set _records_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $_records_root model blocks.tcl]
source [file join $_records_root model model.tcl]
source [file join $_records_root model measure.tcl]

namespace eval records {
    variable root $::_records_root
    # the records' settings (records::settings checks a dict of them)
    variable defaults [dict create per_code 64 beyond_lsb 4 n 4096 cycles 127 phase 0.3 \
        amp_dbfs -0.5 sweep_dbfs {-40 -35 -30 -25 -20 -15 -10 -5 -1 -0.5 0} \
        move_v 0.1 levels {level_hi_v level_lo_v level_zero_v} seed 1]
    # the sampling rate: 2.5 MHz clock, ten cycles a conversion (Tolvern architecture, Timing)
    variable fs_hz 250e3
    # a full-scale sine's mean square in codes: 256 LSB peak
    variable fs_power [expr {256.0 * 256.0 / 2}]
    # the figures of records.txt, in order: name, unit, what it is
    variable figures {
        sndr_db        dB    "SNDR, sine at amp_dbfs"
        sfdr_db        dB    "SFDR, sine at amp_dbfs"
        enob_bits      bit   "ENOB, (SNDR - 1.76) / 6.02"
        signal_dbfs    dBFS  "the sine's amplitude as converted"
        spur_bin       bin   "the largest spur's bin"
        sndr_peak_db   dB    "best SNDR over the amplitude sweep"
        inl_lsb        LSB   "worst end-point INL, absolute"
        inl_worst_lsb  LSB   "worst end-point INL, signed"
        inl_transition code  "its transition (lower edge of this code)"
        dnl_lsb        LSB   "worst DNL, absolute"
        dnl_worst_lsb  LSB   "worst DNL, signed"
        dnl_code       code  "its code"
        inl_static_lsb LSB   "worst end-point INL, absolute, noise off"
        dnl_static_lsb LSB   "worst DNL, absolute, noise off"
        missing_codes  codes "missing codes on the ramp, levels as measured"
        missing_codes_worst codes "most missing codes with one level moved 100 mV"
        dnl_moved_lsb  LSB   "worst DNL with one level moved 100 mV"
        noise_uv       uV    "input-referred noise (estimate), rms"
        block_cpu_s    s     "CPU of the three block runs"
        model_s        s     "wall time of the model runs and their measurements"
    }
}

# The settings: the defaults with OVERRIDES (a dict) over them, checked.
proc records::settings {{overrides {}}} {
    variable defaults
    set s $defaults
    dict for {k v} $overrides {
        if {![dict exists $defaults $k]} {error "unknown setting $k"}
        dict set s $k $v
    }
    model::check_count per_code [dict get $s per_code]
    model::check_count beyond_lsb [dict get $s beyond_lsb]
    model::check_count n [dict get $s n]
    model::check_count cycles [dict get $s cycles]
    model::check_number phase [dict get $s phase]
    model::check_number move_v [dict get $s move_v]
    foreach a [concat [dict get $s amp_dbfs] [dict get $s sweep_dbfs]] {
        if {[model::check_number amp_dbfs $a] > 0} {error "amplitude $a dBFS above full scale"}
    }
    foreach l [dict get $s levels] {
        if {$l ni {level_hi_v level_lo_v level_zero_v}} {error "no comparator level $l"}
    }
    if {![regexp {^(0|[1-9][0-9]{0,8})$} [dict get $s seed]]} {error "seed is not an integer"}
    return $s
}

# The one-sided spectrum of codes in dBFS a bin, bins 0 .. N/2: each bin's mean square
# against a full-scale sine's (256 LSB peak); an empty bin reads -300.
proc records::spectrum_dbfs {codes} {
    variable fs_power
    set p [measure::power_spectrum [measure::check_codes $codes]]
    lmap v $p {expr {$v > 0 ? 10 * log10($v / $fs_power) : -300.0}}
}

# The worst of a list of {name value} pairs: the pair with the largest value; the first
# such pair where two share it. Error on an empty list.
proc records::worst {pairs} {
    if {[llength $pairs] == 0} {error "no value to take the worst of"}
    set best {}
    foreach {k v} $pairs {
        if {$best eq {} || $v > [lindex $best 1]} {set best [list $k $v]}
    }
    return $best
}

# The moved parameter sets: for each level in the settings, + and - move_v. A list of
# {label params}, label like level_hi_v+0.1.
proc records::moved {params s} {
    set out {}
    foreach l [dict get $s levels] {
        foreach sg {+ -} {
            set p $params
            set m [dict get $s move_v]
            dict set p $l [expr {[dict get $p $l] + ($sg eq "+" ? $m : -$m)}]
            lappend out "$l$sg[dict get $s move_v]" $p
        }
    }
    return $out
}

# Runs the records on the compiled model VVP with PARAMS (the model's parameters without
# seed) and the settings S, runs in DIR. Returns a dict: figures (name -> number, the
# figures of records::figures less the run's times), dnl, inl, dnl_static, inl_static
# (noise off), spectrum (dBFS a bin),
# sweep ({amp_dbfs signal_dbfs sndr_db sfdr_db} rows), levels ({label missing codes dnl_max}
# rows).
proc records::run {vvp params s dir} {
    set p [dict merge $params [dict create seed [dict get $s seed]]]
    set ramp [model::ramp [dict get $s per_code] [dict get $s beyond_lsb]]
    set codes [model::run $vvp $p $ramp $dir]
    set d [measure::inl_dnl $codes]
    set f [dict create]
    dict set f inl_lsb [dict get $d inl_max]
    dict set f inl_worst_lsb [dict get $d inl_worst]
    dict set f inl_transition [dict get $d inl_transition]
    dict set f dnl_lsb [dict get $d dnl_max]
    dict set f dnl_worst_lsb [dict get $d dnl_worst]
    dict set f dnl_code [dict get $d dnl_code]
    dict set f missing_codes [dict get [measure::missing_codes $codes] count]
    # the same ramp, noise off
    set ds [measure::inl_dnl [model::run $vvp [dict replace $p noise_v 0.0] $ramp $dir]]
    dict set f inl_static_lsb [dict get $ds inl_max]
    dict set f dnl_static_lsb [dict get $ds dnl_max]
    # the levels moved
    set levels {}
    set miss {}
    set dnlm {}
    foreach {label pm} [records::moved $p $s] {
        set c [model::run $vvp $pm $ramp $dir]
        set m [measure::missing_codes $c]
        set dm [dict get [measure::inl_dnl $c] dnl_max]
        lappend levels [list $label [dict get $m count] [dict get $m codes] $dm]
        lappend miss $label [dict get $m count]
        lappend dnlm $label $dm
    }
    dict set f missing_codes_worst [lindex [records::worst $miss] 1]
    dict set f dnl_moved_lsb [lindex [records::worst $dnlm] 1]
    # the sine near full scale
    set n [dict get $s n]
    set k [dict get $s cycles]
    set ph [dict get $s phase]
    set c [model::run $vvp $p [model::sine $n $k [dict get $s amp_dbfs] $ph] $dir]
    set r [measure::sndr_db $c $k]
    dict set f sndr_db [dict get $r sndr_db]
    dict set f sfdr_db [dict get $r sfdr_db]
    dict set f enob_bits [expr {([dict get $r sndr_db] - 1.76) / 6.02}]
    dict set f signal_dbfs [dict get $r signal_dbfs]
    dict set f spur_bin [dict get $r spur_bin]
    set spectrum [records::spectrum_dbfs $c]
    # the amplitude sweep
    set sweep {}
    set peak {}
    foreach a [dict get $s sweep_dbfs] {
        set c [model::run $vvp $p [model::sine $n $k $a $ph] $dir]
        set r [measure::sndr_db $c $k]
        lappend sweep [list $a [dict get $r signal_dbfs] [dict get $r sndr_db] [dict get $r sfdr_db]]
        lappend peak $a [dict get $r sndr_db]
    }
    dict set f sndr_peak_db [lindex [records::worst $peak] 1]
    dict set f noise_uv [expr {1e6 * [dict get $p noise_v]}]
    dict create figures $f dnl [dict get $d dnl] inl [dict get $d inl] \
        dnl_static [dict get $ds dnl] inl_static [dict get $ds inl] spectrum $spectrum \
        sweep $sweep levels $levels
}

# The run's name: {date commit}, the date in UTC and `git describe --always --dirty` of the
# project. Error when git cannot name it (a record names its run).
proc records::run_name {} {
    variable root
    if {[catch {exec git -C $root describe --always --dirty 2>@1} commit]} {
        error "git cannot name the working tree: $commit"
    }
    list [clock format [clock seconds] -format %Y-%m-%d -gmt 1] [string trim $commit]
}

proc records::csv_head {what} {
    return "# Tolvern -- $what\n# generated by model/records.tcl from the real-number model; do not edit\n"
}

# Writes the records of R (records::run) at CORNER into DIR: records.txt with INFO (a dict
# of the run's words: corner, temp_c, date, commit, settings) and the figures, and the CSVs.
proc records::write {dir r info s} {
    variable figures
    variable fs_hz
    set t "# Tolvern -- records: the model's records at one corner, read by model/records_collect.tcl\n"
    append t "# generated by model/records.tcl; model figures, noise_v an estimate\n"
    foreach k {corner temp_c date commit} {
        set v [dict get $info $k]
        if {[regexp {[\s=]} $v] || $v eq {}} {error "the run's $k is not one word: \"$v\""}
        append t "$k = $v\n"
    }
    foreach k {per_code beyond_lsb n cycles amp_dbfs move_v seed} {
        append t "setting_$k = [dict get $s $k]\n"
    }
    append t "setting_fin_hz = [format %.6g [expr {$fs_hz * [dict get $s cycles] / [dict get $s n]}]]\n"
    foreach {k - -} $figures {
        set v [expr {[dict exists $r figures $k] ? [dict get $r figures $k] : [dict get $info $k]}]
        append t [format "%s = %.9g\n" $k $v]
    }
    foreach k $blocks::keys {
        append t [format "param_%s = %.9g\n" $k [dict get $info params $k]]
    }
    offset::write_file [file join $dir records.txt] $t

    set t [records::csv_head "inl_dnl: code-density DNL of each code and end-point INL at its lower edge (LSB), noise on and off"]
    append t "code,dnl_lsb,inl_lsb,dnl_static_lsb,inl_static_lsb\n"
    for {set c 1} {$c <= 511} {incr c} {
        append t $c
        foreach {dk ik} {dnl inl dnl_static inl_static} {
            set dv [expr {$c <= 510 ? [format %.6f [lindex [dict get $r $dk] $c-1]] : {}}]
            append t ",$dv,[format %.6f [lindex [dict get $r $ik] $c-1]]"
        }
        append t \n
    }
    offset::write_file [file join $dir inl_dnl.csv] $t

    set t [records::csv_head "spectrum: the -0.5 dBFS sine's one-sided spectrum, dBFS a bin (no window)"]
    append t "bin,freq_hz,dbfs\n"
    set k 0
    set n [dict get $s n]
    foreach v [dict get $r spectrum] {
        append t [format "%d,%.6g,%.4f\n" $k [expr {$fs_hz * $k / $n}] $v]
        incr k
    }
    offset::write_file [file join $dir spectrum.csv] $t

    set t [records::csv_head "sndr_amplitude: SNDR and SFDR of the sine against its amplitude"]
    append t "amp_dbfs,signal_dbfs,sndr_db,sfdr_db\n"
    foreach row [dict get $r sweep] {
        lassign $row a sig sndr sfdr
        append t [format "%s,%.4f,%.4f,%.4f\n" $a $sig $sndr $sfdr]
    }
    offset::write_file [file join $dir sndr_amplitude.csv] $t

    set t [records::csv_head "levels: the ramp with one comparator level moved, missing codes and worst DNL"]
    append t "moved,missing,missing_codes,dnl_lsb\n"
    foreach row [dict get $r levels] {
        lassign $row label cnt codes dm
        append t [format "%s,%d,%s,%.6f\n" $label $cnt [join $codes " "] $dm]
    }
    offset::write_file [file join $dir levels.csv] $t
}

# Prints the figures as "name = number" lines (signoff reads them as records.NAME).
proc records::print {r info} {
    variable figures
    puts "records: model figures (the real-number model with this corner's block parameters);\
        noise_v is an estimate (the OTA's .noise and kT/C), not a transient noise run"
    foreach row [dict get $r levels] {
        lassign $row label cnt codes dm
        puts [format "records: %s: %d missing codes%s, worst DNL %.3f LSB" $label $cnt \
            [expr {$cnt ? " ([join [lrange $codes 0 7] { }][expr {$cnt > 8 ? { ...} : {}}])" : {}}] $dm]
    }
    foreach {k - -} $figures {
        set v [expr {[dict exists $r figures $k] ? [dict get $r figures $k] : [dict get $info $k]}]
        puts [format "%s = %.6g" $k $v]
    }
    foreach k $blocks::keys {
        puts [format "param_%s = %.9g" $k [dict get $info params $k]]
    }
}

# The model part: compile, run, write, print. INFO gets model_s.
proc records::model_part {params dir info} {
    set s [records::settings]
    set t0 [clock milliseconds]
    set vvp [model::compile [file join $dir model]]
    set p [dict remove $params seed]
    set r [records::run $vvp $p $s [file join $dir model]]
    dict set info model_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict set info params $p
    records::write $dir $r $info $s
    records::print $r $info
}

proc records::main {argv} {
    lassign [records::run_name] date commit
    if {[llength $argv] == 0} {
        set envd [blocks::environment]
        # signoff runs the corners side by side (-j 3): one block run at a time in each, so
        # that no more than three ngspice processes run at once
        set blocks::parallel 1
        puts "records: block runs (gain, levels, noise) at [dict get $envd corner],\
            [dict get $envd temp] C"
        flush stdout
        set p [blocks::measure $envd]
        set cpu 0.0
        foreach name {gain levels noise} {
            set c [dict get $blocks::last cpu_$name]
            if {$c < 0} {error "the $name run's CPU time was not taken"}
            set cpu [expr {$cpu + $c}]
            puts [format "records: %s run took %.1f CPU-s" $name $c]
        }
        set dir [dict get $envd dir]
        set f [file join $dir model_params.txt]
        blocks::write_params $f $p "corner [dict get $envd corner], [dict get $envd temp] C;\
            runs in $dir: gain, levels, noise; model/records.tcl, $date, $commit"
        set p [blocks::read_params $f]
        set info [dict create corner [dict get $envd corner] temp_c [dict get $envd temp] \
            date $date commit $commit block_cpu_s $cpu]
    } else {
        if {[llength $argv] != 6} {
            error "usage: tclsh model/records.tcl (under signoff), or\
                tclsh model/records.tcl --params FILE --corner NAME --out DIR"
        }
        foreach {opt v} $argv {
            switch -- $opt {
                --params {set pf $v}
                --corner {set corner $v}
                --out {set dir [file normalize $v]}
                default {error "unknown option $opt"}
            }
        }
        if {![info exists pf] || ![info exists corner] || ![info exists dir]} {
            error "--params, --corner and --out are all needed"
        }
        set p [blocks::read_params $pf]
        file mkdir $dir
        file copy -force $pf [file join $dir model_params.txt]
        # the block runs were not made here: no temperature, no CPU time
        set info [dict create corner $corner temp_c unknown date $date commit $commit block_cpu_s 0]
    }
    puts "records: the model at [dict get $info corner], run of $date, working tree $commit"
    flush stdout
    records::model_part $p $dir $info
    puts "records: written to $dir"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {records::main $argv} msg]} {
        puts stderr "records: FAILED: $msg"
        exit 1
    }
    exit 0
}
