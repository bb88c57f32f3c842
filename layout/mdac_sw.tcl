# Tolvern -- mdac_sw: the MDAC's switches drawn in Magic, transmission gates in four bands of columns
# Run from the worktree root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mdac_sw.tcl
# Writes build/layout/mdac_sw.mag (and its device subcells) and build/layout/mdac_sw.gds.
#
# One column for each capacitor node, under the cap_array pin it joins: a Metal3 line
# from the top edge down through the column, and the node's switches stacked in it, one
# in each band. Sizes and fingers are the schematic's (mdac_sw in xschem/typeout.tcl).
#   x (um)  16.05 TAP, 22.85 TAN, 29.75 TBP, 36.55 TBN   summing nodes, left
#           40.05..43.05 the unity-gain idle switches
#           43.35 a VSS line (Metal3, full height) between them and the bottom plates
#           44.35 + 4.1 i: BSAP BFAP BSAN BFAN BSBP BFBP BSBN BFBN   bottom plates, right
# Bands, top to bottom (the top one is flipped, rails shared, VSS on both edges):
#   T1  VIN sampling (A), crossed OUT sampling (B); top plates of A to VCMI; off OUTN-SUMP
#   T2  OUT sampling and feedback (A, B); A's top plates to SUMP/SUMN; idle OUTP-SUMP
#   T3  the DAC's VREFP pmos and VREFN nmos (A, B); top plates of B to VCMI; off OUTP-SUMN
#   T4  the DAC's VCM and Cf's reset (A, B); B's top plates to SUMP/SUMN; idle OUTN-SUMN
# The two off switches (gates on the rails) are the idle switches mirrored across the
# shared VDD rail, in the same column: their OUT-to-summing-node wiring capacitance is
# crossed, so it cancels the idle switches' in the differential gain.
# In each band: a VSS rail with substrate ties, the nmos gate tracks (Metal2), the nmos
# row, the pmos row in an N-well, the pmos gate tracks, a VDD rail with well ties. Each
# gate joins its track by a Metal3 stub. The buses run in Metal4 over the devices. The
# summing nodes (TAP..TBN, SUMP, SUMN) and VCMI stay left of x = 42.55, OUT and the other
# buses right of it, the bottom plates right of a VSS line at 43.35: no OUT or bottom-plate
# wire crosses or runs beside a summing wire; the idle switch is the one place where OUT
# and a summing node meet (with their off copies). Extracted with Magic (capacitance only,
# the drawn core): summing node to OUT or to a bottom plate at most 0.05 fF, except across
# the idle switches, SUMP-OUTP 0.629 fF and SUMN-OUTN 0.629 fF (the contact strips at 40 %
# coverage about 0.33 fF of that), a feedback capacitance beside Cf, met by the off copies'
# SUMP-OUTN 0.632 fF and SUMN-OUTP 0.610 fF. Without the copies the core's gain at tt was
# 1.9954 (set A) and 1.9906 (set B); with them 2.0004 and 1.9997.
# Checked: the kit's KLayout DRC clean, LVS against the schematic netlist a match
# (80 devices, 62 ports); antenna and density rules not run.
#
# Pins: capacitor nodes on the top edge (Metal3, 1 um wide, at the x above); the summing
# controls, SUMP, SUMN, VCMI and VDD (Metal2, 2 x 2 um) on the left edge; the other
# controls and VINP VINN VREFP VREFN VCM OUTP OUTN on the right edge; controls on Metal2
# and buses on Metal3, 1 x 1 um; VSS the Metal1 rails (2 um) along the bottom and top edges.

# any error stops the run with a non-zero exit (Magic alone would exit 0)
if {![info exists ::mdac_sw_inner]} {
    set ::mdac_sw_inner 1
    if {[catch {source [info script]} err]} { puts stderr "mdac_sw.tcl: $err"; exit 1 }
    exit 0
}

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set out [file join [pwd] build layout]
file mkdir $out
cd $out


# ---------------------------------------------------------------- bands (um)
# band-local y: 0 at the VSS rail's centre line, HB at the VDD rail's
set HB 14.0
# band: flipped?, global y of its local 0
array set band {T4 {0 1.4} T3 {1 29.4} T2 {0 29.4} T1 {1 57.4}}
set H 58.8
proc gy {b y} {
    global band
    lassign $band($b) fl y0
    return [expr {$fl ? $y0 - $y : $y0 + $y}]
}
# a rectangle in band-local y
proc BR {b layer x1 y1 x2 y2} { R $layer $x1 [gy $b $y1] $x2 [gy $b $y2] }
set NSLOT {1.1 1.6 2.1 2.6}        ;# nmos gate tracks
set PSLOT {11.4 11.9 12.4 12.9}    ;# pmos gate tracks
set BSLOT {4.15 5.4 6.65 7.9}      ;# buses (Metal4)
set YN  4.405                      ;# nmos origin (diffusion 3.5..5.5)
set YP4 8.595                      ;# pmos w 4 origin (diffusion 6.5..10.5)
set YP2 7.595                      ;# pmos w 2 origin (diffusion 6.5..8.5)

# ---------------------------------------------------------------- columns
set W 83.15
array set col {}
foreach {n x w} {TAP 15.55 6.8  TAN 22.35 6.9  TBP 29.25 6.8  TBN 36.05 4.0  IDLE 40.05 3.0} {
    set col($n) [list $x $w]
}
set i 0
foreach n {BSAP BFAP BSAN BFAN BSBP BFBP BSBN BFBN} {
    set col($n) [list [expr {43.85 + 4.1*$i}] 4.1]
    incr i
}
proc cxl {c} { global col; return [expr {[lindex $col($c) 0] + 0.5}] }          ;# left line
proc cxr {c} { global col; lassign $col($c) x w; return [expr {$x + $w - 0.5}] } ;# right line
proc cxd {c} { global col; lassign $col($c) x w; return [expr {$x + ($w > 3.5 ? 2.05 : 1.5)}] }

# ---------------------------------------------------------------- devices
cellname rename "(UNNAMED)" mdac_sw
load mdac_sw
box values 0 0 0 0
set devcell {}
proc device {type w nf cov} {
    global devcell
    set key $type,$w,$nf,$cov
    if {![dict exists $devcell $key]} {
        set tc [expr {$type eq "pmos"}]
        dict set devcell $key [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l 0.13 \
            nf $nf m 1 guard 0 conn_gates 1 topc $tc botc [expr {!$tc}] \
            viagate 0 viasrc 0 viadrn 0 diffcov $cov]
    }
    return [dict get $devcell $key]
}
# place a device with its origin at (x, band-local y); flipped bands mirror it
proc place {b type w nf x y {cov 100}} {
    global band
    set c [device $type $w $nf $cov]
    load mdac_sw
    set fl [lindex $band($b) 0]
    if {$fl} {
        getcell $c v child 0 0 parent [f $x]um [f [gy $b $y]]um
    } else {
        getcell $c child 0 0 parent [f $x]um [f [gy $b $y]]um
    }
}
# strip x of a device with nf fingers: even strips are one terminal (X), odd ones the other (Y)
proc strips {nf parity} {
    set xs {}
    for {set i $parity} {$i <= $nf} {incr i 2} { lappend xs [expr {($i - $nf/2.0) * 0.51}] }
    return $xs
}
# Metal2 bar joining the strips of one terminal at band-local y, from line x xa
proc bar {b x0 nf parity y xa {hh 0.13}} {
    set xs {}
    foreach s [strips $nf $parity] {
        set sx [expr {$x0 + $s}]
        BR $b via1 [expr {$sx-0.1}] [expr {$y-0.1}] [expr {$sx+0.1}] [expr {$y+0.1}]
        lappend xs $sx
    }
    set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, $xa - 0.15)}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $xa + 0.15)}]
    BR $b metal2 $x1 [expr {$y-$hh}] $x2 [expr {$y+$hh}]
    BR $b via2 [expr {$xa-0.1}] [expr {$y-0.1}] [expr {$xa+0.1}] [expr {$y+0.1}]
}
# gate: a pad on the gate bar (bar at band-local yb1..yb2), Via1, Via2, a Metal3 stub to
# the gate track at y slot
proc gate {b x yb1 yb2 down slot} {
    if {$down} {
        BR $b metal1 [expr {$x-0.15}] [expr {$yb1-0.2}] [expr {$x+0.15}] $yb2
        set yv [expr {$yb1-0.05}]
    } else {
        BR $b metal1 [expr {$x-0.15}] $yb1 [expr {$x+0.15}] [expr {$yb2+0.2}]
        set yv [expr {$yb2+0.05}]
    }
    BR $b via1 [expr {$x-0.1}] [expr {$yv-0.1}] [expr {$x+0.1}] [expr {$yv+0.1}]
    BR $b metal2 [expr {$x-0.25}] [expr {$yv-0.15}] [expr {$x+0.25}] [expr {$yv+0.15}]
    BR $b via2 [expr {$x-0.1}] [expr {$yv-0.1}] [expr {$x+0.1}] [expr {$yv+0.1}]
    BR $b metal3 [expr {$x-0.15}] [expr {min($yv,$slot)-0.15}] [expr {$x+0.15}] [expr {max($yv,$slot)+0.15}]
    BR $b via2 [expr {$x-0.1}] [expr {$slot-0.1}] [expr {$x+0.1}] [expr {$slot+0.1}]
}
# a Metal3 line at x between band-local y1 and y2, with a Via3 to the bus at slot y
proc yline {b x y1 y2 slot} {
    set lo [expr {min($y1,$y2,$slot) - 0.15}]
    set hi [expr {max($y1,$y2,$slot) + 0.15}]
    BR $b metal3 [expr {$x-0.2}] $lo [expr {$x+0.2}] $hi
    if {$slot ne ""} {
        BR $b via3 [expr {$x-0.1}] [expr {$slot-0.1}] [expr {$x+0.1}] [expr {$slot+0.1}]
    }
}

# record of tracks: gate net -> list of {band slot-y xmin xmax}; bus net -> same
set gtrk {}
set btrk {}
proc use {var net b y x} {
    upvar #0 $var d
    set key $net,$b,$y
    if {[dict exists $d $key]} {
        lassign [dict get $d $key] x1 x2
        dict set d $key [list [expr {min($x1,$x)}] [expr {max($x2,$x)}]]
    } else {
        dict set d $key [list $x $x]
    }
}

# X-node line extents per column (band-local y of the bars it must reach)
set xreach {}
proc xbar {c b y} {
    global xreach
    dict lappend xreach $c [gy $b $y]
}

# a cell: nmos and pmos between node X (left line) and node Y (right line or, for the
# DAC, one line for each device's own bus)
#   kind mid|big|small: transmission gate, gate G on the nmos, G_N on the pmos
#   kind idle: the small one with its contacts over 40 % of the fingers' width: the
#     switch between OUT and a summing node, whose drain-to-source coupling (mostly the
#     contact strips side by side, 0.27 fF a finger at full coverage, extracted) adds to Cf
#   kind off: the idle one drawn alike, its nmos gate on the VSS rail and its pmos gate on
#     the VDD rail (Metal1 from the gate pad): the crossed copy that cancels that coupling
#   kind dac: pmos to bus YP (gate GP), nmos to bus YN (gate GN)
proc cell {b c kind xnode ynode g gn {ynode2 ""}} {
    global NSLOT PSLOT BSLOT YN YP4 YP2 HB bslot gslot
    switch $kind {
        mid   { set nfn 2; set wp 4.0; set nfp 2 }
        big   { set nfn 4; set wp 4.0; set nfp 4 }
        small { set nfn 1; set wp 2.0; set nfp 2 }
        idle  { set nfn 1; set wp 2.0; set nfp 2 }
        off   { set nfn 1; set wp 2.0; set nfp 2 }
        dac   { set nfn 2; set wp 2.0; set nfp 4 }
    }
    set xd [cxd $c]; set xl [cxl $c]; set xr [cxr $c]
    set yp [expr {$wp == 4.0 ? $YP4 : $YP2}]
    set cov [expr {$kind in {idle off} ? 40 : 100}]
    place $b nmos 2.0 $nfn $xd $YN $cov
    place $b pmos $wp $nfp $xd $yp $cov
    # bars: nmos X +0.6, Y -0.4; pmos w 4 X +1.0, Y -1.0; pmos w 2 X +0.35, Y -0.55;
    # at 40 % coverage 0.215 either side of the diffusion's centre, 0.21 um high
    set ynx [expr {$YN + 0.6}]; set yny [expr {$YN - 0.4}]
    set hh 0.13
    if {$cov < 100} {
        set hh 0.105
        set ynx [expr {$YN + 0.095 + 0.215}]; set yny [expr {$YN + 0.095 - 0.215}]
        set ypx [expr {$yp - 0.095 + 0.215}]; set ypy [expr {$yp - 0.095 - 0.215}]
        set gb1 [expr {$yp + 1.045}]; set gb2 [expr {$yp + 1.205}]
    } elseif {$wp == 4.0} {
        set ypx [expr {$yp + 1.0}]; set ypy [expr {$yp - 1.0}]
        set gb1 [expr {$yp + 2.045}]; set gb2 [expr {$yp + 2.205}]
    } else {
        set ypx [expr {$yp + 0.35}]; set ypy [expr {$yp - 0.55}]
        set gb1 [expr {$yp + 1.045}]; set gb2 [expr {$yp + 1.205}]
    }
    bar $b $xd $nfn 0 $ynx $xl $hh
    bar $b $xd $nfp 0 $ypx $xl $hh
    bar $b $xd $nfn 1 $yny $xr $hh
    if {$kind in {idle off}} {
        # the pmos's middle strip leaves on Metal3 straight towards the nmos, then across
        # to the right line: no Metal2 of it runs beside the X bar
        set ym [expr {$YN + 1.6}]
        BR $b via1 [expr {$xd-0.1}] [expr {$ypy-0.1}] [expr {$xd+0.1}] [expr {$ypy+0.1}]
        BR $b metal2 [expr {$xd-0.15}] [expr {$ypy-0.38}] [expr {$xd+0.15}] [expr {$ypy+0.105}]
        BR $b via2 [expr {$xd-0.1}] [expr {$ypy-0.1}] [expr {$xd+0.1}] [expr {$ypy+0.1}]
        BR $b metal3 [expr {$xd-0.15}] [expr {$ym-0.15}] [expr {$xd+0.15}] [expr {$ypy+0.15}]
        BR $b metal3 [expr {$xd-0.15}] [expr {$ym-0.15}] [expr {$xr+0.2}] [expr {$ym+0.15}]
        set ypy $ym
    } else {
        bar $b $xd $nfp 1 $ypy $xr $hh
    }
    # gates
    if {$kind eq "off"} {
        BR $b metal1 [expr {$xd-0.15}] 0.0 [expr {$xd+0.15}] [expr {$YN - 1.045}]
        BR $b metal1 [expr {$xd-0.15}] $gb1 [expr {$xd+0.15}] $HB
    } else {
        set sn [lindex $NSLOT [dict get $gslot $b,$g]]
        set sp [lindex $PSLOT [dict get $gslot $b,$gn]]
        gate $b $xd [expr {$YN - 1.205}] [expr {$YN - 1.045}] 1 $sn
        gate $b $xd $gb1 $gb2 0 $sp
        use gtrk $g $b $sn $xd
        use gtrk $gn $b $sp $xd
    }
    # X node: a column line (capacitor node) or a bus line of its own (idle switch)
    if {[string match B* $xnode] || [string match T* $xnode]} {
        xbar $c $b $ynx; xbar $c $b $ypx
    } else {
        set s [lindex $BSLOT [dict get $bslot $b,$xnode]]
        yline $b $xl $ynx $ypx $s
        use btrk $xnode $b $s $xl
    }
    # Y node(s)
    if {$kind eq "dac"} {
        set s1 [lindex $BSLOT [dict get $bslot $b,$ynode2]]
        set s2 [lindex $BSLOT [dict get $bslot $b,$ynode]]
        yline $b $xr $yny $yny $s1
        yline $b $xr $ypy $ypy $s2
        use btrk $ynode2 $b $s1 $xr
        use btrk $ynode $b $s2 $xr
    } else {
        set s [lindex $BSLOT [dict get $bslot $b,$ynode]]
        # idle and off: the OUT line reaches the top bus slot whichever slot it joins, so
        # that the four run alike beside their summing-node line
        set y2 [expr {$kind in {idle off} ? [lindex $BSLOT 3] : $ypy}]
        yline $b $xr $yny $y2 $s
        use btrk $ynode $b $s $xr
    }
}

# gate track slot of each control in each band; bus slot of each bus in each band
set gslot [dict create]
foreach {b list} {
    T1 {A_VIN 0 B_BSX 1 A_TOP 0  A_VIN_N 0 B_BSX_N 1 A_TOP_N 0}
    T2 {A_BSO 0 A_BFO 1 B_BSO 2 B_BFO 3 A_CONN 0 IDLE 1
        A_BSO_N 0 A_BFO_N 1 B_BSO_N 2 B_BFO_N 3 A_CONN_N 0 IDLE_N 1}
    T3 {A_DN 0 A_DP 1 B_DN 2 B_DP 3 B_TOP 0
        A_DP_N 0 A_DN_N 1 B_DP_N 2 B_DN_N 3 B_TOP_N 0}
    T4 {A_DZ 0 B_DZ 1 A_BFR 2 B_BFR 3 B_CONN 0 IDLE 1
        A_DZ_N 0 B_DZ_N 1 A_BFR_N 2 B_BFR_N 3 B_CONN_N 0 IDLE_N 1}
} { foreach {g s} $list { dict set gslot $b,$g $s } }
set bslot [dict create]
foreach {b list} {
    T1 {VINP 0 VINN 1 OUTP 2 OUTN 3 VCMI 2 SUMP 0}
    T2 {SUMP 0 SUMN 1 OUTP 2 OUTN 3}
    T3 {VREFN 0 VREFP 3 VCMI 2 SUMN 1 OUTP 2}
    T4 {SUMP 0 SUMN 1 VCM 2 OUTN 3}
} { foreach {n s} $list { dict set bslot $b,$n $s } }

# ---------------------------------------------------------------- the 40 switches
# band column kind X Y gate gate_N  (dac: X, pmos bus, gate of pmos, gate of nmos, nmos bus)
foreach {b c kind x y g gn} {
    T1 BSAP mid BSAP VINP A_VIN A_VIN_N     T1 BFAP mid BFAP VINP A_VIN A_VIN_N
    T1 BSAN mid BSAN VINN A_VIN A_VIN_N     T1 BFAN mid BFAN VINN A_VIN A_VIN_N
    T1 BSBP mid BSBP OUTN B_BSX B_BSX_N     T1 BFBP mid BFBP OUTN B_BSX B_BSX_N
    T1 BSBN mid BSBN OUTP B_BSX B_BSX_N     T1 BFBN mid BFBN OUTP B_BSX B_BSX_N
    T1 TAP  mid TAP  VCMI A_TOP A_TOP_N     T1 TAN  mid TAN  VCMI A_TOP A_TOP_N
    T2 BSAP mid BSAP OUTP A_BSO A_BSO_N     T2 BFAP big BFAP OUTP A_BFO A_BFO_N
    T2 BSAN mid BSAN OUTN A_BSO A_BSO_N     T2 BFAN big BFAN OUTN A_BFO A_BFO_N
    T2 BSBP mid BSBP OUTP B_BSO B_BSO_N     T2 BFBP big BFBP OUTP B_BFO B_BFO_N
    T2 BSBN mid BSBN OUTN B_BSO B_BSO_N     T2 BFBN big BFBN OUTN B_BFO B_BFO_N
    T2 TAP  big TAP  SUMP A_CONN A_CONN_N   T2 TAN  big TAN  SUMN A_CONN A_CONN_N
    T2 IDLE idle SUMP OUTP IDLE IDLE_N
    T3 TBP  mid TBP  VCMI B_TOP B_TOP_N     T3 TBN  mid TBN  VCMI B_TOP B_TOP_N
    T4 BSAP mid BSAP VCM A_DZ A_DZ_N        T4 BSAN mid BSAN VCM A_DZ A_DZ_N
    T4 BSBP mid BSBP VCM B_DZ B_DZ_N        T4 BSBN mid BSBN VCM B_DZ B_DZ_N
    T4 BFAP small BFAP VCM A_BFR A_BFR_N    T4 BFAN small BFAN VCM A_BFR A_BFR_N
    T4 BFBP small BFBP VCM B_BFR B_BFR_N    T4 BFBN small BFBN VCM B_BFR B_BFR_N
    T4 TBP  big TBP  SUMP B_CONN B_CONN_N   T4 TBN  big TBN  SUMN B_CONN B_CONN_N
    T4 IDLE idle SUMN OUTN IDLE IDLE_N
    T1 IDLE off  SUMP OUTN VSS VDD          T3 IDLE off  SUMN OUTP VSS VDD
} { cell $b $c $kind $x $y $g $gn }
# the DAC: pmos to VREFP, nmos to VREFN (p side: d = +1 on the pmos; n side the reverse)
foreach {c x gp gnm} {BSAP BSAP A_DP_N A_DN  BSAN BSAN A_DN_N A_DP
                      BSBP BSBP B_DP_N B_DN  BSBN BSBN B_DN_N B_DP} {
    cell T3 $c dac $x VREFP $gnm $gp VREFN
}

# ---------------------------------------------------------------- capacitor-node lines and pins
dict for {c ys} $xreach {
    set x [cxl $c]
    R metal3 [expr {$x-0.2}] [expr {[tcl::mathfunc::min {*}$ys]-0.15}] [expr {$x+0.2}] $H
    pin $c metal3 [expr {$x-0.5}] [expr {$H-1.0}] [expr {$x+0.5}] $H
}

# ---------------------------------------------------------------- buses (Metal4)
# each bus track runs from its pin side's edge zone to its farthest switch
set leftbus {VCMI SUMP SUMN}
dict for {key xs} $btrk {
    lassign [split $key ,] n b y
    lassign $xs x1 x2
    if {$n in $leftbus} { set x1 0.4 } else { set x2 [expr {$W - 0.4}] }
    BR $b metal4 [expr {$x1-0.2}] [expr {$y-0.2}] [expr {$x2+0.2}] [expr {$y+0.2}]
}
# ties between a bus's tracks in different bands (Metal5 straps), and its pin (Metal3)
proc strap {n x pinband} {
    global btrk W
    set ys {}
    dict for {key xs} $btrk {
        lassign [split $key ,] nn b y
        if {$nn ne $n} continue
        set g [gy $b $y]
        lappend ys $g
        if {$b eq $pinband} { set gp $g }
    }
    if {[llength $ys] > 1} {
        foreach g $ys {
            R via4 [expr {$x-0.1}] [expr {$g-0.1}] [expr {$x+0.1}] [expr {$g+0.1}]
        }
        R metal5 [expr {$x-0.25}] [expr {[tcl::mathfunc::min {*}$ys]-0.25}] \
                 [expr {$x+0.25}] [expr {[tcl::mathfunc::max {*}$ys]+0.25}]
    }
    set xe [expr {$x < $W/2 ? 0.0 : $W}]
    set xv [expr {$x < $W/2 ? 0.5 : $W - 0.5}]
    R via3 [expr {$xv-0.1}] [expr {$gp-0.1}] [expr {$xv+0.1}] [expr {$gp+0.1}]
    pin $n metal3 [expr {$xe < 1 ? 0.0 : $W-1.0}] [expr {$gp-0.5}] [expr {$xe < 1 ? 1.0 : $W}] [expr {$gp+0.5}]
}
strap VCMI 4.5 T1
strap SUMP 5.5 T2
strap SUMN 6.5 T2
strap VINP [expr {$W-3.0}] T1
strap VINN [expr {$W-3.0}] T1
strap OUTP [expr {$W-4.0}] T1
strap OUTN [expr {$W-5.0}] T1
strap VREFP [expr {$W-3.0}] T3
strap VREFN [expr {$W-3.0}] T3
strap VCM [expr {$W-3.0}] T4

# ---------------------------------------------------------------- gate tracks and pins
# Metal2 tracks; in the edge zone each control turns on a Metal3 riser of its own to its
# pin's height and runs on Metal2 to the edge
set leftgate {A_TOP A_TOP_N A_CONN A_CONN_N B_TOP B_TOP_N B_CONN B_CONN_N IDLE IDLE_N}
# pin heights (band-local), clear of the tracks: between the nmos and the pmos tracks, and
# for the eighth control of a band on a rail that no other band's pins use
set RPINN {3.45 4.66 5.87}
set RPINP {10.71 9.5 8.29 7.08}
array set RAILPIN {T1 {} T2 0.0 T3 14.0 T4 0.0}
set LPINN {3.45 4.66}
set LPINP {10.71 9.5}
set nets {}
dict for {key xs} $gtrk {
    lassign [split $key ,] g b y
    dict lappend nets $g [list $b $y {*}$xs]
}
set cnt [dict create]; set kl 0
dict for {g trks} $nets {
    set left [expr {$g in $leftgate}]
    lassign [lindex $trks 0] b0 y0
    set isn [expr {[lsearch -real $NSLOT $y0] >= 0}]
    set key [expr {$left ? "L" : "R"}]$b0$isn
    set used [expr {[dict exists $cnt $key] ? [dict get $cnt $key] : 0}]
    dict set cnt $key [expr {$used + 1}]
    if {$left} {
        set py [gy $b0 [lindex [expr {$isn ? $LPINN : $LPINP}] $used]]
        set xr [expr {1.6 + 0.6*$kl}]; incr kl
    } else {
        set l [expr {$isn ? [concat $RPINN $RAILPIN($b0)] : $RPINP}]
        set py [gy $b0 [lindex $l $used]]
        set xr [expr {$W - 1.6 - 0.6*($used + ($isn ? 0 : 4))}]
    }
    set ys [list $py]
    foreach t $trks {
        lassign $t b y x1 x2
        set g1 [gy $b $y]
        lappend ys $g1
        if {$left} { set x1 $xr } else { set x2 $xr }
        R metal2 [expr {$x1-0.15}] [expr {$g1-0.13}] [expr {$x2+0.15}] [expr {$g1+0.13}]
        R via2 [expr {$xr-0.1}] [expr {$g1-0.1}] [expr {$xr+0.1}] [expr {$g1+0.1}]
    }
    R metal3 [expr {$xr-0.15}] [expr {[tcl::mathfunc::min {*}$ys]-0.15}] \
             [expr {$xr+0.15}] [expr {[tcl::mathfunc::max {*}$ys]+0.15}]
    R via2 [expr {$xr-0.1}] [expr {$py-0.1}] [expr {$xr+0.1}] [expr {$py+0.1}]
    if {$left} {
        R metal2 0.5 [expr {$py-0.13}] [expr {$xr+0.15}] [expr {$py+0.13}]
        pin $g metal2 0.0 [expr {$py-0.5}] 1.0 [expr {$py+0.5}]
    } else {
        R metal2 [expr {$xr-0.15}] [expr {$py-0.13}] [expr {$W-0.5}] [expr {$py+0.13}]
        pin $g metal2 [expr {$W-1.0}] [expr {$py-0.5}] $W [expr {$py+0.5}]
    }
}

# ---------------------------------------------------------------- rails, ties, wells
# VSS rails at band-local 0 with substrate ties (psd), VDD rails at HB with well ties
# (nsd) in the N-well; the edge rails 2 um wide
foreach {b} {T4 T2} {
    foreach {yl kind} [list 0 p $HB n] {
        set g [gy $b $yl]
        set lo [expr {$g-0.6}]; set hi [expr {$g+0.6}]
        if {$b eq "T4" && $kind eq "p"} { set lo 0.0; set hi 2.0 }
        R metal1 0.0 $lo $W $hi
        if {$kind eq "p"} {
            R psd 0.6 [expr {$g-0.23}] [expr {$W-0.6}] [expr {$g+0.23}]
            R psc 0.8 [expr {$g-0.08}] [expr {$W-0.8}] [expr {$g+0.08}]
        } else {
            R nsd 0.6 [expr {$g-0.23}] [expr {$W-0.6}] [expr {$g+0.23}]
            R nsc 0.8 [expr {$g-0.08}] [expr {$W-0.8}] [expr {$g+0.08}]
        }
    }
}
# the top rail (T1's local 0)
set g [gy T1 0]
R metal1 0.0 [expr {$H-2.0}] $W $H
R psd 0.6 [expr {$g-0.23}] [expr {$W-0.6}] [expr {$g+0.23}]
R psc 0.8 [expr {$g-0.08}] [expr {$W-0.8}] [expr {$g+0.08}]
# N-wells: from T4's pmos row through its VDD rail into T3's pmos row; same for T2/T1
R nwell 0.0 [gy T4 6.19] $W [gy T3 6.19]
R nwell 0.0 [gy T2 6.19] $W [gy T1 6.19]
# supply straps (Metal5) on the left, a stack from Metal1 to Metal5 on each rail
proc stack {x y} {
    foreach v {via1 via2 via3 via4} m {metal2 metal3 metal4} {
        R $v [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
        if {$m ne ""} { R $m [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}] }
    }
}
foreach y [list [gy T4 0] [gy T2 0] [gy T1 0]] { stack 8.0 $y }
R metal5 7.5 [expr {[gy T4 0]-0.5}] 8.5 [expr {[gy T1 0]+0.5}]
foreach y [list [gy T4 $HB] [gy T2 $HB]] { stack 9.5 $y }
R metal5 9.0 [expr {[gy T4 $HB]-0.5}] 10.0 [expr {[gy T2 $HB]+0.5}]
# supply pins
R via1 0.4 [expr {[gy T2 $HB]-0.3}] 1.6 [expr {[gy T2 $HB]+0.3}]
pin VDD metal2 0.0 [expr {[gy T2 $HB]-1.0}] 2.0 [expr {[gy T2 $HB]+1.0}]
pin VSS metal1 0.0 0.0 $W 2.0
pin VSS metal1 0.0 [expr {$H-2.0}] $W $H

# ---------------------------------------------------------------- summing | bottom-plate shield
R metal3 43.15 0.0 43.55 $H
foreach y [list [gy T4 0] [gy T2 0] [gy T1 0]] {
    R via1 43.25 [expr {$y-0.1}] 43.45 [expr {$y+0.1}]
    R metal2 43.15 [expr {$y-0.25}] 43.55 [expr {$y+0.25}]
    R via2 43.25 [expr {$y-0.1}] 43.45 [expr {$y+0.1}]
}

# ---------------------------------------------------------------- write
select top cell
puts "mdac_sw: [f $W] x [f $H] um"
writeall force
gds write mdac_sw.gds
quit -noprompt
