# Tolvern -- model bench: the real-number model held to the transistors at one corner
# Command bench of the sign-off (tclsh model/bench.tcl, no arguments), run once a corner; it
# needs SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, and build/rtl/tolvern_seq.vvp
# (make views). Tolvern architecture, section Sign-off (the model bench); Tolvern
# specification, rows model agreement and no missing code.
#
# 1. Block runs at this corner, through the corner's header and netlist (model/blocks.tcl):
#    each set's gain, DAC step and offset, the cycle-1 offset, the three comparator levels,
#    and an estimate of the input-referred noise. Written to $SIGNOFF_DIR/model_params.txt.
# 2. The ten DC points on the whole converter, transistors (benches/dc_codes.sp, the same
#    deck and inputs as the dc_codes row, here through this run's header and netlist), side
#    by side with the block runs.
# 3. The model in Icarus (model/tolvern_model.sv around rtl/tolvern_seq.sv) with those
#    parameters:
#    agree_lsb      worst |model - transistors| over the ten points; the model without noise,
#                   as the transient's devices are silent
#    missing_codes  the worst count of missing codes (1..510) over six ramps of 16 samples a
#                   code, each comparator level (the upper, the lower, and the upper one's
#                   level zero for b9) moved 100 mV up and down in turn; without noise (the
#                   static transfer)
#    inl_lsb, dnl_lsb  worst |INL| and |DNL| of the ramp with the levels as measured
#    sndr_db, sfdr_db  a coherent sine of 4096 samples at -0.5 dBFS, 1021 cycles, with the
#                   noise estimate (stretch row)
# Each figure's line says whether it is model, transistor or estimated. Any failure prints
# "model: FAILED: reason" on stderr and exits 1.

set here [file dirname [file normalize [info script]]]
source [file join $here blocks.tcl]
source [file join $here model.tcl]
source [file join $here measure.tcl]

namespace eval mbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the comparator levels' move of the row (Tolvern specification, binding rows)
    variable move_v 0.1
    variable ramp_per_code 16
    variable ramp_beyond_lsb 4
    variable sine_n 4096
    variable sine_cycles 1021
    variable sine_dbfs -0.5
    variable seed 1
}

# The ten-point run's deck: benches/dc_codes.sp through this run's header and netlist, its
# sequencer view a copy in DIR with the project's path in place of $ROOT.
proc mbench::ten_deck {envd dir} {
    variable root
    set seq [string map [list {$ROOT} $root] \
        [offset::read_file [file join $root spice tolvern_seq_cosim.spice]]]
    offset::write_file [file join $dir tolvern_seq_cosim.spice] $seq
    set d [blocks::run_deck ten [offset::read_file [file join $root benches dc_codes.sp]] \
        [dict get $envd header] [dict get $envd netlist] [dict get $envd corner] 0]
    set from ".include [file join $root spice tolvern_seq_cosim.spice]"
    if {[string first $from $d] < 0} {
        error "benches/dc_codes.sp no longer includes spice/tolvern_seq_cosim.spice"
    }
    return [string map [list $from ".include [file join $dir tolvern_seq_cosim.spice]"] $d]
}

# The transistors' codes of the ten points from the run's log (its text): a list of ten
# codes in input order. Error on a stopped run, a count of VALID errors or unread values
# other than 0, or a conversion line missing, repeated or garbled.
proc mbench::ten_codes {text} {
    if {[string trim $text] eq {}} {error "empty ngspice log"}
    if {[regexp -nocase {timestep too small} $text]} {error "ngspice stopped: timestep too small"}
    foreach k {valid_errors unread_values} {
        if {![regexp -line "^$k = (\\S+)\\s*$" $text -> v]} {error "no line '$k = ...'"}
        if {[residue::check_number $k $v] != 0} {error "$k = $v"}
    }
    set codes [dict create]
    foreach line [split $text \n] {
        if {![string match "conversion *" $line]} continue
        if {![regexp {^conversion (\d+): code (\d+), ideal (\d+) } $line -> n c i]} {
            error "garbled line: $line"
        }
        scan $n %d n
        if {[dict exists $codes $n]} {error "conversion $n printed twice"}
        dict set codes $n [list [residue::check_code "conversion $n" $c] \
            [residue::check_code "conversion $n ideal" $i]]
    }
    set out {}
    for {set n 0} {$n < 10} {incr n} {
        if {![dict exists $codes $n]} {error "conversion $n not printed"}
        lappend out [dict get $codes $n]
    }
    if {[dict size $codes] != 10} {error "[dict size $codes] conversions printed, not 10"}
    return $out
}

# Worst |a - b| over two lists of codes of one length.
proc mbench::worst_diff {a b} {
    if {[llength $a] != [llength $b] || [llength $a] == 0} {
        error "code lists of [llength $a] and [llength $b] codes"
    }
    set w 0
    foreach x $a y $b {
        set d [expr {abs($x - $y)}]
        if {$d > $w} {set w $d}
    }
    return $w
}

proc mbench::main {argv} {
    variable root
    variable move_v
    variable ramp_per_code
    variable ramp_beyond_lsb
    variable sine_n
    variable sine_cycles
    variable sine_dbfs
    variable seed
    if {[llength $argv] != 0} {
        error "takes no arguments (its settings come from signoff: SIGNOFF_HEADER,\
            SIGNOFF_NETLIST, SIGNOFF_DIR)"
    }
    set envd [blocks::environment]
    set vvp [file join $root build rtl tolvern_seq.vvp]
    if {![file readable $vvp]} {error "no sequencer $vvp (make views builds it)"}
    set corner [dict get $envd corner]
    puts "model: corner $corner, [dict get $envd temp] C"

    # the ten points on transistors, started first (the longest run)
    set tdir [file join [dict get $envd dir] ten]
    file delete -force $tdir
    file mkdir $tdir
    offset::write_file [file join $tdir .spiceinit] [offset::spiceinit \
        [offset::read_file [dict get $envd header]] \
        [offset::read_file [file join $root signoff adc.toml]]]
    offset::write_file [file join $tdir run.sp] [mbench::ten_deck $envd $tdir]
    blocks::start $tdir
    puts "model: ten DC points on the whole converter (transistors) started in $tdir"
    flush stdout

    # the block runs meanwhile
    set p [blocks::measure $envd]
    set pf [file join [dict get $envd dir] model_params.txt]
    blocks::write_params $pf $p "corner $corner, [dict get $envd temp] C; block runs in\
        [dict get $envd dir] (gain, levels, noise)"
    set p [blocks::read_params $pf]
    foreach name {gain levels noise} {
        puts [format "model: block run %s took %.1f CPU-s" $name [dict get $blocks::last cpu_$name]]
    }
    puts "model: parameters from this corner's block runs (transistors; noise_v an estimate):"
    foreach k $blocks::keys {
        puts [format "model:   %s = %.9g" $k [dict get $p $k]]
    }
    flush stdout

    # the model
    set mdir [file join [dict get $envd dir] model]
    set mvvp [model::compile $mdir]
    dict set p seed $seed
    set quiet [dict replace $p noise_v 0.0]
    set dc [model::run $mvvp $quiet [model::dc_points] [file join $mdir dc]]
    set ramp [model::ramp $ramp_per_code $ramp_beyond_lsb]
    set r0 [model::run $mvvp $quiet $ramp [file join $mdir ramp]]
    set lin [measure::inl_dnl $r0]
    set worst_missing 0
    foreach {k sign} {level_hi_v 1 level_hi_v -1 level_lo_v 1 level_lo_v -1 level_zero_v 1
            level_zero_v -1} {
        set moved [dict replace $quiet $k [expr {[dict get $p $k] + $sign * $move_v}]]
        set codes [model::run $mvvp $moved $ramp [file join $mdir ramp_$k$sign]]
        set m [measure::missing_codes $codes]
        puts [format "model: ramp with %s moved %+.0f mV: %d missing codes %s" $k \
            [expr {1000 * $sign * $move_v}] [dict get $m count] [lrange [dict get $m codes] 0 9]]
        if {[dict get $m count] > $worst_missing} {set worst_missing [dict get $m count]}
    }
    set sine [model::sine $sine_n $sine_cycles $sine_dbfs 0.0]
    set s [measure::sndr_db [model::run $mvvp $p $sine [file join $mdir sine]] $sine_cycles]

    # the transistors' ten points
    while {![file exists [file join $tdir rc.txt]]} {after 1000}
    set log [file join $tdir ngspice.log]
    set text [expr {[file exists $log] ? [offset::read_file $log] : {}}]
    set rc [string trim [offset::read_file [file join $tdir rc.txt]]]
    puts [format "model: the ten-point run took %.0f CPU-s" [blocks::cpu $tdir]]
    if {[catch {mbench::ten_codes $text} ten]} {
        error "the ten-point run: $ten (see $log)"
    }
    if {$rc ne "0"} {error "the ten-point run: ngspice exited with status $rc (see $log)"}
    set tcodes {}
    foreach t $ten {lappend tcodes [lindex $t 0]}
    foreach v [model::dc_points] t $ten m $dc {
        puts [format "model: %+.6f V: transistors %d, model %d, ideal %d" $v [lindex $t 0] $m \
            [lindex $t 1]]
    }
    puts "model: agree_lsb is model against transistors; missing_codes, inl_lsb, dnl_lsb are\
        model (no noise); sndr_db and sfdr_db are model with the noise estimate"
    puts "agree_lsb = [mbench::worst_diff $dc $tcodes]"
    puts "missing_codes = $worst_missing"
    puts [format "inl_lsb = %.4f" [dict get $lin inl_max]]
    puts [format "dnl_lsb = %.4f" [dict get $lin dnl_max]]
    puts [format "sndr_db = %.3f" [dict get $s sndr_db]]
    puts [format "sfdr_db = %.3f" [dict get $s sfdr_db]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mbench::main $argv} msg]} {
        puts stderr "model: FAILED: $msg"
        exit 1
    }
    exit 0
}
