# Tolvern -- blocks: the block runs that give the converter's real-number model its parameters at a corner
# Sourced by the model bench (namespace blocks); run alone as a command bench of the sign-off
# (tclsh model/blocks.tcl, no arguments) it prints each parameter as a figure model_NAME.
# It needs SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR. Tests: tests/model_blocks.test.
#
# Three ngspice runs at the corner, each in its own folder of $SIGNOFF_DIR, each deck the
# header, the cells' netlists and a bench file's body (the bench files stay as the sign-off
# runs them), two at a time:
#   gain    benches/mdac_gain.sp (with benches/gain_fit.ctl): both capacitor sets' readings
#   levels  benches/comparator_levels.sp: the comparators' decision levels by bisection
#   noise   benches/ota_noise.sp: the OTA's output noise in set A's amplify configuration
#           and set A's capacitance a side
# Parameters (volts; the model's names) and the model's equations they feed:
#   OUT1 = gain_a vin - (gain_a - 1) d1 vref + offset_a_v + cycle1_offset_v
#   OUT_i = g (+-OUT_(i-1)) - (g - 1) d_i vref + off   (set A: gain_a, offset_a_v in odd
#           cycles; set B: gain_b, offset_b_v in even ones)
#   gain_a, gain_b   least-squares fit of the readings to exactly this form:
#                    OUT - d vref = g (vin - d vref) + off (see blocks::gain_params)
#   offset_a_v       set A's offset in cycles 3, 5, 7 (steady state); offset_b_v, set B's
#                    from its cycle-2 fit; cycle1_offset_v, cycle 1's offset less offset_a_v
#   level_hi_v, level_lo_v, level_zero_v   the decision levels as differential input
#                    voltages (upper comparator +Vref/4, lower -Vref/4, upper at level zero)
#   vref_v           0.6, the references of the gain deck (0.9 V and 0.3 V)
#   noise_v          input-referred rms noise, an estimate: sqrt(2 kT / C + (n_out / gain_a)^2),
#                    C set A's Cs + Cf a side at the corner, n_out the OTA's output noise
# Every reading is the one at the next set's sampling edge (the deck's hold reading), not
# the one at the end of amplify: the next set samples OUT there, so that is the value the
# converter carries on.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches offset.tcl]

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the parameters, in the order of the parameter file
    variable keys {gain_a gain_b dac_a dac_b offset_a_v offset_b_v cycle1_offset_v level_hi_v level_lo_v
        level_zero_v vref_v noise_v}
    # the bench decks, by run
    variable decks {gain benches/mdac_gain.sp levels benches/comparator_levels.sp
        noise benches/ota_noise.sp}
    # the gain deck's references: VREFP - VREFN = 0.9 V - 0.3 V
    variable vref_v 0.6
    # Boltzmann's constant, J/K
    variable k_b 1.380649e-23
    # runs at once (two ngspice processes)
    variable parallel 2
    # details of the last blocks::measure: cpu_NAME (s), dir_NAME, and the runs' readings
    variable last {}
}

# ------------------------------------------------------------------ logs

# The figures KEYS of an ngspice log (its text) as a dict KEY -> number: each "KEY = value"
# line once. Error when the log is empty, ngspice stopped on 'timestep too small', aborted,
# or printed an error line, or when a figure is missing, printed twice, or not a number.
proc blocks::read_figures {text keys} {
    if {[string trim $text] eq {}} {
        error "empty ngspice log"
    }
    if {[regexp -nocase {timestep too small} $text]} {
        error "ngspice stopped: timestep too small"
    }
    if {[regexp -nocase {simulation(\(s\))? aborted} $text]} {
        error "ngspice aborted a simulation"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y} $line]} {
            error "ngspice error: [string trim $line]"
        }
    }
    set val [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> k v] && $k in $keys} {
            if {[dict exists $val $k]} {
                error "$k printed twice in the log"
            }
            dict set val $k [residue::check_number $k $v]
        }
    }
    foreach k $keys {
        if {![dict exists $val $k]} {
            error "$k missing from the log (the run stopped or the log is garbled)"
        }
    }
    return $val
}

# The gain deck's readings: its "amp K I : vin X d D ideal Y end E hold H" lines as a dict
# "K I" -> {vin d ideal end hold}. Error on a garbled amp line or a reading printed twice.
proc blocks::amp_lines {text} {
    set amps [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*amp\s} $line]} {
            continue
        }
        if {![regexp {^\s*amp\s+(\d+)\s+(\d+)\s*:\s*vin\s+(\S+)\s+d\s+(\S+)\s+ideal\s+(\S+)\s+end\s+(\S+)\s+hold\s+(\S+)\s*$} \
                $line -> k i vin d ideal end hold]} {
            error "garbled reading line: \"[string trim $line]\""
        }
        scan $k %d k
        scan $i %d i
        if {[dict exists $amps "$k $i"]} {
            error "reading amp $k $i printed twice"
        }
        set r [dict create]
        foreach n {vin d ideal end hold} {
            dict set r $n [residue::check_number "amp $k $i $n" [set $n]]
        }
        dict set amps "$k $i" $r
    }
    return $amps
}

# Least squares OUT = g vin - k u + off over the triples {vin u out ...} (u = d vref, the
# DAC's reference step for the digit d). Error below 4 readings, when vin spreads under
# 0.1 V rms, or when the digits do not take at least two values (k cannot be told from
# off). Returns {g k off}.
proc blocks::fit {what rows} {
    set n [expr {[llength $rows] / 3}]
    if {$n < 4} {
        error "$what: $n readings, at least 4 needed"
    }
    # normal equations of the columns vin, -u, 1, centred on the means
    foreach v {sx su so} {set $v 0.0}
    foreach {x u o} $rows {
        set sx [expr {$sx + $x}]; set su [expr {$su + $u}]; set so [expr {$so + $o}]
    }
    set mx [expr {$sx / $n}]; set mu [expr {$su / $n}]; set mo [expr {$so / $n}]
    foreach v {xx uu xu xo uo} {set s$v 0.0}
    foreach {x u o} $rows {
        set dx [expr {$x - $mx}]; set du [expr {$u - $mu}]; set do [expr {$o - $mo}]
        set sxx [expr {$sxx + $dx * $dx}]; set suu [expr {$suu + $du * $du}]
        set sxu [expr {$sxu + $dx * $du}]
        set sxo [expr {$sxo + $dx * $do}]; set suo [expr {$suo + $du * $do}]
    }
    if {$sxx / $n < 0.01} {
        error "$what: the readings spread over [format %.3g [expr {sqrt($sxx / $n)}]] V rms,\
            under 0.1 V"
    }
    set det [expr {$sxx * $suu - $sxu * $sxu}]
    if {$suu / $n < 1e-4 || $det < 1e-6 * $sxx * $suu} {
        error "$what: the digits do not vary apart from the input, so the DAC step cannot be fitted"
    }
    # out - mo = g (x - mx) - k (u - mu)
    set g [expr {($sxo * $suu - $suo * $sxu) / $det}]
    set k [expr {-($suo * $sxx - $sxo * $sxu) / $det}]
    return [list $g $k [expr {$mo - $g * $mx + $k * $mu}]]
}

# The model's gain parameters from the gain deck's log (its text). Returns a dict: gain_a,
# gain_b, offset_a_v, offset_b_v, cycle1_offset_v (V), and for comparison offset_b_steady_v
# (set B in cycles 4 and 6) and the deck's own fits deck_gain_a1_hold, deck_gain_b2_hold,
# deck_offset_a1_hold_v, deck_offset_b2_hold_v, deck_cycle1_offset_v.
#
# How gain_fit.ctl fits: OUT = s ideal + o with ideal = 2 vin - d vref and gain 2 s, so its
# OUT = g vin - (g/2) d vref + o: its DAC step is g/2. The OTA's finite gain scales the
# input and DAC terms alike (k = g/2); a ratio error of the capacitors moves them together
# (k = g - 1). The model takes both as parameters, so the fits are redone here on the deck's
# readings with three unknowns,
#     OUT = g vin - k u + off,   u = d vref = 2 vin - ideal (from each line),
# off an offset at OUT, differential, exactly the model's.
#   gain_a, dac_a, a1: set A in cycle 1 of every conversion (out of the idle); gain_b,
#   dac_b, b2: set B in cycle 2 (its crossed transfer: vin is minus cycle 1's held OUT, as
#   the deck prints).
#   offset_a_v: the mean of OUT - gain_a vin + dac_a u over set A's cycles 3, 5, 7 of the
#   full conversions
#   cycle1_offset_v: a1's off less offset_a_v, so that cycle 1 gets a1's off in all
#   offset_b_v: b2's off (cycle 2 moves the code 2^6 times more than cycle 4 does)
# All at the hold reading (OUT at the next set's sampling edge).
proc blocks::gain_params {text} {
    set fig [blocks::read_figures $text {unread_values garbled_digits gain_a1_hold gain_b2_hold
        offset_a1_hold_mv offset_b2_hold_mv cycle1_offset_mv}]
    if {[dict get $fig unread_values] != 0 || [dict get $fig garbled_digits] != 0} {
        error "the gain deck left [offset::count [dict get $fig unread_values]] readings\
            unread and [offset::count [dict get $fig garbled_digits]] digits garbled"
    }
    set amps [blocks::amp_lines $text]
    set r1 {}; set r2 {}; set odd {}; set even {}
    dict for {ki r} $amps {
        lassign $ki k i
        dict with r {}
        if {abs(abs($d) - 1) > 0.05 && abs($d) > 0.05} {
            error "amp $k $i: digit $d is not -1, 0 or +1"
        }
        set row [list $vin [expr {2 * $vin - $ideal}] $hold]
        switch -- $i {
            1 {lappend r1 {*}$row}
            2 {lappend r2 {*}$row}
            3 - 5 - 7 {lappend odd {*}$row}
            4 - 6 {lappend even {*}$row}
        }
    }
    lassign [blocks::fit "set A, cycle 1" $r1] ga ka oa1
    lassign [blocks::fit "set B, cycle 2" $r2] gb kb ob2
    if {[llength $odd] < 9} {
        error "set A's cycles 3, 5, 7 were not read (no full conversion in the log)"
    }
    set s 0.0
    foreach {x u o} $odd {set s [expr {$s + $o - $ga * $x + $ka * $u}]}
    set oa [expr {$s / ([llength $odd] / 3)}]
    set s 0.0
    foreach {x u o} $even {set s [expr {$s + $o - $gb * $x + $kb * $u}]}
    set obs [expr {[llength $even] ? $s / ([llength $even] / 3) : 0.0}]
    return [dict create gain_a $ga gain_b $gb dac_a $ka dac_b $kb offset_a_v $oa offset_b_v $ob2 \
        cycle1_offset_v [expr {$oa1 - $oa}] offset_b_steady_v $obs \
        deck_gain_a1_hold [dict get $fig gain_a1_hold] \
        deck_gain_b2_hold [dict get $fig gain_b2_hold] \
        deck_offset_a1_hold_v [expr {[dict get $fig offset_a1_hold_mv] / 1000.0}] \
        deck_offset_b2_hold_v [expr {[dict get $fig offset_b2_hold_mv] / 1000.0}] \
        deck_cycle1_offset_v [expr {[dict get $fig cycle1_offset_mv] / 1000.0}]]
}

# The decision levels from the comparator deck's log (its text), in V: level_hi_v,
# level_lo_v, level_zero_v. comparator_levels.sp searches the differential input
# (RESP - RESN of the upper instance, VINP - VINN of the lower) and prints mV: nominal
# +150, -150 and 0 for Vref = 0.6 V. Error on a search error, or a level within 1 mV of its
# search window's edge (the window missed: 22..278, -278..-22, -64..64 mV).
proc blocks::level_params {text} {
    set fig [blocks::read_figures $text {level_hi_mv level_lo_mv level_zero_mv search_errors}]
    if {[dict get $fig search_errors] != 0} {
        error "the comparator deck counted [offset::count [dict get $fig search_errors]] search errors"
    }
    foreach {k lo hi} {level_hi_mv 22 278 level_lo_mv -278 -22 level_zero_mv -64 64} {
        set v [dict get $fig $k]
        if {$v < $lo + 1 || $v > $hi - 1} {
            error "$k = $v: within 1 mV of its search window $lo..$hi mV (window missed)"
        }
    }
    return [dict create level_hi_v [expr {[dict get $fig level_hi_mv] / 1000.0}] \
        level_lo_v [expr {[dict get $fig level_lo_mv] / 1000.0}] \
        level_zero_v [expr {[dict get $fig level_zero_mv] / 1000.0}]]
}

# The noise readings from benches/ota_noise.sp's log (its text) and the temperature (C),
# with set A's gain: a dict with noise_v (V rms at the converter's input), and its parts
# ktc_v (sampling, differential: sqrt(2 kT / C), C = Cs + Cf a side), ota_v (the OTA's
# differential output noise over gain_a), out_noise_v, cap_a_side_f, f3db_hz. Error when
# the run's operating point or closed loop is not the amplify configuration's.
proc blocks::noise_params {text temp_c gain_a} {
    variable k_b
    set fig [blocks::read_figures $text {vocm vod cap_a_side_ff dc_gain_cl f3db_mhz out_noise_v}]
    dict with fig {}
    if {abs($vod) > 0.01} {
        error "the noise run's outputs sit [format %.3g $vod] V apart, not at 0"
    }
    if {abs($dc_gain_cl - 1) > 0.02} {
        error "the noise run's closed loop gives Cs/Cf = $dc_gain_cl, not 1"
    }
    if {$cap_a_side_ff < 300 || $cap_a_side_ff > 800} {
        error "set A's Cs + Cf a side read $cap_a_side_ff fF, not about 500"
    }
    if {$out_noise_v <= 0 || $out_noise_v > 0.01} {
        error "the OTA's output noise read $out_noise_v V rms"
    }
    set t [residue::check_number temperature $temp_c]
    set c [expr {$cap_a_side_ff * 1e-15}]
    set ktc [expr {sqrt(2 * $k_b * ($t + 273.15) / $c)}]
    set ota [expr {$out_noise_v / $gain_a}]
    return [dict create noise_v [expr {hypot($ktc, $ota)}] ktc_v $ktc ota_v $ota \
        out_noise_v $out_noise_v cap_a_side_f $c f3db_hz [expr {$f3db_mhz * 1e6}]]
}

# ------------------------------------------------------------------ parameter file

# Writes the parameters (a dict with every key of blocks::keys) to FILE, "name = value" one
# a line, after a banner and a comment line (COMMENT: the corner and the runs).
proc blocks::write_params {file params comment} {
    variable keys
    set s "# Tolvern -- model_params: the converter model's block parameters (V)\n"
    append s "# [string map {\n { }} $comment]\n"
    foreach k $keys {
        if {![dict exists $params $k]} {
            error "parameter $k missing"
        }
        append s [format "%s = %.9g\n" $k [residue::check_number $k [dict get $params $k]]]
    }
    offset::write_file $file $s
}

# Reads a parameter file back: a dict NAME -> number. Comment lines (#) and blank lines are
# skipped; error on any other line that is not "name = number", an unknown or repeated
# name, a value that is not a number, or a missing name.
proc blocks::read_params {file} {
    variable keys
    set text [offset::read_file $file]
    set p [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k v]} {
            error "$file:$n: unparsed line \"$line\""
        }
        if {$k ni $keys} {
            error "$file:$n: unknown parameter $k"
        }
        if {[dict exists $p $k]} {
            error "$file:$n: parameter $k given twice"
        }
        dict set p $k [residue::check_number $k $v]
    }
    foreach k $keys {
        if {![dict exists $p $k]} {
            error "$file: parameter $k missing"
        }
    }
    return $p
}

# ------------------------------------------------------------------ runs

# The environment of a sign-off run: a dict header, netlist, dir, corner, temp (C, from the
# header's .temp line, the temperature ngspice runs at).
proc blocks::environment {} {
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($v)] || $::env($v) eq {}} {
            error "$v is not set (the runs take their corner from signoff)"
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
    if {![file executable /usr/bin/time]} {
        error "no /usr/bin/time to take the runs' CPU time"
    }
    set header [offset::read_file $::env(SIGNOFF_HEADER)]
    if {![regexp -line -nocase {^\s*\.temp\s+(\S+)\s*$} $header -> t]} {
        error "no .temp line in the header"
    }
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
    return [dict create header [file normalize $::env(SIGNOFF_HEADER)] \
        netlist [file normalize $::env(SIGNOFF_NETLIST)] \
        dir [file normalize $::env(SIGNOFF_DIR)] corner $corner \
        temp [residue::check_number ".temp in the header" $t]]
}

# A run deck: a title, the header, the netlist, then the bench file's body (its first line,
# the banner, left out), each .include of a project path made absolute (the run works in
# its own folder). FLAT: the netlist's mdac_core is an extraction, flat, where the OTA's
# node xdut.xota.NAME is named xdut.xota_NAME (the sign-off renames them so in its own runs
# of the gain deck; its starting guesses would stop the run otherwise).
proc blocks::run_deck {name bench_text header netlist corner flat} {
    variable root
    set d "* Tolvern model block run $name at $corner\n.include $header\n.include $netlist\n"
    set lines [lrange [split $bench_text \n] 1 end]
    foreach line $lines {
        if {[regexp -nocase {^(\s*\.include\s+)(\S+)\s*$} $line -> inc path] &&
                [file pathtype $path] eq "relative"} {
            set line "$inc[file join $root $path]"
        }
        if {$flat && ![regexp {^\s*\*} $line]} {
            regsub -all -nocase {\y(xdut)\.(xota)\.} $line {\1.\2_} line
        }
        append d "$line\n"
    }
    return $d
}

# Whether the netlist's mdac_core is flat (an extraction): no subcircuit ota in it.
proc blocks::flat_core {netlist_text} {
    expr {![regexp -line -nocase {^\s*\.subckt\s+ota\s} $netlist_text]}
}

# Starts the run NAME in DIR (deck written): ngspice in the background, its exit status in
# rc.txt and its CPU seconds in cpu.txt when it ends.
proc blocks::start {dir} {
    set sh [file join $dir run.sh]
    offset::write_file $sh "cd '$dir' || exit 1\n/usr/bin/time -o cpu.txt -f '%U %S'\
        ngspice -b run.sp > ngspice.log 2>&1\necho \$? > rc.tmp\nmv rc.tmp rc.txt\n"
    exec sh $sh >& /dev/null &
}

proc blocks::cpu {dir} {
    set f [file join $dir cpu.txt]
    if {[file readable $f] && [regexp {(?n)([0-9.]+) ([0-9.]+)\s*$} [offset::read_file $f] -> u s]} {
        return [expr {$u + $s}]
    }
    return -1
}

# Runs the three block decks at the corner of ENVD (blocks::environment) and returns the
# model's parameters as a dict in volts. The runs' folders, CPU times and readings go to
# blocks::last. Error when a run fails or its log does not give its figures.
proc blocks::measure {{envd {}}} {
    variable root
    variable decks
    variable parallel
    variable vref_v
    variable last
    if {$envd eq {}} {
        set envd [blocks::environment]
    }
    set init [offset::spiceinit [offset::read_file [dict get $envd header]] \
        [offset::read_file [file join $root signoff adc.toml]]]
    set flat [blocks::flat_core [offset::read_file [dict get $envd netlist]]]
    set pending {}
    foreach {name bench} $decks {
        set dir [file join [dict get $envd dir] $name]
        file delete -force $dir
        file mkdir $dir
        offset::write_file [file join $dir .spiceinit] $init
        offset::write_file [file join $dir run.sp] [blocks::run_deck $name \
            [offset::read_file [file join $root $bench]] [dict get $envd header] \
            [dict get $envd netlist] [dict get $envd corner] $flat]
        lappend pending $name $dir
    }
    # at most $parallel at once, in the order of $decks (the gain run, the longest, first)
    set running {}
    set done {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] / 2 < $parallel} {
            set running [concat $running [lrange $pending 0 1]]
            blocks::start [lindex $pending 1]
            set pending [lrange $pending 2 end]
        }
        after 500
        set still {}
        foreach {name dir} $running {
            if {[file exists [file join $dir rc.txt]]} {
                lappend done $name $dir
            } else {
                lappend still $name $dir
            }
        }
        set running $still
    }
    set last [dict create]
    set logs [dict create]
    foreach {name dir} $done {
        dict set last dir_$name $dir
        dict set last cpu_$name [blocks::cpu $dir]
        set log [file join $dir ngspice.log]
        dict set logs $name [expr {[file exists $log] ? [offset::read_file $log] : {}}]
        set rc [string trim [offset::read_file [file join $dir rc.txt]]]
        if {$rc ne "0"} {
            error "the $name run: ngspice exited with status $rc (see $log)"
        }
    }
    if {[catch {blocks::gain_params [dict get $logs gain]} g]} {
        error "the gain run: $g (see [dict get $last dir_gain]/ngspice.log)"
    }
    if {[catch {blocks::level_params [dict get $logs levels]} l]} {
        error "the levels run: $l (see [dict get $last dir_levels]/ngspice.log)"
    }
    if {[catch {blocks::noise_params [dict get $logs noise] [dict get $envd temp] \
            [dict get $g gain_a]} n]} {
        error "the noise run: $n (see [dict get $last dir_noise]/ngspice.log)"
    }
    dict set last gain $g
    dict set last noise $n
    set p [dict create]
    foreach k {gain_a gain_b dac_a dac_b offset_a_v offset_b_v cycle1_offset_v} {
        dict set p $k [dict get $g $k]
    }
    foreach k {level_hi_v level_lo_v level_zero_v} {
        dict set p $k [dict get $l $k]
    }
    dict set p vref_v $vref_v
    dict set p noise_v [dict get $n noise_v]
    return $p
}

proc blocks::main {argv} {
    variable keys
    variable last
    if {[llength $argv] != 0} {
        error "takes no arguments (its settings come from signoff: SIGNOFF_HEADER,\
            SIGNOFF_NETLIST, SIGNOFF_DIR)"
    }
    set envd [blocks::environment]
    puts "blocks: gain, levels and noise runs at [dict get $envd corner],\
        [dict get $envd temp] C"
    flush stdout
    set p [blocks::measure $envd]
    set total 0.0
    foreach name {gain levels noise} {
        set c [dict get $last cpu_$name]
        puts [format "blocks: %s run took %s CPU-s" $name \
            [expr {$c < 0 ? "unknown" : [format %.1f $c]}]]
        if {$c > 0} {set total [expr {$total + $c}]}
    }
    puts [format "blocks: the three runs took %.1f CPU-s" $total]
    set g [dict get $last gain]
    puts [format "blocks: the deck's own fits (DAC term g/2): gain_a1_hold %.6f, gain_b2_hold\
        %.6f, offset_a1_hold %+.2f uV, offset_b2_hold %+.2f uV, cycle1_offset %+.2f uV" \
        [dict get $g deck_gain_a1_hold] [dict get $g deck_gain_b2_hold] \
        [expr {1e6 * [dict get $g deck_offset_a1_hold_v]}] \
        [expr {1e6 * [dict get $g deck_offset_b2_hold_v]}] \
        [expr {1e6 * [dict get $g deck_cycle1_offset_v]}]]
    puts [format "blocks: set B's offset in cycles 4 and 6: %+.2f uV (the model takes cycle 2's)" \
        [expr {1e6 * [dict get $g offset_b_steady_v]}]]
    set n [dict get $last noise]
    puts [format "blocks: noise, an estimate: kT/C %.1f uV rms (C = %.1f fF a side), OTA %.1f uV\
        rms at the input (%.1f uV at OUT, closed loop -3 dB at %.1f MHz)" \
        [expr {1e6 * [dict get $n ktc_v]}] [expr {1e15 * [dict get $n cap_a_side_f]}] \
        [expr {1e6 * [dict get $n ota_v]}] [expr {1e6 * [dict get $n out_noise_v]}] \
        [expr {1e-6 * [dict get $n f3db_hz]}]]
    set f [file join [dict get $envd dir] model_params.txt]
    blocks::write_params $f $p "corner [dict get $envd corner], [dict get $envd temp] C;\
        runs in [dict get $envd dir]: gain, levels, noise"
    blocks::read_params $f
    puts "blocks: parameters written to $f"
    foreach k $keys {
        puts [format "model_%s = %.9g" $k [dict get $p $k]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {blocks::main $argv} msg]} {
        puts stderr "blocks: FAILED: $msg"
        exit 1
    }
    exit 0
}
