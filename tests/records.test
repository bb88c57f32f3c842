# Tolvern -- records: tests of the model's records (model/records.tcl) and their collection (model/records_collect.tcl)
# The spectrum in dBFS of a known sine; the worst of unequal values in both orders; the
# levels moved; the records run on the model with ideal parameters (no missing code, zero
# DNL, a level beyond the redundancy losing codes); the records files written and read back;
# the collected markdown of three known corners, each with its own values, and the
# collection failing on a missing corner, a corner twice, a garbled or missing figure,
# other settings, a garbled CSV. The model is compiled once; without iverilog or vvp those
# tests fail (nothing is skipped). No test runs ngspice.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model records.tcl]
source [file join $root model records_collect.tcl]

proc near {x t tol} { expr {abs($x - $t) <= $tol} }

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    records_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set built [catch {model::compile [file join $scratch build]} vvp]

# ---- the spectrum in dBFS
# codes of a sine of 200 LSB peak about 255.5 over 13 periods of 256 samples: the signal
# bin at 20 log10(200 / 256) = -2.144 dBFS, DC at 20 log10(255.5 / 256) + 3.010 dBFS
proc sine_codes {n k a} {
    set c {}
    for {set i 0} {$i < $n} {incr i} {
        lappend c [expr {int(round(255.5 + $a * sin(2 * acos(-1) * $k * $i / $n + 0.3)))}]
    }
    return $c
}
test spectrum-known {a sine of 200 LSB peak reads -2.144 dBFS in its bin, DC +3 dBFS} -body {
    set s [records::spectrum_dbfs [sine_codes 256 13 200]]
    list [llength $s] [near [lindex $s 13] [expr {20 * log10(200 / 256.0)}] 0.02] \
        [near [lindex $s 0] [expr {20 * log10(255.5 / 256.0) + 10 * log10(2)}] 0.01] \
        [expr {[lindex $s 12] < -40 && [lindex $s 14] < -40}]
} -result {129 1 1 1}

test spectrum-garbled {a code that is none fails} -body {
    records::spectrum_dbfs [lreplace [sine_codes 64 5 100] 3 3 512]
} -returnCodes error -match glob -result {*not a code*}

# ---- the worst
test worst-orders {the largest value, in both orders; a tie names the first} -body {
    list [records::worst {a 1 b 3 c 2}] [records::worst {c 2 b 3 a 1}] \
        [records::worst {a 0 b -1}] [records::worst {x 2 y 2}]
} -result {{b 3} {b 3} {a 0} {x 2}}

test worst-empty {nothing to take the worst of fails} -body {
    records::worst {}
} -returnCodes error -result {no value to take the worst of}

# ---- settings and moved levels
test settings-unknown {an unknown setting fails} -body {
    records::settings {per_cod 16}
} -returnCodes error -result {unknown setting per_cod}

test settings-above {a sine above full scale fails} -body {
    records::settings {sweep_dbfs {-6 1}}
} -returnCodes error -match glob -result {*above full scale*}

test settings-level {a level the model has not fails} -body {
    records::settings {levels {level_mid_v}}
} -returnCodes error -result {no comparator level level_mid_v}

test moved-levels {each level + and - move_v, the others untouched} -body {
    set p [model::ideal_params 0.6]
    set m [records::moved $p [records::settings {levels {level_hi_v level_lo_v} move_v 0.1}]]
    set out {}
    foreach {label q} $m {
        lappend out $label [format %.3f [dict get $q level_hi_v]] \
            [format %.3f [dict get $q level_lo_v]] [format %.3f [dict get $q level_zero_v]]
    }
    set out
} -result {level_hi_v+0.1 0.250 -0.150 0.000 level_hi_v-0.1 0.050 -0.150 0.000\
    level_lo_v+0.1 0.150 -0.050 0.000 level_lo_v-0.1 0.150 -0.250 0.000}

# ---- the records on the model
set small {per_code 8 beyond_lsb 2 n 256 cycles 13 amp_dbfs -0.5 sweep_dbfs {-20 -0.5}
    levels {level_hi_v}}
proc ideal_records {overrides} {
    if {$::built} {error "the model did not compile: $::vvp"}
    set p [dict remove [model::ideal_params 0.6] seed]
    records::run $::vvp $p [records::settings [dict merge $::small $overrides]] \
        [file join $::scratch run]
}

test run-ideal {ideal parameters: no missing code, zero DNL and INL, levels moved 100 mV keep every code} -body {
    set r [ideal_records {}]
    set f [dict get $r figures]
    # the ideal code's SNDR of the same sine
    set ideal [lmap v [model::sine 256 13 -0.5 0.3] {model::ideal_code $v}]
    list [dict get $f missing_codes] [dict get $f missing_codes_worst] \
        [dict get $f dnl_lsb] [dict get $f inl_lsb] [dict get $f dnl_moved_lsb] \
        [dict get $f dnl_static_lsb] [dict get $f inl_static_lsb] \
        [near [dict get $f sndr_db] [dict get [measure::sndr_db $ideal 13] sndr_db] 1e-9] \
        [llength [dict get $r dnl]] [llength [dict get $r inl]] [llength [dict get $r spectrum]] \
        [lmap row [dict get $r sweep] {lindex $row 0}] [lmap row [dict get $r levels] {lrange $row 0 1}]
} -result {0 0 0.0 0.0 0.0 0.0 0.0 1 510 511 129 {-20 -0.5} {{level_hi_v+0.1 0} {level_hi_v-0.1 0}}}

test run-beyond {the upper level moved 200 mV either way (0.35 V and -0.05 V, outside 0 .. Vref/2) loses codes; the worst is the larger count} -body {
    set r [ideal_records {move_v 0.2}]
    set f [dict get $r figures]
    lassign [dict get $r levels] up down
    list [dict get $f missing_codes] [lindex $up 0] [expr {[lindex $up 1] > 0}] \
        [lindex $down 0] [expr {[lindex $down 1] > 0}] \
        [expr {[dict get $f missing_codes_worst] == max([lindex $up 1], [lindex $down 1])}]
} -result {0 level_hi_v+0.2 1 level_hi_v-0.2 1 1}

test run-sweep-order {the sweep's SNDR grows with the amplitude (-20 dBFS about 19 dB below -0.5)} -body {
    set r [ideal_records {}]
    lassign [dict get $r sweep] lo hi
    list [near [expr {[lindex $hi 2] - [lindex $lo 2]}] 19.5 2.5] \
        [near [lindex $lo 1] -20 0.2] [near [lindex $hi 1] -0.5 0.05] \
        [near [dict get $r figures sndr_peak_db] [lindex $hi 2] 1e-9]
} -result {1 1 1 1}

# ---- the records files, written and collected
# A records folder for CORNER whose figures are BASE plus OFFSET (so each corner differs).
proc fake_info {corner temp} {
    set p [dict remove [model::ideal_params 0.6] seed]
    dict set p noise_v 0.000123
    dict create corner $corner temp_c $temp date 2026-12-25 commit abc1234-dirty \
        block_cpu_s 111.5 model_s 60.2 params $p
}
proc fake_result {off} {
    set f [dict create sndr_db [expr {55.0 + $off}] sfdr_db [expr {70.0 + $off}] \
        enob_bits 8.84 signal_dbfs -0.5 spur_bin 869 sndr_peak_db [expr {55.5 + $off}] \
        inl_lsb 0.25 inl_worst_lsb -0.25 inl_transition 300 dnl_lsb [expr {0.1 + $off / 10.0}] \
        dnl_worst_lsb 0.1 dnl_code 77 inl_static_lsb 0.02 dnl_static_lsb 0.01 missing_codes 0 missing_codes_worst [expr {int($off)}] \
        dnl_moved_lsb 0.2 noise_uv 123]
    set dnl [lrepeat 510 0.0]
    set inl [lrepeat 511 0.0]
    set sp [lrepeat 65 -120.0]
    dict create figures $f dnl $dnl inl $inl dnl_static $dnl inl_static $inl spectrum $sp \
        sweep [list [list -20 -20.01 [expr {36.0 + $off}] 50.0] [list -0.5 -0.5 [expr {55.0 + $off}] 70.0]] \
        levels [list [list level_hi_v+0.1 [expr {int($off)}] {} 0.2] [list level_hi_v-0.1 0 {} 0.15]]
}
set fset [records::settings {n 128 cycles 13}]
proc fake_corner {out corner temp off} {
    set d [file join $out spec records $corner]
    file mkdir $d
    records::write $d [fake_result $off] [fake_info $corner $temp] $::fset
    return $d
}
proc fake_out {name} {
    set out [file join $::scratch $name]
    file delete -force $out
    fake_corner $out tt 27.0 0
    fake_corner $out ss_cold -20.0 2
    fake_corner $out ff_hot 85.0 1
    return $out
}
proc edit_file {f old new} {
    set t [offset::read_file $f]
    if {[string first $old $t] < 0} {error "test set-up: \"$old\" is not in $f"}
    offset::write_file $f [string map [list $old $new] $t]
}
set corners {tt ss_cold ff_hot}

test write-read {records.txt written reads back with its words, settings and figures} -body {
    set out [fake_out rw]
    set r [records_collect::parse_records \
        [offset::read_file [file join $out spec records ss_cold records.txt]]]
    list [dict get $r corner] [dict get $r temp_c] [dict get $r commit] [dict get $r sndr_db] \
        [dict get $r missing_codes_worst] [dict get $r block_cpu_s] [dict get $r setting_n] \
        [dict get $r param_noise_v] [dict get $r setting_fin_hz]
} -result {ss_cold -20.0 abc1234-dirty 57.0 2.0 111.5 128.0 0.000123 25390.6}

test write-csv {the CSVs written: 511 INL/DNL rows, N/2 + 1 spectrum bins, the sweep and levels} -body {
    set d [file join [fake_out csv] spec records tt]
    set id [records_collect::parse_csv [offset::read_file [file join $d inl_dnl.csv]] \
        code,dnl_lsb,inl_lsb,dnl_static_lsb,inl_static_lsb inl_dnl.csv]
    set sp [records_collect::parse_csv [offset::read_file [file join $d spectrum.csv]] \
        bin,freq_hz,dbfs spectrum.csv]
    list [llength $id] [lindex $id end] [llength $sp] [lindex $sp 1] \
        [records_collect::parse_sweep [offset::read_file [file join $d sndr_amplitude.csv]]] \
        [records_collect::parse_levels [offset::read_file [file join $d levels.csv]]]
} -result {511 {511 {} 0.000000 {} 0.000000} 65 {1 1953.12 -120.0000} {{-20.0 -20.01 36.0 50.0} {-0.5 -0.5 55.0 70.0}} {{level_hi_v+0.1 0 0.2} {level_hi_v-0.1 0 0.15}}}

test collect-table {three corners: each table column holds its own corner's values} -body {
    set out [fake_out table]
    set md [records_collect::markdown [records_collect::collect $out $corners] $corners $out]
    set rows {}
    foreach k {{| corner |} {| tt |} {| ss_cold |} {| sndr_db:} {| dnl_lsb:} {| missing_codes_worst:}
            {| noise_v |} {| level_hi_v +0.1 V |} {| -20 |} {| -0.5 |}} {
        foreach line [split $md \n] {
            if {[string first $k $line] == 0} {lappend rows $line; break}
        }
    }
    join $rows \n
} -result {| corner | temperature | run (UTC) | working tree | block runs | model runs |
| tt | 27 C | 2026-12-25 | abc1234-dirty | 112 CPU-s | 60 s |
| ss_cold | -20 C | 2026-12-25 | abc1234-dirty | 112 CPU-s | 60 s |
| sndr_db: SNDR, sine near full scale | dB | 55.00 | 57.00 | 56.00 |
| dnl_lsb: worst DNL, absolute | LSB | 0.100 | 0.300 | 0.200 |
| missing_codes_worst: most missing codes, one level moved 100 mV | codes | 0 | 2 | 1 |
| noise_v | uV | 123.0 | 123.0 | 123.0 |
| level_hi_v +0.1 V | 0 (0.200) | 2 (0.200) | 1 (0.200) |
| -20 | 36.00 (50.0) | 38.00 (50.0) | 37.00 (50.0) |
| -0.5 | 55.00 (70.0) | 57.00 (70.0) | 56.00 (70.0) |}

test collect-order {the corners' columns follow CORNERS, not the folders' order} -body {
    set out [fake_out order]
    set md [records_collect::markdown [records_collect::collect $out {ff_hot tt}] {ff_hot tt} $out]
    lsearch -inline [split $md \n] {| sndr_db:*}
} -result {| sndr_db: SNDR, sine near full scale | dB | 56.00 | 55.00 |}

test collect-main {main writes the markdown, generated and naming its runs, with the plots' links} -body {
    set out [fake_out main]
    set md [file join $scratch records.md]
    records_collect::main [list $out $md]
    set t [offset::read_file $md]
    list [string match "# Tolvern -- records:*" $t] [string match {*Generated by model/records_collect.tcl*} $t] \
        [string match {*(records_inl_dnl_tt.png)*} $t] [string match {*(records_sndr_amplitude.png)*} $t]
} -result {1 1 1 1}

test collect-missing-corner {a corner's records missing fails} -body {
    set out [fake_out missing]
    file delete -force [file join $out spec records ff_hot]
    records_collect::collect $out $corners
} -returnCodes error -match glob -result {no records of corner ff_hot under *}

test collect-twice {a corner's records twice fails} -body {
    set out [fake_out twice]
    fake_corner [file join $out other] tt 27.0 0
    records_collect::collect $out $corners
} -returnCodes error -match glob -result {corner tt's records twice: *}

test collect-garbled {a garbled figure fails} -body {
    set out [fake_out garbled]
    edit_file [file join $out spec records tt records.txt] "sndr_db = 55\n" "sndr_db = 55dB\n"
    records_collect::collect $out $corners
} -returnCodes error -match glob -result {*sndr_db is not a number: "55dB"}

test collect-figure-missing {a figure missing fails} -body {
    set out [fake_out figmissing]
    edit_file [file join $out spec records ss_cold records.txt] "dnl_lsb = " "# dnl_lsb = "
    records_collect::collect $out $corners
} -returnCodes error -match glob -result {*records.txt: dnl_lsb missing}

test collect-unknown {an unknown name fails} -body {
    set out [fake_out unknown]
    edit_file [file join $out spec records tt records.txt] "sfdr_db = " "sfdr_dbc = "
    records_collect::collect $out $corners
} -returnCodes error -match glob -result {*unknown name sfdr_dbc}

test collect-settings {corners made with other settings fail} -body {
    set out [fake_out settings]
    edit_file [file join $out spec records ff_hot records.txt] "setting_per_code = 64" "setting_per_code = 16"
    records_collect::collect $out $corners
} -returnCodes error -result {setting_per_code differs between tt and ff_hot}

test collect-csv {a sweep CSV with another header fails} -body {
    set out [fake_out csvhead]
    edit_file [file join $out spec records tt sndr_amplitude.csv] "amp_dbfs,signal_dbfs" "amp,signal_dbfs"
    records_collect::collect $out $corners
} -returnCodes error -match glob -result {*header "amp,signal_dbfs,sndr_db,sfdr_db", not *}

test collect-empty {an empty or absent folder fails} -body {
    list [catch {records_collect::collect [file join $scratch nothing] $corners} m1] $m1
} -match glob -result {1 {no folder *}}

test collect-usage {main without its arguments fails} -body {
    records_collect::main {}
} -returnCodes error -match glob -result {usage:*}

file delete -force $scratch
cleanupTests
