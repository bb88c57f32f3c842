# Tolvern -- ota: the MDAC core's OTA drawn in Magic from the kit's device generators
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl
# Writes build/layout/ota.mag and build/layout/ota.gds: the devices, capacitors and wiring
# flat, the four resistors as two read-only cells (build/layout/ota_rcm.mag, ota_rz.mag and
# their GDS, see the resistor cells below; KLayout's Python, $PYTHON_EXE, adds two layers).
# Units are um, the lower-left corner at (0,0). Rows from the bottom: VSS rail; four rows of the L=6u NMOS (stage-2 sinks,
# tail, CMFB tail, reference), the Miller and CMFB capacitors above them in MIM; the NMOS row
# (input pair, cascodes, bias, anti-lock) with the CMFB switches' NMOS halves; a channel of
# horizontal Metal3 buses; two PMOS rows (stage-2 drivers and cascodes; loads, CMFB diodes,
# PMOS reference) with the switches' PMOS halves; VDD rail. The P half lies left of x = 81,
# the N half mirrored to its right. Metal1 gate straps and ties, Metal2 drain and source
# stubs, Metal3 buses along the rows, Metal4 columns between rows; pins on Metal3 at the top.

# any error stops the run with a non-zero exit (Magic alone would exit 0)
if {![info exists ::ota_inner]} {
    set ::ota_inner 1
    if {[catch {source [info script]} err]} { puts stderr "ota.tcl: $err"; exit 1 }
    exit 0
}

drc off
set W 162.0 ;# cell width
set XC 81.0 ;# axis of the mirrored halves
set H 64.0  ;# cell height

# ---------------------------------------------------------------- small procs
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc R {layer x0 y0 x1 y1} {
    box [g [expr {min($x0,$x1)}]]um [g [expr {min($y0,$y1)}]]um \
        [g [expr {max($x0,$x1)}]]um [g [expr {max($y0,$y1)}]]um
    paint $layer
}
# horizontal wire at y (Metal3 buses 0.36 wide), vertical wire at x
proc HW {layer y x0 x1 {w 0.36}} {
    R $layer [expr {min($x0,$x1) - 0.2}] [expr {$y - $w/2}] [expr {max($x0,$x1) + 0.2}] [expr {$y + $w/2}]
}
proc VW {layer x y0 y1 {w 0.36}} {
    R $layer [expr {$x - $w/2}] [expr {min($y0,$y1) - 0.2}] [expr {$x + $w/2}] [expr {max($y0,$y1) + 0.2}]
}
# a single cut between metal n and n+1 (drawn 0.2 um; the wires around it give the enclosure)
proc V {n x y} {
    R via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# a stack of cuts from metal a to metal b at (x, y), 0.4 um pads on the metals between
proc STK {x y a b} {
    for {set n $a} {$n <= $b} {incr n} {
        R metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set n $a} {$n < $b} {incr n} { V $n $x $y }
}
proc VX {layer x y0 y1 {w 0.2}} {
    R $layer [expr {$x - $w/2}] [expr {min($y0,$y1)}] [expr {$x + $w/2}] [expr {max($y0,$y1)}]
}
proc M3 {y x0 x1} { HW metal3 $y $x0 $x1 }
proc M4 {x y0 y1} { VW metal4 $x $y0 $y1 }

# ---------------------------------------------------------------- devices
# mos NAME TYPE W L NF X Y: the kit's generator (W a finger), lower-left of its box at (X, Y).
# Recorded: the source/drain strip centres (Metal1 strips 0.3 wide with a Metal2 stub 0.2
# wide over the diffusion), the gate pads' centre heights (bottom gb, top gt), the gate centres.
proc mos {name type w l nf x y} {
    global D
    set conn [expr {$nf > 1 ? 1 : 0}]
    set p [list w $w l $l nf $nf m 1 guard 0 doports 0 viagate 0 conn_gates $conn \
               viasrc 100 viadrn 100 topc 1 botc 1]
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell_create $type sg13g2 $p
    set off [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    set pitch [expr {$l + 0.38}]
    set s {}
    set gc {}
    for {set i 0} {$i <= $nf} {incr i} { lappend s [expr {$x + $off + 0.15 + $i * $pitch}] }
    for {set i 0} {$i < $nf} {incr i} { lappend gc [expr {$x + $off + 0.15 + ($i + 0.5) * $pitch}] }
    set D($name,s) $s
    set D($name,g) $gc
    set D($name,y) $y
    set D($name,gb) [expr {$y + 0.15}]
    set D($name,gt) [expr {$y + $w + 0.59}]
    set D($name,sb) [expr {$y + 0.40}]
    set D($name,st) [expr {$y + $w + 0.34}]
    set D($name,x0) [expr {$x + $off}]
    set D($name,x1) [expr {$x + $off + $nf * $pitch + 0.30}]
}
proc S {name i} { global D; return [lindex $D($name,s) $i] }
proc G {name i} { global D; return [lindex $D($name,g) $i] }
# strip i of NAME onto the Metal3 bus at height y (its Metal2 stub lengthened if needed)
proc sd {name i y} {
    global D
    set x [S $name $i]
    VX metal2 $x [expr {min($y - 0.15, $D($name,sb))}] [expr {max($y + 0.15, $D($name,st))}]
    V 2 $x $y
}
# strip i of NAME down (or up) to a tie strap or rail at height y
proc tie {name i y} {
    global D
    set x [S $name $i]
    VX metal2 $x [expr {min($y - 0.15, $D($name,sb))}] [expr {max($y + 0.15, $D($name,st))}]
    V 1 $x $y
}
# strip i of NAME to its own gate strap (bottom) in Metal1: a diode
proc diode {name i} {
    global D
    set x [S $name $i]
    R metal1 [expr {$x - 0.15}] $D($name,gb) [expr {$x + 0.15}] [expr {$D($name,y) + 0.5}]
}
# Metal1 gate strap of NAME (side b or t) from x0 to x1
proc strap {name side x0 x1} {
    global D
    set y [expr {$side eq "b" ? $D($name,gb) : $D($name,gt)}]
    R metal1 [expr {$x0 - 0.1}] [expr {$y - 0.105}] [expr {$x1 + 0.1}] [expr {$y + 0.105}]
}
# Metal1 over an unused gate pad of a small device (its area)
proc pad {name side} {
    global D
    set y [expr {$side eq "b" ? $D($name,gb) : $D($name,gt)}]
    R metal1 [expr {$D($name,x0) + 0.05}] [expr {$y - 0.105}] [expr {$D($name,x1) - 0.05}] [expr {$y + 0.105}]
}
# gate of NAME from its pad (side b or t) at gate centre x along Metal2 to the bus at y
proc hop {name side x y} {
    global D
    set yp [expr {$side eq "b" ? $D($name,gb) : $D($name,gt)}]
    R metal1 [expr {$x - 0.15}] [expr {$yp - 0.105}] [expr {$x + 0.15}] [expr {$yp + 0.105}]
    V 1 $x $yp
    VW metal2 $x $yp $y 0.2
    V 2 $x $y
}
# substrate tie strap (ptap under Metal1, the kit's subconn) and n-well tie strap
proc ptap {x0 x1 y} {
    R metal1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    box [g [expr {$x0 + 0.2}]]um [g [expr {$y - 0.08}]]um [g [expr {$x1 - 0.2}]]um [g [expr {$y + 0.08}]]um
    sg13g2::subconn_draw
}
proc ntap {x0 x1 y} {
    R metal1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    R nsd [expr {$x0 + 0.13}] [expr {$y - 0.15}] [expr {$x1 - 0.13}] [expr {$y + 0.15}]
    R nsc [expr {$x0 + 0.2}] [expr {$y - 0.08}] [expr {$x1 - 0.2}] [expr {$y + 0.08}]
}

# ---------------------------------------------------------------- resistor cells
# Magic writes rppd and rhigh without the extension-implant block (EXTBlock, 111/0) and an
# rhigh without nSD (7/0): each resistor is drawn by the generator in a cell of its own,
# written to GDS, given those layers from its pSD (the same bloat of the resistor) by
# KLayout, and read back read-only, so that the written GDS keeps them.
# The rhigh snake generator leaves 0.13 um between the body and each end contact: filled.
units microns
file mkdir build/layout
foreach f {ota.mag ota.gds ota_rcm.mag ota_rcm.gds ota_rz.mag ota_rz.gds} {
    file delete -force build/layout/$f
}
if {![info exists ::env(PYTHON_EXE)]} {
    error "PYTHON_EXE (a Python with the klayout module) is not set"
}
proc rescell {name gen params rhigh fill} {
    cellname create ${name}_gen
    load ${name}_gen
    box 0um 0um 0um 0um
    magic::gencell_create $gen sg13g2 $params
    foreach r $fill { R poly {*}$r }
    select top cell
    flatten ${name}_flat
    load ${name}_flat
    gds write build/layout/${name}_gen.gds
    set py {
import sys
import klayout.db as db
src, dst, name, rhigh = sys.argv[1:5]
ly = db.Layout()
ly.read(src)
top = ly.top_cell()
top.flatten(True)
top.name = name
psd = db.Region(top.shapes(ly.layer(14, 0)))
top.shapes(ly.layer(111, 0)).insert(psd)
if rhigh == "1":
    top.shapes(ly.layer(7, 0)).insert(psd)
ly.write(dst)
}
    exec $::env(PYTHON_EXE) -c $py build/layout/${name}_gen.gds build/layout/${name}.gds $name $rhigh
}
rescell ota_rcm rhigh {w 0.5 l 25.5 nx 13 snake 1 guard 0 bar 0 doports 0} 1 \
    {{0 0.30 0.5 0.43} {11.76 26.33 12.26 26.46}}
rescell ota_rz rppd {w 1 l 15 guard 0 bar 0 doports 0} 0 {}

cellname create ota_work
load ota_work

# ---------------------------------------------------------------- rails
R metal1 0 0 $W 2.4
R metal2 0 0 $W 2.4
ptap 0.3 [expr {$W - 0.3}] 1.2
set YR [expr {$H - 2.42}]   ;# VDD rail from YR to H
R metal1 0 $YR $W $H
R metal2 0 $YR $W $H

# ---------------------------------------------------------------- L=6u NMOS rows
# Four rows of 12-finger units (5u fingers), P half left, N half right of a 3 um gap that
# carries the reference's gate line VN2 (Metal2). Sources (even strips) to the tie below,
# drains (odd strips) to a Metal3 bus at +3.2 um; gates joined by the top strap to VN2.
set XL 2.64
set XR [expr {$XC + 1.5}]
set YB {3.0 9.74 16.48 23.22}
foreach {row left right} {0 M6P_a M6N_a 1 MT_a MT_b 3 M6P_b M6N_b} {
    set y [lindex $YB $row]
    mos $left sg13_lv_nmos 5 6 12 $XL $y
    mos $right sg13_lv_nmos 5 6 12 $XR $y
}
set y3 [lindex $YB 2]
mos MCT_a sg13_lv_nmos 5 6 6 21.08 $y3
mos MN2_a sg13_lv_nmos 5 6 3 60.06 $y3
mos MN2_b sg13_lv_nmos 5 6 3 $XR $y3
mos MCT_b sg13_lv_nmos 5 6 6 102.34 $y3

# ties below each row (the rail under the first) and below the NMOS row above
foreach y [lrange $YB 1 end] { ptap 0.3 [expr {$W - 0.3}] [expr {$y - 0.5}] }
set YC 29.96
ptap 0.3 [expr {$W - 0.3}] [expr {$YC - 0.5}]
# VSS spines at both edges join the ties to the rail
VX metal2 0.8 0 [expr {$YC - 0.25}] 1.0
VX metal2 [expr {$W - 0.8}] 0 [expr {$YC - 0.25}] 1.0
foreach y [concat [lrange $YB 1 end] [expr {$YC}]] {
    foreach x [list 0.8 [expr {$W - 0.8}]] { V 1 $x [expr {$y - 0.5}] }
}

proc l6row {name y drainbus} {
    global D
    set n [llength $D($name,s)]
    for {set i 0} {$i < $n} {incr i} {
        if {$i % 2 == 0} {
            tie $name $i [expr {$y == 3.0 ? 1.9 : $y - 0.5}]
        } else {
            sd $name $i $drainbus
        }
    }
}
foreach {row names} {0 {M6P_a M6N_a} 1 {MT_a MT_b} 2 {MCT_a MN2_a MN2_b MCT_b} 3 {M6P_b M6N_b}} {
    set y [lindex $YB $row]
    foreach nm $names {
        if {[string match MCT* $nm]} {
            l6row $nm $y [expr {$y + 1.6}]
        } else {
            l6row $nm $y [expr {$y + 3.2}]
        }
    }
    # top gate straps joined to the VN2 line in the gap
    set yt [expr {$y + 5.74 - 0.15}]
    R metal1 [expr {$XL + 0.05}] [expr {$yt - 0.105}] [expr {$XC + 0.15}] [expr {$yt + 0.105}]
    R metal1 [expr {$XC - 0.15}] [expr {$yt - 0.105}] [expr {$XR + 76.81}] [expr {$yt + 0.105}]
    V 1 $XC $yt
}
# Metal3 buses of the L=6u rows
foreach row {0 3} {
    set yb [expr {[lindex $YB $row] + 3.2}]
    M3 $yb [S M6P_[expr {$row ? "b" : "a"}] 1] [S M6P_[expr {$row ? "b" : "a"}] 11]
    M3 $yb [S M6N_[expr {$row ? "b" : "a"}] 1] [S M6N_[expr {$row ? "b" : "a"}] 11]
}
set YTAILB [expr {[lindex $YB 1] + 3.2}]
M3 $YTAILB [S MT_a 1] [S MT_b 11]
set YTCMB [expr {$y3 + 1.6}]
M3 $YTCMB [S MCT_a 1] [S MCT_b 5]
set YVN2B [expr {$y3 + 3.2}]
M3 $YVN2B [S MN2_a 1] [S MN2_b 3]
V 2 $XC $YVN2B
# VN2 line: Metal2 in the gap, up to Metal4 above the fourth row
set YVN2T [expr {[lindex $YB 3] + 5.08}]
VW metal2 $XC [expr {[lindex $YB 0] + 5.59}] [expr {[lindex $YB 3] + 5.59}] 0.3
STK $XC $YVN2T 2 4

# the channel's Metal3 tracks between row C and row D1 (listed in the channel section)
set YK {}
for {set k 0} {$k <= 11} {incr k} { lappend YK [expr {36.4 + 0.72 * $k}] }
proc K {k} { global YK; return [lindex $YK $k] }

# ---------------------------------------------------------------- NMOS row C
# pair: dummy, M1P, M1N, M1N, M1P, dummy (common centroid); cascodes interdigitated
# (M2P, M2N alternating, mirrored); MB, MSXP, M0, MCP to the left; MSD, MSXN, MC1, MC2 right.
set pair {MDUM1 M1P_a M1N_a M1N_b M1P_b MDUM2}
for {set k 0} {$k < 6} {incr k} {
    mos [lindex $pair $k] sg13_lv_nmos 5 1 1 [expr {74.71 + 2.18 * $k}] $YC
}
set casL {M2P_0 M2N_0 M2P_1 M2N_1 M2P_2 M2N_2}
set casR {M2N_3 M2P_3 M2N_4 M2P_4 M2N_5 M2P_5}
for {set k 0} {$k < 6} {incr k} {
    mos [lindex $casL $k] sg13_lv_nmos 5 2 1 [expr {55.63 + 3.18 * $k}] $YC
    mos [lindex $casR $k] sg13_lv_nmos 5 2 1 [expr {87.79 + 3.18 * $k}] $YC
}
mos MB sg13_lv_nmos 2 2 1 52.45 $YC
mos MSXP sg13_lv_nmos 0.5 0.5 1 50.77 $YC
mos MCP sg13_lv_nmos 2 1 1 48.59 $YC
mos M0 sg13_lv_nmos 2 1 1 46.41 $YC
mos MSD sg13_lv_nmos 1 1 1 106.87 $YC
mos MSXN sg13_lv_nmos 0.5 0.5 1 109.05 $YC
mos MC1 sg13_lv_nmos 4 1 1 110.73 $YC
mos MC2 sg13_lv_nmos 4 1 1 112.91 $YC

set YTAIL [expr {$YC + 0.8}]
set YD1P [expr {$YC + 1.6}]
set YD1N [expr {$YC + 2.4}]
set YXP [expr {$YC + 3.2}]
set YXN [expr {$YC + 4.0}]
set YINP [expr {$YC + 4.8}]
set YTIE [expr {$YC - 0.5}]

# input pair: sources TAIL, drains D1P/D1N; dummies with drain, source and gate on VSS
sd M1P_a 0 $YD1P; sd M1P_a 1 $YTAIL
sd M1N_a 0 $YD1N; sd M1N_a 1 $YTAIL
sd M1N_b 0 $YTAIL; sd M1N_b 1 $YD1N
sd M1P_b 0 $YTAIL; sd M1P_b 1 $YD1P
foreach d {MDUM1 MDUM2} {
    tie $d 0 $YTIE; tie $d 1 $YTIE
    set gx [G $d 0]
    R metal1 [expr {$gx - 0.15}] [expr {$YTIE}] [expr {$gx + 0.15}] [expr {$D($d,gb) + 0.1}]
}
hop M1P_a t [G M1P_a 0] $YINP
hop M1P_b t [G M1P_b 0] $YINP
M3 $YINP [G M1P_a 0] [G M1P_b 0]
# INN: the two middle gates joined on Metal1, then up
strap M1N_a t [G M1N_a 0] [G M1N_b 0]
set XINN 81.8
R metal1 80.85 $D(M1N_a,gt) 81.15 [expr {$D(M1N_a,gt) + 0.55}]
V 1 81.0 [expr {$D(M1N_a,gt) + 0.4}]
VW metal2 81.0 [expr {$D(M1N_a,gt) + 0.4}] [K 8] 0.2
V 2 81.0 [K 8]
M3 [K 8] 81.0 $XINN
M3 $YTAIL [S MB 0] [S M1P_b 0]
sd MB 0 $YTAIL
# cascodes: left group sources strip 0, drains strip 1; right group mirrored
foreach nm $casL {
    set p [string index $nm 2]
    sd $nm 0 [expr {$p eq "P" ? $YD1P : $YD1N}]
    sd $nm 1 [expr {$p eq "P" ? $YXP : $YXN}]
}
foreach nm $casR {
    set p [string index $nm 2]
    sd $nm 1 [expr {$p eq "P" ? $YD1P : $YD1N}]
    sd $nm 0 [expr {$p eq "P" ? $YXP : $YXN}]
}
M3 $YD1P [S M2P_0 0] [S M2P_5 1]
M3 $YD1N [S M2N_0 0] [S M2N_5 1]
# VCN: the cascodes' and MB's bottom straps, MB a diode; the two groups joined below the row
strap MB b [S MB 0] [S M2N_2 1]
strap M2N_3 b [S M2N_3 0] [S M2P_5 1]
diode MB 1
set YVCNL [expr {$YC - 0.45}]
foreach nm {M2P_0 M2N_3} {
    set gx [G $nm 0]
    V 1 $gx $D($nm,gb)
    VW metal2 $gx $YVCNL $D($nm,gb) 0.2
    V 2 $gx $YVCNL
}
M3 $YVCNL [G M2P_0 0] [G M2N_3 0]
STK [S MB 1] [expr {$YC + 2.0}] 2 4
# XP, XN: left and right segments with MSXP, MSXN
M3 $YXP [S MSXP 1] [S M2P_2 1]
M3 $YXP [S M2P_3 0] [S M2P_5 0]
M3 $YXN [S M2N_0 1] [S M2N_2 1]
M3 $YXN [S M2N_3 0] [S MSXN 0]
pad MSXP b
pad MSXN b
pad MSXP t
pad MSXN t
sd MSXP 1 $YXP
tie MSXP 0 $YTIE
sd MSXN 0 $YXN
tie MSXN 1 $YTIE
# M0 (IBIAS diode) and MCP (mirror into VCP) share the bottom strap
strap M0 b [S M0 0] [S MCP 1]
tie M0 0 $YTIE
tie MCP 0 $YTIE
diode M0 1
STK [S M0 1] [expr {$YC + 1.2}] 2 4
STK [S MCP 1] [expr {$YC + 1.2}] 2 4
# MSD: drain LD, gate CMS, source VSS
tie MSD 0 $YTIE
# MC1, MC2: sources TCM, drains VL, VLD; gates CMC, VCMO
set YTCM $YTAIL
sd MC1 0 $YTCM
sd MC2 0 $YTCM
M3 $YTCM 104.0 [S MC2 0]
STK [S MC1 1] [expr {$YC + 2.0}] 2 4
STK [S MC2 1] [expr {$YC + 2.0}] 2 4
STK [G MC1 0] $D(MC1,gt) 1 4
STK [G MC2 0] $D(MC2,gt) 1 4

# ---------------------------------------------------------------- channel between C and D1
set YD1 45.6
set YD2 53.54

# ---------------------------------------------------------------- CMFB switches
# Twelve transmission gates: NMOS in row C, PMOS straight above in row D1, their source and
# drain strips joined by Metal2 across the channel; gates out to the side, up (NMOS) or down
# (PMOS) to the phase buses.
proc tgate {name xn a b ph} {
    global D YC YD1
    mos ${name}n sg13_lv_nmos 0.5 0.13 1 $xn $YC
    mos ${name}p sg13_lv_pmos 1 0.13 1 [expr {$xn - 0.31}] $YD1
    foreach i {0 1} {
        set x [S ${name}n $i]
        VW metal2 $x $D(${name}n,sb) $D(${name}p,st) 0.2
    }
    set xg [expr {$xn + 1.205}]
    set yn $D(${name}n,gt)
    set yp $D(${name}p,gb)
    R metal1 [expr {$xn + 0.275}] [expr {$yn - 0.105}] [expr {$xg + 0.15}] [expr {$yn + 0.105}]
    R metal1 [expr {$xn + 0.275}] [expr {$yp - 0.105}] [expr {$xg + 0.15}] [expr {$yp + 0.105}]
    pad ${name}n b
    pad ${name}p t
    set kn [expr {$ph eq "A" ? 0 : 1}]
    set kp [expr {$ph eq "A" ? 10 : 11}]
    V 1 $xg $yn
    VW metal2 $xg $yn [K $kn] 0.2
    V 2 $xg [K $kn]
    V 1 $xg $yp
    VW metal2 $xg $yp [K $kp] 0.2
    V 2 $xg [K $kp]
    V 2 [S ${name}n 0] [K $a]
    V 2 [S ${name}n 1] [K $b]
}
# channel tracks (0.72 um pitch): 0 PH_A, 1 PH_B, 2 VSS, 3 SA2, 4 SB2, 5 CMS, 6 VCMO,
# 7 SAP1/LD/SAN1, 8 SBP1/INN/SBN1, 9 OUTP/OUTN, 10 PH_A_N, 11 PH_B_N.
# Track 2 is a VSS shield between the phase lines and the switched caps' CMS-side plates: SA2
# beside PH_B over 108 um took 10.4 fF, and each PH_B fall, while SA2 floats between its reset
# and its connection to CMS, put about 11 fC on it; the CM loop then moved OUT's common mode
# by about 30 mV in every phase A, still moving at the sampling edge (doc/failures.md).
set tgl {{SAPO 7 9 A} {SAPR 7 6 B} {SBPO 8 9 B} {SBPR 8 6 A} {SACO 3 5 A} {SACR 3 6 B}}
set tgr {{SANO 7 9 A} {SANR 7 6 B} {SBNO 8 9 B} {SBNR 8 6 A} {SBCO 4 5 B} {SBCR 4 6 A}}
for {set k 0} {$k < 6} {incr k} {
    lassign [lindex $tgl $k] nm a b ph
    tgate $nm [expr {26.0 + 1.6 * $k}] $a $b $ph
    lassign [lindex $tgr $k] nm a b ph
    tgate $nm [expr {135.19 - 1.6 * $k}] $a $b $ph
}
M3 [K 0] 25.2 136.4
M3 [K 1] 26.6 134.8
M3 [K 3] 16.0 146.0
M3 [K 4] 24.0 138.0
M3 [K 5] 8.0 158.75
M3 [K 6] 28.0 [S SANRn 1]
M3 [K 7] 12.5 [S SAPRn 0]
M3 [K 7] [G MSXP 0] 109.64
M3 [K 7] [S SANRn 0] 149.5
M3 [K 8] 20.5 [S SBPRn 0]
M3 [K 8] [S SBNRn 0] 141.5
M3 [K 9] 4.5 38.5
M3 [K 9] 123.5 157.5
M3 [K 10] [expr {26.0 + 1.205}] 136.4
M3 [K 11] [expr {26.0 + 1.6 + 1.205}] 134.8
# the VSS shield (track 2) across the width, down to the VSS spines at both edges (Metal2,
# carried up from row C's tie)
M3 [K 2] 0.8 [expr {$W - 0.8}]
foreach x [list 0.8 [expr {$W - 0.8}]] {
    VX metal2 $x [expr {$YC - 0.75}] [expr {[K 2] + 0.3}] 1.0
    V 2 $x [K 2]
}
# LD and CMS down to row C's small devices
hop MSXP t [G MSXP 0] [K 7]
hop MSXN t [G MSXN 0] [K 7]
sd MSD 1 [K 7]
hop MSD t [G MSD 0] [K 5]
# VCMO to MC2's gate
M4 [G MC2 0] $D(MC2,gt) [K 6]
V 3 [G MC2 0] [K 6]

# ---------------------------------------------------------------- PMOS row D1
# M5P (24 fingers), the cascodes M4P/M4N interdigitated in 2-finger units, M5N.
mos M5P sg13_lv_pmos 5 0.5 24 37.52 $YD1
set m4 {}
for {set u 0} {$u < 16} {incr u} {
    set p [expr {($u < 8) ? (($u % 2) ? "N" : "P") : (($u % 2) ? "P" : "N")}]
    set nm M4${p}_$u
    lappend m4 $nm
    mos $nm sg13_lv_pmos 5 0.5 2 [expr {59.56 + 2.68 * $u}] $YD1
}
mos M5N sg13_lv_pmos 5 0.5 24 102.44 $YD1
set YNT [expr {$YD2 - 1.7}]   ;# n-well tie between D1 and D2
set yXP1 [expr {$YD1 + 0.8}]
set yXN1 [expr {$YD1 + 1.6}]
set yS3P1 [expr {$YD1 + 2.4}]
set yS3N1 [expr {$YD1 + 3.2}]
set yOUT1 [expr {$YD1 + 4.0}]
set yVCP1 [expr {$YD1 + 4.8}]
for {set i 0} {$i <= 24} {incr i} {
    foreach nm {M5P M5N} {
        if {$i % 2 == 0} { tie $nm $i $YNT } else { sd $nm $i $yOUT1 }
    }
}
M3 $yOUT1 38.5 [S M5P 23]
M3 $yOUT1 [S M5N 1] [expr {$W - 38.5}]
hop M5P b [G M5P 20] $yXP1
hop M5N b [G M5N 3] $yXN1
foreach nm $m4 {
    set p [string index $nm 2]
    sd $nm 0 [expr {$p eq "P" ? $yS3P1 : $yS3N1}]
    sd $nm 2 [expr {$p eq "P" ? $yS3P1 : $yS3N1}]
    sd $nm 1 [expr {$p eq "P" ? $yXP1 : $yXN1}]
}
strap [lindex $m4 0] b [S [lindex $m4 0] 0] [S [lindex $m4 15] 2]
hop [lindex $m4 0] b [G [lindex $m4 0] 0] $yVCP1
M3 $yXP1 17.0 [S M4P_15 1]
M3 $yXN1 60.5 145.0
M3 $yS3P1 [S M4P_0 0] [S M4P_15 2]
M3 $yS3N1 [S M4N_1 0] [S M4N_14 2]
M3 $yVCP1 50.12 [G [lindex $m4 0] 0]
ntap 25.5 136.5 $YNT

# ---------------------------------------------------------------- PMOS row D2
# PMOS reference MDCP and its copies MPN2, MPB, MSU (gates VCP); MDL; the loads M3P/M3N
# interdigitated in 2-finger units (gates VL); MDL2.
mos MSU sg13_lv_pmos 1 4 1 34.1 $YD2
mos MPN2 sg13_lv_pmos 7 2 2 39.4 $YD2
mos MPB sg13_lv_pmos 7 2 2 45.08 $YD2
mos MDCP sg13_lv_pmos 7 2 2 50.76 $YD2
mos MDL sg13_lv_pmos 4.625 0.5 8 56.96 $YD2
set m3 {}
for {set v 0} {$v < 12} {incr v} {
    set p [expr {($v < 6) ? (($v % 2) ? "N" : "P") : (($v % 2) ? "P" : "N")}]
    set nm M3${p}_$v
    lappend m3 $nm
    mos $nm sg13_lv_pmos 5 0.5 2 [expr {64.92 + 2.68 * $v}] $YD2
}
mos MDL2 sg13_lv_pmos 4.625 0.5 8 97.58 $YD2
set yS3P2 [expr {$YD2 + 0.8}]
set yS3N2 [expr {$YD2 + 1.6}]
set yVN22 [expr {$YD2 + 2.4}]
set yVCN2 [expr {$YD2 + 3.2}]
set yLD2 [expr {$YD2 + 4.0}]
set yVL2 [expr {$YD2 + 4.8}]
set YJ [expr {$YD2 - 0.6}]   ;# jog height between the n-well tie and row D2
# sources to the VDD rail
set yrail [expr {$YR + 1.2}]
tie MSU 0 $yrail
foreach nm {MPN2 MPB MDCP} { tie $nm 0 $yrail; tie $nm 2 $yrail }
for {set i 0} {$i <= 8} {incr i 2} { tie MDL $i $yrail; tie MDL2 $i $yrail }
foreach nm $m3 { tie $nm 0 $yrail; tie $nm 2 $yrail }
strap MSU b [S MSU 0] [S MDCP 2]
strap MDL b [S MDL 0] [S [lindex $m3 11] 2]
strap MDL2 b [S MDL2 0] [S MDL2 8]
for {set i 1} {$i <= 7} {incr i 2} { diode MDL $i; diode MDL2 $i }
# MDCP: diode, and down to the VCP column by a jog
set x [S MDCP 1]
diode MDCP 1
VX metal2 $x [expr {$YJ - 0.15}] $D(MDCP,st)
V 2 $x $YJ
M3 $YJ 50.12 $x
sd MPN2 1 $yVN22
sd MPB 1 $yVCN2
sd MSU 1 $yLD2
foreach nm $m3 {
    set p [string index $nm 2]
    sd $nm 1 [expr {$p eq "P" ? $yS3P2 : $yS3N2}]
}
M3 $yS3P2 [S M3P_0 1] [S M3P_11 1]
M3 $yS3N2 [S M3N_1 1] [S M3N_10 1]
M3 $yVN22 [S MPN2 1] $XC
M3 $yVCN2 [S MPB 1] [S MB 1]
M3 $yLD2 [S MSU 1] 53.5
hop [lindex $m3 11] b [G [lindex $m3 11] 0] $yVL2
M3 $yVL2 [G [lindex $m3 11] 0] [S MC1 1]
sd MDL2 7 $yLD2
M3 $yLD2 [S MDL2 7] [S MC2 1]
# n-well over the PMOS rows and the rail, ties in the rail, two VDD spines to the mid tie
R nwell 25.2 [expr {$YD1 - 0.3}] 136.8 $H
ntap 25.5 136.5 [expr {$H - 1.0}]
foreach x {32.6 129.0} {
    VW metal2 $x $YNT $yrail 0.4
    V 1 $x $YNT
}

# ---------------------------------------------------------------- Metal4 columns
M4 38.5 [expr {[lindex $YB 0] + 3.2}] [expr {$H - 0.5}]              ;# OUTP
M4 [expr {$W - 38.5}] [expr {[lindex $YB 0] + 3.2}] [expr {$H - 0.5}] ;# OUTN
foreach x [list 38.5 [expr {$W - 38.5}]] {
    foreach y [list [expr {[lindex $YB 0] + 3.2}] [expr {[lindex $YB 3] + 3.2}] [K 9] $yOUT1] { V 3 $x $y }
}
M4 78.0 $YTAILB $YTAIL                  ;# TAIL
V 3 78.0 $YTAILB ; V 3 78.0 $YTAIL
M4 104.0 $YTCMB $YTCM                   ;# TCM
V 3 104.0 $YTCMB ; V 3 104.0 $YTCM
M4 $XC $YVN2T $yVN22                    ;# VN2
V 3 $XC $yVN22
M4 [S M0 1] [expr {$YC + 1.2}] [expr {$H - 0.5}]    ;# IBIAS
M4 [S MCP 1] [expr {$YC + 1.2}] $YJ                 ;# VCP
V 3 [S MCP 1] $yVCP1 ; V 3 [S MCP 1] $YJ
M4 [S MB 1] [expr {$YC + 2.0}] $yVCN2               ;# VCN
V 3 [S MB 1] $yVCN2
M4 53.5 [K 7] $yLD2                                 ;# LD
V 3 53.5 [K 7] ; V 3 53.5 $yLD2
foreach {x y0 y1} [list 57.0 $YXP $yXP1 100.0 $YXP $yXP1 62.5 $YXN $yXN1 105.0 $YXN $yXN1] {
    M4 $x $y0 $y1 ; V 3 $x $y0 ; V 3 $x $y1          ;# XP, XN
}
M4 70.0 $yS3P1 $yS3P2 ; V 3 70.0 $yS3P1 ; V 3 70.0 $yS3P2   ;# S3P
M4 92.0 $yS3N1 $yS3N2 ; V 3 92.0 $yS3N1 ; V 3 92.0 $yS3N2   ;# S3N
M4 78.6 $YINP [expr {$H - 0.5}] ; V 3 78.6 $YINP            ;# INP
M4 $XINN [K 8] [expr {$H - 0.5}] ; V 3 $XINN [K 8]          ;# INN
M4 [S MC1 1] [expr {$YC + 2.0}] $yVL2 ; V 3 [S MC1 1] $yVL2 ;# VL
M4 [S MC2 1] [expr {$YC + 2.0}] $yLD2 ; V 3 [S MC2 1] $yLD2 ;# VLD
M4 [G MC1 0] $D(MC1,gt) [expr {$H - 0.5}]                   ;# CMC
# pin columns of the phases and VCMO
foreach {x k} {25.2 0 26.6 1 28.0 6 29.4 10 30.8 11} {
    M4 $x [K $k] [expr {$H - 0.5}] ; V 3 $x [K $k]
}

# ---------------------------------------------------------------- resistors (wiring)
# RCMP, RCMN: rhigh snakes of 13 fingers (b = 12), columns at both ends of rows C to D2;
# RZP, RZN: rppd 1u x 15u beside them. The cells are placed after the flatten (below).
set YRB 30.5
set RCM [list 3.0 [expr {$W - 15.26}]]
set RZX [list 16.5 [expr {$W - 17.5}]]
# terminals: first finger at the bottom left, last at the top right
set rt {}
foreach x0 $RCM {
    lappend rt [list [expr {$x0 + 0.25}] [expr {$YRB + 0.15}] [expr {$x0 + 12.01}] [expr {$YRB + 26.61}]]
}
# RCMP: OUTP at the bottom (to the column at 4.5), CMS at the top (column at its x, the pin)
lassign [lindex $rt 0] xa ya xb yb
STK $xa $ya 2 3 ; M3 $ya $xa 4.5 ; V 3 4.5 $ya
STK $xb $yb 2 4 ; M4 $xb [K 5] [expr {$H - 0.5}] ; V 3 $xb [K 5]
# RCMN: bottom to OUTN, top to CMS
lassign [lindex $rt 1] xa ya xb yb
STK $xa $ya 2 3 ; M3 $ya $xa [expr {$W - 4.5}] ; V 3 [expr {$W - 4.5}] $ya
STK $xb $yb 2 4 ; M4 $xb [K 5] $yb ; V 3 $xb [K 5]
# RZP, RZN: bottom to the Miller cap, top to X
foreach x $RZX side {P N} {
    set xm [expr {$x + 0.5}]
    STK $xm [expr {$YC + 0.15}] 2 3
    R metal3 [expr {$xm - 0.18}] [expr {$YC - 0.65}] [expr {$xm + 0.18}] [expr {$YC + 0.35}]
    STK $xm [expr {$YC + 15.71}] 2 3
    set yx [expr {$side eq "P" ? $yXP1 : $yXN1}]
    R metal3 [expr {$xm - 0.18}] [expr {$YC + 15.51}] [expr {$xm + 0.18}] [expr {$yx + 0.18}]
}

# ---------------------------------------------------------------- capacitors (MIM)
# Miller caps over the L=6u rows of their half, bottom plate (Metal5) = OUT; the CMFB caps
# at the ends of the rows; top plates (TopMetal1) out to a TopVia1 and down to Metal4.
# A second copy of a generated cell with the same parameters came out displaced (seen with
# the rhigh snake), so each capacitor carries a tag of its own.
proc mim {x y l tag} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell_create cap_cmim sg13g2 [list w $l l $l doports 0 tag $tag]
}
# top plate of a cap whose box top is at ytop: TopMetal1 up to a TopVia1 at (x, ytop + 0.8)
proc topexit {x ytop} {
    set yv [expr {$ytop + 0.8}]
    R metal6 [expr {$x - 0.82}] [expr {$ytop - 1.5}] [expr {$x + 0.82}] [expr {$yv + 0.82}]
    R metal5 [expr {$x - 0.5}] [expr {$yv - 0.5}] [expr {$x + 0.5}] [expr {$yv + 0.5}]
    R via5 [expr {$x - 0.31}] [expr {$yv - 0.31}] [expr {$x + 0.31}] [expr {$yv + 0.31}]
    R metal4 [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
    V 4 $x $yv
    return $yv
}
set YCC 1.5
mim 28.5 $YCC 26 CCP
mim [expr {$W - 28.5 - 27.2}] $YCC 26 CCN
foreach x [list 38.5 [expr {$W - 38.5}]] { V 4 $x 15.0 }
# CZP, CZN: top plates to the zero resistors' bottom ends
foreach {x xr} [list 30.5 17.0 [expr {$W - 30.5}] [expr {$W - 17.0}]] {
    set yv [topexit $x [expr {$YCC + 27.2}]]
    V 3 $x $yv
    R metal3 [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
    M3 $YTIE $x $xr
    R metal3 [expr {$x - 0.18}] [expr {$YTIE}] [expr {$x + 0.18}] [expr {$yv}]
}
# CMFB caps, 5.8u: left CMP (OUTP/CMS), CSAP (SAP1/SA2), CSBP (SBP1/SB2); right mirrored
set YSC 21.5
foreach {x bot top kb kt} {3.0 4.5 8.0 9 5 11.0 12.5 16.0 7 3 19.0 20.5 24.0 8 4} {
    foreach side {L R} {
        if {$side eq "L"} {
            set xx $x ; set xb $bot ; set xt $top
        } else {
            set xx [expr {$W - $x - 7.0}] ; set xb [expr {$W - $bot}] ; set xt [expr {$W - $top}]
        }
        mim $xx $YSC 5.8 C$xb
        V 4 $xb [expr {$YSC + 6.0}]
        M4 $xb [expr {$YSC + 6.0}] [K $kb] ; V 3 $xb [K $kb]
        set yv [topexit $xt [expr {$YSC + 7.0}]]
        M4 $xt $yv [K $kt] ; V 3 $xt [K $kt]
    }
}

# ---------------------------------------------------------------- flatten, pins
select top cell
flatten ota
load ota
catch {cellname delete ota_work}
# the resistors, read-only
gds readonly true
gds read build/layout/ota_rcm.gds
gds read build/layout/ota_rz.gds
load ota
foreach x $RCM {
    box [g $x]um [g $YRB]um [g $x]um [g $YRB]um
    getcell ota_rcm child 0 0
}
foreach x $RZX {
    box [g $x]um [g $YC]um [g $x]um [g $YC]um
    getcell ota_rz child 0 0
}
set pins {VDD VSS INP INN OUTP OUTN VCMO IBIAS PH_A PH_A_N PH_B PH_B_N CMS CMC}
set px [dict create INP 78.6 INN $XINN OUTP 38.5 OUTN [expr {$W - 38.5}] VCMO 28.0 \
    IBIAS [S M0 1] PH_A 25.2 PH_A_N 29.4 PH_B 26.6 PH_B_N 30.8 CMS [lindex [lindex $rt 0] 2] \
    CMC [G MC1 0]]
set idx 1
foreach p $pins {
    if {$p eq "VDD"} {
        box 0um [g $YR]um [g $W]um [g $H]um
        label VDD c metal2
    } elseif {$p eq "VSS"} {
        box 0um 0um [g $W]um 2.4um
        label VSS c metal2
    } else {
        set x [dict get $px $p]
        V 3 $x [expr {$H - 0.5}]
        R metal3 [expr {$x - 0.5}] [expr {$H - 1.0}] [expr {$x + 0.5}] $H
        box [g [expr {$x - 0.5}]]um [g [expr {$H - 1.0}]]um [g [expr {$x + 0.5}]]um [g $H]um
        label $p c metal3
    }
    port make $idx
    incr idx
}
select top cell
puts "ota: box [box values] um"
gds write build/layout/ota.gds
save build/layout/ota.mag
foreach c {ota_rcm ota_rz} {
    load $c
    save build/layout/$c.mag
}
