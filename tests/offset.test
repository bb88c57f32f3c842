# Tolvern -- tests of the offset bench (benches/offset.tcl) and the residue reading (benches/residue.tcl)
# Known answers, logs of one sample's run (tests/cases/offset_sample_*.log) and the script's
# refusal of a run outside signoff. No test runs ngspice.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches offset.tcl]

proc near {x t} { expr {abs($x - $t) <= 1e-9} }
proc case_log {name} {
    offset::read_file [file join $::root tests cases offset_sample_$name.log]
}
# a case's text with each {old new} pair replaced, all required to be there
proc edit {text args} {
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "test set-up: \"$old\" is not in the case"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}
proc sample {text} { offset::evaluate [offset::read_log $text] 1.2 }

# scratch folders outside the project, removed at the end
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    offset_test_[pid]]
proc scratch {name} {
    set d [file join $::scratch $name]
    file mkdir $d
    return $d
}

# --- the reading: code - 256 + b9 - r8 / Vref, Vref = 0.6 V
# Each answer moves by 0.1 LSB or more under Vref taken as 1.2 V (factor 2 on r8), a swapped
# sign of r8, or b9 added with the wrong sign.
foreach {name code b9 r8 want} {
    below      255 1  0.12  -0.2
    above      256 0 -0.09   0.15
    far_below  254 0 -0.30  -1.5
    far_above  257 1  0.48   1.2
    zero       256 0  0.0    0.0
    edge_hi    256 0 -0.6    1.0
} {
    test offset-1.$name "reading of code $code, b9 $b9, r8 $r8 V is $want LSB" -body {
        set r [residue::reading $code $b9 $r8 0.6]
        list [near $r $want] [near [expr {$code - 256 + $b9 - $r8 / 1.2}] $want] \
            [near [expr {$code - 256 + $b9 + $r8 / 0.6}] $want] \
            [near [expr {$code - 256 - $b9 - $r8 / 0.6}] $want]
    } -result [list 1 [expr {$r8 == 0}] [expr {$r8 == 0}] [expr {$b9 == 0}]]
}

foreach {name args msg} {
    r8_over    {256 0 -0.61 0.6} {r8 of -0.61 V is outside +-Vref (0.6 V): no reading}
    code_high  {512 0 0.1 0.6}   {code is not a code 0..511: "512"}
    code_octal {0255 1 0.1 0.6}  {code is not a code 0..511: "0255"}
    code_real  {255.0 1 0.1 0.6} {code is not a code 0..511: "255.0"}
    code_neg   {-1 1 0.1 0.6}    {code is not a code 0..511: "-1"}
    b9_two     {255 2 0.1 0.6}   {b9 is not 0 or 1: "2"}
    r8_nan     {255 1 nan 0.6}   {r8_v is not a number: "nan"}
    r8_inf     {255 1 inf 0.6}   {r8_v is not a number: "inf"}
    r8_huge    {255 1 1e999 0.6} {r8_v is not a number: "1e999"}
    r8_empty   {255 1 {} 0.6}    {r8_v is not a number: ""}
    vref_zero  {255 1 0.1 0}     {vref_v must be positive, got 0}
} {
    test offset-2.$name "bad reading input: $name" -body {
        residue::reading {*}$args
    } -returnCodes error -result $msg
}

# --- b9 against the sign of r8, with the 10 mV level-zero margin
test offset-3.1 {b9 agrees with r8's sign on each side; inside the margin either b9 passes} -body {
    list [residue::check_sign 1 0.05 0.01] [residue::check_sign 0 -0.05 0.01] \
        [residue::check_sign 0 0.009 0.01] [residue::check_sign 1 -0.009 0.01]
} -result {1 1 1 1}
test offset-3.2 {b9 = 1 with r8 below the margin fails} -body {
    residue::check_sign 1 -0.05 0.01
} -returnCodes error -result {b9 = 1 contradicts r8 = -0.05 V (b9 must be 1 when r8 > 0, beyond +-0.01 V)}
test offset-3.3 {b9 = 0 with r8 above the margin fails} -body {
    residue::check_sign 0 0.011 0.01
} -returnCodes error -match glob -result {b9 = 0 contradicts r8 = 0.011 V*}

# --- the confirmation: 256 at -e + 0.1, 255 at -e - 0.1
test offset-4.1 {256 above and 255 below the transition confirm} -body {
    residue::confirm 0.15 0.1 256 255
} -result 1
foreach {name hi lo} {low_side 255 255 high_side 256 256 swapped 255 256 far 257 254} {
    test offset-4.$name "codes $hi and $lo contradict the estimate" -body {
        residue::confirm -0.35 0.1 $hi $lo
    } -returnCodes error -match glob -result "the confirmation contradicts the estimate e = -0.3500 LSB: code $hi at +0.4500 LSB (want 256), code $lo at +0.2500 LSB (want 255)"
}
test offset-4.bad {a confirming code that is no code, or a step of zero, fails} -body {
    list [catch {residue::confirm 0.1 0.1 256 x} m1] $m1 [catch {residue::confirm 0.1 0 256 255} m2] $m2
} -result {1 {confirming code is not a code 0..511: "x"} 1 {step must be positive, got 0}}

# --- one residue line and its shift (the dc_edges form)
test offset-5.1 {a residue line parses, and its shift is input minus reading} -body {
    set d [residue::parse_line "residue 3: vin_lsb = 0.25 code = 256 b9 = 0 r8_v = -0.21"]
    list [dict get $d n] [near [residue::shift $d 0.6] -0.1]
} -result {3 1}
test offset-5.2 {a cut residue line fails} -body {
    residue::parse_line "residue 1: vin_lsb = 0.25 code = 256"
} -returnCodes error -match glob -result {not a residue line*}

# --- a sample's log: known answers on each side of zero
test offset-6.pos {known sample: offset +0.15 LSB (code 256, b9 0, r8 -0.09 V)} -body {
    set r [sample [case_log pos]]
    list [near [dict get $r e] 0.15] [dict get $r code1] [dict get $r b9_1] \
        [dict get $r code2] [dict get $r code3] [near [dict get $r vin2] -0.05] \
        [near [dict get $r vin3] -0.25] [near [dict get $r shift2] 0.15] \
        [near [dict get $r shift3] 0.15]
} -result {1 256 0 256 255 1 1 1 1}
test offset-6.neg {known sample: offset -0.35 LSB (code 255, b9 1, r8 +0.21 V)} -body {
    set r [sample [case_log neg]]
    list [near [dict get $r e] -0.35] [dict get $r code1] [dict get $r b9_1] \
        [near [dict get $r vin2] 0.45] [near [dict get $r vin3] 0.25]
} -result {1 255 1 1 1}

test offset-6.nominal {a real run (tt, no mismatch): code 256, b9 0, r8 -49.3 uV, e +8.217e-5 LSB} -body {
    set r [sample [case_log nominal]]
    list [expr {abs([dict get $r e] - 0.0000493 / 0.6) < 1e-9}] [dict get $r code1] \
        [dict get $r b9_1] [dict get $r code2] [dict get $r code3] [dict get $r b9_3]
} -result {1 256 0 256 255 1}

# --- what must fail the sample
foreach {name msg} {
    contradict    {the confirmation contradicts the estimate e = +0.1500 LSB: code 255 at -0.0500 LSB (want 256), code 255 at -0.2500 LSB (want 255)}
    truncated     {off_c2_code2 missing from the log (the run stopped or the log is garbled)}
    garbled       {off_c1_outn is not a number: "6.45OO00000e-01"}
    nan           {off_c1_outp is not a number: "nan"}
    missing       {off_c1_qhi missing from the log (the run stopped or the log is garbled)}
    timestep      {ngspice stopped: timestep too small}
    stopped_twice {the transient was interrupted 2 times, not once (the planned pause)}
} {
    test offset-7.$name "a bad sample must fail: $name" -body {
        sample [case_log $name]
    } -returnCodes error -result $msg
}

test offset-7.empty {an empty or blank log fails} -body {
    list [catch {sample ""} m1] $m1 [catch {sample "\n  \n"} m2] $m2
} -result {1 {empty ngspice log} 1 {empty ngspice log}}

# the same known log, each edit a fault that must fail it
set pos [case_log pos]
foreach {name edits msg} {
    abort {"off_tend =" "tran simulation(s) aborted\noff_tend ="}
        {ngspice aborted the transient}
    abort_resumed {"off_tend =" "simulation aborted\noff_tend ="}
        {ngspice aborted the transient}
    no_pause {"tran simulation interrupted" ""}
        {the transient was interrupted 0 times, not once (the planned pause)}
    error_line {"off_tend =" "Error: measure  vb  find(AT) : out of interval\noff_tend ="}
        {ngspice error: Error: measure  vb  find(AT) : out of interval}
    twice {"off_done =" "off_c3_code0 = 1.2\noff_done ="}
        {off_c3_code0 printed twice in the log}
    unknown {"off_done =" "off_c4_code0 = 1.2\noff_done ="}
        {unknown value off_c4_code0 in the log}
    not_done {"off_done = 1.0000000000e+00" "off_done = 0"}
        {off_done is 0, not 1}
    short {"off_tend = 1.3850000000e-05" "off_tend = 1.1400000000e-05"}
        {the transient stopped at 11.4 us, before its end at 13.85 us}
    paused_early {"off_tpause = 5.5052000000e-06" "off_tpause = 4.8000000000e-06"}
        {the run paused at 4.8 us, not between conversion 1's reading at 5.5 us and the input step at 5.55 us}
    valid_four {"off_valid_rises = 3.0000000000e+00" "off_valid_rises = 4.0000000000e+00"}
        {VALID rose 4 and fell 3 times in the run, not 3 each}
    valid_untimed {"off_valid_rise2 = 9.4015300000e-06" "off_valid_rise2 = -1.0000000000e+00"}
        {VALID's edge times were not measured (preset -1 kept)}
    valid_late {"off_valid_rise3 = 1.3401530000e-05" "off_valid_rise3 = 1.3520000000e-05"}
        {VALID rose at 13.52 us, not between 13.4 us and 13.5 us}
    valid_long {"off_valid_fall1 = 5.8016100000e-06" "off_valid_fall1 = 6.2000000000e-06"}
        {VALID fell at 6.2 us, not between 5.5 us and 5.85 us}
    valid_low {"off_c2_valid = 1.2000000000e+00" "off_c2_valid = 0.0000000000e+00"}
        {VALID low at conversion 2's reading}
    midlevel {"off_c3_code4 = 1.2000000000e+00" "off_c3_code4 = 6.1000000000e-01"}
        {conversion 3 CODE4 at 0.61 V, not within 10% of a rail}
    unmeasured {"off_c1_code0 = 0.0000000000e+00" "off_c1_code0 = -1.0000000000e+00"}
        {no reading of conversion 1 CODE0 (its measure failed, preset -1 kept)}
    b9_wrong {"off_c1_qhi = 0.0000000000e+00" "off_c1_qhi = 1.2000000000e+00"}
        {b9 = 1 contradicts r8 = -0.09 V (b9 must be 1 when r8 > 0, beyond +-0.01 V)}
    deck_sign {"off_e_deck = 1.5000000000e-01" "off_e_deck = -1.5000000000e-01"}
        {the deck's estimate -0.150000 LSB differs from the bench's +0.150000 LSB}
    deck_input {"off_vin3_lsb = -2.5000000000e-01" "off_vin3_lsb = -5.0000000000e-02"}
        {the deck set conversion 3 to -0.050000 LSB, not -0.250000 LSB}
    pin_off {"off_c2_pin_v = -1.1718750000e-04" "off_c2_pin_v = -1.4500000000e-04"}
        {conversion 2's input pins carried -0.0619 LSB at its sampling edge, not -0.0500 LSB}
    pin_zero {"off_c1_pin_v = 0.0000000000e+00" "off_c1_pin_v = 4.7000000000e-05"}
        {conversion 1's input pins carried +0.0201 LSB at its sampling edge, not +0.0000 LSB}
} {
    test offset-8.$name "an edited known log must fail: $name" -body {
        sample [edit $pos {*}$edits]
    } -returnCodes error -result $msg
}

# --- the run's set-up
test offset-9.1 {the configuration's start-up lines are read from its [spice] section} -body {
    set c "include = \"x\"\n\[spice\]\n# init = \[\"no\"\]\noptions = \"a\"\ninit = \[\"set xtrtol=7\"\]\n"
    list [offset::config_init $c] [offset::config_init "\[spice\]\noptions = \"a\"\n"] \
        [offset::config_init "\[\[bench\]\]\ninit = \[\"no\"\]\n"]
} -result {{{set xtrtol=7}} {} {}}

test offset-9.2 {start-up lines: one thread, the kit's compiled models, the configuration's lines} -setup {
    set kit [scratch offset_kit]
    file mkdir [file join $kit ngspice models] [file join $kit ngspice osdi]
    close [open [file join $kit ngspice osdi psp103.osdi] w]
} -body {
    set h ".lib $kit/ngspice/models/cornerMOSlv.lib mos_tt\n.option seed=3\n"
    set c "\[spice\]\noptions = \"x\"\ninit = \[\"set xtrtol=7\", \"set foo\"\]\n\[\[cell\]\]\ninit = \[\"no\"\]\n"
    split [string trim [offset::spiceinit $h $c]] \n
} -cleanup {
    file delete -force $kit
} -result [list {set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10} \
    "osdi [file join $scratch offset_kit ngspice osdi psp103.osdi]" \
    {set xtrtol=7} {set foo}]

test offset-9.3 {a header without the kit's models is refused} -body {
    offset::spiceinit ".option seed=1\n" ""
} -returnCodes error -result {no .lib of the kit's ngspice models in the header}

test offset-9.4 {the deck: every word replaced, each include once} -body {
    set d [offset::deck [offset::read_file $offset::tmpl] /h.spice /n.spice /adc.spice /seq.spice]
    list [regexp {@[A-Z_]+@} $d] [regexp -all -line {^\.include /(h|n|adc|seq)\.spice$} $d]
} -result {0 4}

test offset-9.5 {the deck's input: vid in LSB of 1.2 V / 512, split about 0.6 V} -body {
    set t [offset::read_file $offset::tmpl]
    list [regexp -line {^Bp vinp_s 0 v=v\(vicm\)\+0\.5\*v\(vid\)\*\{1\.2/512\}$} $t] \
        [regexp -line {^Bn vinn_s 0 v=v\(vicm\)-0\.5\*v\(vid\)\*\{1\.2/512\}$} $t] \
        [regexp -line {^Vicm vicm 0 0\.6$} $t]
} -result {1 1 1}

test offset-9.6 {a template word the bench does not know is refused} -body {
    offset::deck "x @HEADER@ @OTHER@\n" h n a s
} -returnCodes error -result {the deck template has a word that the bench does not replace: @OTHER@}

test offset-9.7 {every value the bench requires is set by the deck} -body {
    set t [offset::read_file $offset::tmpl]
    set missing {}
    foreach k [offset::log_keys] {
        if {[regexp {^c[123]_(code[0-8]|valid)$} $k -> pin]} {
            # the conversion loop: off_c{$k}_$node over a foreach that lists the pin
            set ok [expr {[string first {let off_c{$k}_$node = } $t] >= 0
                && [regexp -line "^ *foreach node( \\w+)* ${pin}( |\$)" $t]}]
        } elseif {[regexp {^c[123]_(\w+)$} $k -> name]} {
            set ok [expr {[string first "let off_c{\$k}_$name = " $t] >= 0}]
        } else {
            set ok [expr {[string first "let off_$k = " $t] >= 0}]
        }
        if {!$ok} {lappend missing $k}
    }
    set missing
} -result {}

# --- the script outside signoff: a clear error, exit 1, nothing written
proc run_script {envset} {
    set saved [array get ::env SIGNOFF_*]
    foreach v [array names ::env SIGNOFF_*] {unset ::env($v)}
    foreach {k v} $envset {set ::env($k) $v}
    set status [catch {exec tclsh [file join $::root benches offset.tcl] 2>@1} out]
    foreach v [array names ::env SIGNOFF_*] {unset ::env($v)}
    foreach {k v} $saved {set ::env($k) $v}
    # the first line: exec adds its own note on the exit status after the output
    list $status [lindex [split $out \n] 0]
}
test offset-10.1 {run outside signoff: exit 1 with the reason, no figure} -body {
    run_script {}
} -result {1 {offset: FAILED: SIGNOFF_HEADER is not set (the bench runs under signoff, as a command bench)}}

test offset-10.2 {a missing header: exit 1, nothing written in the run folder} -setup {
    set d [scratch offset_run]
} -body {
    set r [run_script [list SIGNOFF_HEADER $d/none.spice SIGNOFF_NETLIST $d/none2.spice \
        SIGNOFF_DIR $d SIGNOFF_VDD 1.2]]
    list {*}$r [glob -nocomplain -directory $d *]
} -cleanup {
    file delete -force $d
} -result [list 1 "offset: FAILED: SIGNOFF_HEADER: cannot read [file join $scratch offset_run none.spice]" {}]

test offset-10.3 {arguments are refused} -body {
    list [catch {exec tclsh [file join $::root benches offset.tcl] --fast 2>@1} out] \
        [string match "offset: FAILED: takes no arguments*" $out]
} -result {1 1}

file delete -force $scratch
cleanupTests
