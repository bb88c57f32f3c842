# Tolvern -- records_collect: collects the model's records of three corners into doc/records.md
#   tclsh model/records_collect.tcl OUTDIR MDFILE [CORNERS]
# OUTDIR: the folder of `signoff sim model/records.toml records --out OUTDIR`, searched for
# each corner's records.txt, levels.csv and sndr_amplitude.csv (written by model/records.tcl
# in its $SIGNOFF_DIR); MDFILE: the markdown written (generated, says so); CORNERS: comma
# separated, tt,ss_cold,ff_hot if not given. Error when a corner's records are missing, twice
# there, garbled, or made with other settings than the others'. The plots it links to are
# made by model/plot_records.py. Tests: tests/records.test.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches residue.tcl]

namespace eval records_collect {
    # records.txt: the run's words, then numbers (the settings, the figures, the parameters)
    variable words {corner temp_c date commit}
    variable settings {setting_per_code setting_beyond_lsb setting_n setting_cycles
        setting_amp_dbfs setting_move_v setting_seed setting_fin_hz}
    # figure, unit, what it is, printf format (the summary's rows)
    variable figures {
        sndr_db        dB    "SNDR, sine near full scale"               %.2f
        sfdr_db        dB    "SFDR, sine near full scale"               %.2f
        enob_bits      bit   "ENOB, (SNDR - 1.76) / 6.02"              %.2f
        signal_dbfs    dBFS  "the sine as converted"                    %.3f
        spur_bin       bin   "the largest spur's bin"                   %.0f
        sndr_peak_db   dB    "best SNDR over the amplitude sweep"       %.2f
        inl_lsb        LSB   "worst end-point INL, absolute"            %.3f
        inl_worst_lsb  LSB   "worst end-point INL, signed"              %+.3f
        inl_transition code  "at the lower edge of code"                %.0f
        dnl_lsb        LSB   "worst DNL, absolute"                      %.3f
        dnl_worst_lsb  LSB   "worst DNL, signed"                        %+.3f
        dnl_code       code  "of code"                                  %.0f
        inl_static_lsb LSB   "worst INL, absolute, noise off"           %.3f
        dnl_static_lsb LSB   "worst DNL, absolute, noise off"           %.3f
        missing_codes  codes "missing codes, levels as measured"        %.0f
        missing_codes_worst codes "most missing codes, one level moved 100 mV" %.0f
        dnl_moved_lsb  LSB   "worst DNL, one level moved 100 mV"        %.3f
        noise_uv       uV    "input-referred noise rms (estimate)"      %.1f
        block_cpu_s    s     "CPU of the block runs"                    %.0f
        model_s        s     "wall time of the model runs"              %.0f
    }
    # the model's parameters, as in model/blocks.tcl (blocks::keys), with their display
    variable params {
        gain_a          1     %.6f
        gain_b          1     %.6f
        dac_a           1     %.6f
        dac_b           1     %.6f
        offset_a_v      1e6   %+.1f
        offset_b_v      1e6   %+.1f
        cycle1_offset_v 1e6   %+.1f
        level_hi_v      1e3   %+.2f
        level_lo_v      1e3   %+.2f
        level_zero_v    1e3   %+.2f
        vref_v          1     %.3f
        noise_v         1e6   %.1f
    }
}

# A finite decimal number (the project's one reader, benches/residue.tcl).
proc records_collect::num {what v} {
    residue::check_number $what $v
}

proc records_collect::read_file {f} {
    if {![file readable $f]} {error "cannot read $f"}
    set fh [open $f]
    set t [read $fh]
    close $fh
    return $t
}

# records.txt (its text) as a dict: each word and number once, all of them there. Error on
# a line that is not "name = value" (after '#' comments and blank lines), an unknown or
# repeated name, a number that is not one, or a missing name.
proc records_collect::parse_records {text {what records.txt}} {
    variable words
    variable settings
    variable figures
    variable params
    set nums $settings
    foreach {k - - -} $figures {lappend nums $k}
    foreach {k - -} $params {lappend nums param_$k}
    set d [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*(#.*)?$} $line]} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> k v]} {
            error "$what:$n: not \"name = value\": \"$line\""
        }
        if {[dict exists $d $k]} {error "$what:$n: $k given twice"}
        if {$k in $words} {
            dict set d $k $v
        } elseif {$k in $nums} {
            dict set d $k [records_collect::num "$what:$n: $k" $v]
        } else {
            error "$what:$n: unknown name $k"
        }
    }
    foreach k [concat $words $nums] {
        if {![dict exists $d $k]} {error "$what: $k missing"}
    }
    return $d
}

# The rows of a CSV file's text (records.tcl's: '#' lines first, then HEADER, then rows)
# as lists of fields, each row with the header's count. Error on another header, a row of
# another width, or no row.
proc records_collect::parse_csv {text header what} {
    set rows {}
    set seen 0
    set n 0
    foreach line [split [string trimright $text \n] \n] {
        incr n
        if {[string index $line 0] eq "#"} continue
        if {!$seen} {
            if {$line ne $header} {error "$what:$n: header \"$line\", not \"$header\""}
            set seen 1
            continue
        }
        set f [split $line ,]
        if {[llength $f] != [llength [split $header ,]]} {
            error "$what:$n: [llength $f] fields, not [llength [split $header ,]]"
        }
        lappend rows $f
    }
    if {!$seen} {error "$what: no header \"$header\""}
    if {[llength $rows] == 0} {error "$what: no rows"}
    return $rows
}

# levels.csv: {label missing dnl_lsb} rows, the label one of level_(hi|lo|zero)_v(+|-)X.
proc records_collect::parse_levels {text {what levels.csv}} {
    set out {}
    foreach r [records_collect::parse_csv $text moved,missing,missing_codes,dnl_lsb $what] {
        lassign $r label miss codes dnl
        if {![regexp {^level_(hi|lo|zero)_v[-+][0-9.]+$} $label]} {
            error "$what: no moved level \"$label\""
        }
        if {![regexp {^(0|[1-9][0-9]{0,2})$} $miss]} {error "$what: $label: missing \"$miss\""}
        lappend out [list $label $miss [records_collect::num "$what: $label dnl" $dnl]]
    }
    return $out
}

# sndr_amplitude.csv: {amp_dbfs signal_dbfs sndr_db sfdr_db} rows of numbers.
proc records_collect::parse_sweep {text {what sndr_amplitude.csv}} {
    set out {}
    foreach r [records_collect::parse_csv $text amp_dbfs,signal_dbfs,sndr_db,sfdr_db $what] {
        lappend out [lmap v $r {records_collect::num "$what: a field" $v}]
    }
    return $out
}

# The folders under DIR holding a records.txt, depth first, sorted.
proc records_collect::find {dir} {
    set out {}
    if {[file exists [file join $dir records.txt]]} {lappend out $dir}
    foreach d [lsort [glob -nocomplain -types d -directory $dir *]] {
        lappend out {*}[records_collect::find $d]
    }
    return $out
}

# Every corner's records under OUTDIR: a dict corner -> {records levels sweep dir}. Error
# on a corner of CORNERS missing or found twice, or settings that differ between corners.
proc records_collect::collect {outdir corners} {
    if {![file isdirectory $outdir]} {error "no folder $outdir"}
    set all [dict create]
    foreach d [records_collect::find $outdir] {
        set f [file join $d records.txt]
        set r [records_collect::parse_records [records_collect::read_file $f] $f]
        set c [dict get $r corner]
        if {$c ni $corners} continue
        if {[dict exists $all $c]} {
            error "corner $c's records twice: [dict get $all $c dir] and $d"
        }
        set lv [records_collect::parse_levels \
            [records_collect::read_file [file join $d levels.csv]] [file join $d levels.csv]]
        set sw [records_collect::parse_sweep \
            [records_collect::read_file [file join $d sndr_amplitude.csv]] \
            [file join $d sndr_amplitude.csv]]
        dict set all $c [dict create records $r levels $lv sweep $sw dir $d]
    }
    foreach c $corners {
        if {![dict exists $all $c]} {error "no records of corner $c under $outdir"}
    }
    variable settings
    set first [lindex $corners 0]
    foreach c $corners {
        foreach k $settings {
            if {[dict get $all $c records $k] != [dict get $all $first records $k]} {
                error "$k differs between $first and $c"
            }
        }
    }
    return $all
}

proc records_collect::fmt {f v} {
    set s [format $f $v]
    # no "-0" in a table
    if {[regexp {^-0(\.0*)?$} $s]} {set s [string range $s 1 end]}
    return $s
}

# The markdown of the collected records ALL (records_collect::collect) of CORNERS, from
# OUTDIR (named in the text).
proc records_collect::markdown {all corners outdir} {
    variable figures
    variable params
    set first [dict get $all [lindex $corners 0] records]
    set s [dict get $all [lindex $corners 0] records]
    set per [format %.0f [dict get $s setting_per_code]]
    set beyond [format %.0f [dict get $s setting_beyond_lsb]]
    set n [format %.0f [dict get $s setting_n]]
    set cyc [format %.0f [dict get $s setting_cycles]]
    set t "# Tolvern -- records: the model's linearity and spectrum at [join $corners {, }]\n\n"
    append t "Generated by model/records_collect.tcl from the runs in `$outdir` (`signoff sim\
        model/records.toml records --corner [join $corners ,] --out $outdir`); do not edit. Every figure here is from the real-number model (model/tolvern_model.sv\
        with the sequencer's RTL, in Icarus) with the corner's parameters from its block\
        simulations (model/blocks.tcl: the MDAC gain deck on the drawn core's extraction, the\
        comparator levels, the OTA's noise); none is from a converter run on transistors.\
        noise_v is an estimate (the OTA's .noise and kT/C), drawn by the model as Gaussian\
        noise at the input, seed [format %.0f [dict get $s setting_seed]].\n\n"
    append t "Each corner's run (model/records.tcl under `signoff sim model/records.toml\
        records`): the block runs; a ramp of $per samples a code from $beyond LSB below\
        the range to $beyond LSB above it ([expr {(512 + 2 * $beyond) * $per}] conversions),\
        code-density DNL and end-point INL, with the noise on and again off (the static\
        figures); the ramp again with each comparator level moved\
        [records_collect::fmt %.0f [expr {1000 * [dict get $s setting_move_v]}]] mV either way;\
        a coherent sine of $n samples, $cyc periods\
        ([records_collect::fmt %.4g [expr {[dict get $s setting_fin_hz] / 1e3}]] kHz at\
        250 kS/s), no window, at [dict get $s setting_amp_dbfs] dBFS, SNDR and SFDR over\
        bins 1 to [expr {$n / 2}]; the same sine over the amplitudes below.\n\n"
    append t "| corner | temperature | run (UTC) | working tree | block runs | model runs |\n"
    append t "|---|---|---|---|---|---|\n"
    foreach c $corners {
        set r [dict get $all $c records]
        set temp [dict get $r temp_c]
        append t "| $c | [expr {[string is double -strict $temp] ? "[records_collect::fmt %.0f $temp] C" : $temp}]\
            | [dict get $r date] | [dict get $r commit] |\
            [expr {[dict get $r block_cpu_s] > 0 ? "[records_collect::fmt %.0f [dict get $r block_cpu_s]] CPU-s" : "none (parameters from a file)"}] |\
            [records_collect::fmt %.0f [dict get $r model_s]] s |\n"
    }
    append t "\n## Figures (model)\n\n"
    append t "| figure | unit | [join $corners { | }] |\n|---|---|[string repeat ---| [llength $corners]]\n"
    foreach {k unit about f} $figures {
        if {$k in {block_cpu_s model_s}} continue
        append t "| $k: $about | $unit |"
        foreach c $corners {append t " [records_collect::fmt $f [dict get $all $c records $k]] |"}
        append t "\n"
    }
    append t "\nThe ramp resolves 1/$per LSB of DNL; with the noise on, the worst DNL and INL\
        hold the noisy ramp's spread as well, the static ones (noise off) the block\
        parameters' own. The specification's rows on the model belong to the sign-off's model\
        bench; this record prints the like figures of its own runs and judges nothing: no\
        missing code with each comparator level moved 100 mV either way\
        (missing_codes_worst), and the stretch row, SNDR of at least 53 dB for a\
        near-full-scale sine (sndr_db).\n"
    append t "\n## Parameters from the block runs\n\n"
    append t "| parameter | unit | [join $corners { | }] |\n|---|---|[string repeat ---| [llength $corners]]\n"
    foreach {k scale f} $params {
        set unit [dict get {1 {} 1e3 mV 1e6 uV} $scale]
        if {$k eq "vref_v"} {set unit V}
        append t "| $k | $unit |"
        foreach c $corners {
            append t " [records_collect::fmt $f [expr {$scale * [dict get $all $c records param_$k]}]] |"
        }
        append t "\n"
    }
    append t "\n## The ramp with one comparator level moved\n\n"
    append t "Missing codes (worst DNL in LSB).\n\n"
    append t "| moved | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
    set labels [lmap row [dict get $all [lindex $corners 0] levels] {lindex $row 0}]
    foreach label $labels {
        regexp {^(.*_v)(.*)$} $label -> lv mv
        append t "| $lv $mv V |"
        foreach c $corners {
            set row [lsearch -inline -index 0 [dict get $all $c levels] $label]
            if {$row eq {}} {error "corner $c has no ramp with $label"}
            append t " [lindex $row 1] ([records_collect::fmt %.3f [lindex $row 2]]) |"
        }
        append t "\n"
    }
    append t "\n## SNDR against amplitude\n\n"
    append t "SNDR in dB (SFDR in dB).\n\n"
    append t "| amplitude (dBFS) | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
    set amps [lmap row [dict get $all [lindex $corners 0] sweep] {lindex $row 0}]
    foreach a $amps {
        append t "| [records_collect::fmt %g $a] |"
        foreach c $corners {
            set row {}
            foreach x [dict get $all $c sweep] {
                if {[lindex $x 0] == $a} {set row $x}
            }
            if {$row eq {}} {error "corner $c has no sine at $a dBFS"}
            append t " [records_collect::fmt %.2f [lindex $row 2]] ([records_collect::fmt %.1f [lindex $row 3]]) |"
        }
        append t "\n"
    }
    set c0 [lindex $corners 0]
    append t "\n## Plots\n\n"
    append t "Made by model/plot_records.py from the same runs; each names its corner and run.\n\n"
    append t "!\[INL and DNL at $c0\](records_inl_dnl_$c0.png)\n\n"
    append t "!\[Spectrum at $c0\](records_spectrum_$c0.png)\n\n"
    append t "!\[SNDR against amplitude at [join $corners {, }]\](records_sndr_amplitude.png)\n"
    return $t
}

proc records_collect::main {argv} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        error "usage: tclsh model/records_collect.tcl OUTDIR MDFILE \[CORNERS\]"
    }
    lassign $argv outdir md corners
    if {$corners eq {}} {set corners tt,ss_cold,ff_hot}
    set corners [split $corners ,]
    set all [records_collect::collect $outdir $corners]
    set text [records_collect::markdown $all $corners $outdir]
    set fh [open $md w]
    puts -nonewline $fh $text
    close $fh
    puts "records_collect: [join $corners {, }] from $outdir written to $md"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {records_collect::main $argv} msg]} {
        puts stderr "records_collect: FAILED: $msg"
        exit 1
    }
    exit 0
}
