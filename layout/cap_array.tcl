# Tolvern -- cap_array: the MDAC capacitor array drawn in Magic, 16 active cap_cmim units inside a full dummy ring
# Run from the worktree root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cap_array.tcl
# Writes build/layout/cap_array.mag (and its unit subcell) and build/layout/cap_array.gds.
#
# Placement (Design review of the Tolvern plan, R16): 6 x 6 units of 9.1 x 9.1 um, rows at a
# 12.3 um pitch, columns 2.0 um apart (3.4 um where set A's columns meet set B's), columns
# C0..C5 left to right, rows R0..R5 bottom to top. The 20 units of the outer ring are
# dummies, both plates on VSS. The 16 active units form the 4 x 4 core; each capacitor's
# two units are point-symmetric about the array's centre, and each summing node's four
# units sit in one class of core position, so Cs and Cf of one set and side have equal
# edge exposure:
#        C1    C2    C3    C4
#   R4   TAP   TBP   TBP   TAP     TAP: the core's corners     CSAP (C1,R1)+(C4,R4)  CFAP (C4,R1)+(C1,R4)
#   R3   TAN   TBN   TBN   TAN     TAN: its left and right     CSAN (C1,R2)+(C4,R3)  CFAN (C1,R3)+(C4,R2)
#   R2   TAN   TBN   TBN   TAN     TBP: its top and bottom     CSBP (C2,R1)+(C3,R4)  CFBP (C3,R1)+(C2,R4)
#   R1   TAP   TBP   TBP   TAP     TBN: its centre             CSBN (C2,R2)+(C3,R3)  CFBN (C2,R3)+(C3,R2)
# Every active plate (Metal5) sits in a 0.6 um moat cut in one Metal5 sheet on VSS, which
# also holds the dummies' plates: each active unit sees the same Metal5 edge on all sides.
#
# Wiring, by layer:
#   TopMetal2  the summing nodes (top plates): two 2 um lines over each core column, one a
#              net, a TopVia2 on each unit of that net; TAP and TAN joined over the dummy
#              row R5, TBP and TBN by short bridges over their own units. Below them lie the
#              units' TopMetal1 and the Metal5 sheet, so the summing wires see neither OUT nor
#              a bottom-plate wire. Where a line crosses a unit of another summing node it
#              couples top plate to top plate, and to that unit's bottom plate through its
#              rim. Each column holds one set's P and N units, so a line crosses only units of
#              its own set, and as many of its Cs as of its Cf: their rim couplings cancel in
#              the gain. A set's bottom plates carry OUT while the other set amplifies.
#   TopMetal1  the units' top plates; a VSS line down each channel where set A's columns
#              meet set B's, which takes the fringe from one set's top plates to the other
#              set's plate rims; each dummy's top plate tied to the sheet by a stub and a
#              TopVia1 outside the array.
#   Metal5     plates and the VSS sheet, down over the foot as a shield over the tracks.
#   Metal4     one line a unit from a Via4 in its plate's rim, down under its column.
#   Metal3     the bottom-plate tracks under the foot shield, which join each capacitor's
#              two units, with a VSS strip between them and the summing nodes' stacks; the pins.
#   Metal2     the bottom-plate legs from the tracks down to their pins.
# Extracted with Magic (capacitance only, this cell alone): each summing node's coupling to
# its own Cs and Cf bottom plates beyond the units differs by at most 0.006 fF; to the
# other set's plates, P less N, at most 0.034 fF: a first-order gain error of 0.01 % or
# less. Top plate to top plate of one set (P to N): 12 fF for set A, 7.5 fF for set B.
# Checked: the kit's KLayout DRC (its maximal deck too) clean, LVS against the schematic
# netlist a match (36 devices, 13 ports); antenna and density rules not run.

# Pins on the bottom edge (Metal3, 1 um wide, y 0..1.2), centred at the x of the switch
# column that serves each net in mdac_sw (the two cells stacked with x aligned):
#   TAP 16.05  TAN 22.85  TBP 29.75  TBN 36.55   BSAP 44.35  BFAP 48.45  BSAN 52.55
#   BFAN 56.65  BSBP 60.75  BFBP 64.85  BSBN 68.95  BFBN 73.05;  VSS Metal2 x 39..41, y 0..2.

# any error stops the run with a non-zero exit (Magic alone would exit 0)
if {![info exists ::cap_array_inner]} {
    set ::cap_array_inner 1
    if {[catch {source [info script]} err]} { puts stderr "cap_array.tcl: $err"; exit 1 }
    exit 0
}

source [file join [file dirname [file normalize [info script]]] draw.tcl]
set out [file join [pwd] build layout]
file mkdir $out
cd $out

# ---------------------------------------------------------------- geometry (um)
set HPL 5.15    ;# half plate (Metal5)
set HMIM 4.55   ;# half MIM
set HTM 4.35    ;# half top plate (TopMetal1)
set MX  2.0     ;# Metal5 margin left, right and top
set ZB  10.1    ;# foot: zone of pins and stacks (0..4) and of the tracks (4..10.1)
set Z2  4.0
set P   12.3    ;# row pitch; columns 2.0 um apart, 3.4 um where set A's columns meet set B's
set GAP {0 2.0 3.4 2.0 3.4 2.0}
proc cx {c} {
    global MX HPL GAP
    set x [expr {$MX + $HPL + $c*2*$HPL}]
    for {set k 1} {$k <= $c} {incr k} { set x [expr {$x + [lindex $GAP $k]}] }
    return $x
}
proc cy {r} { global ZB HPL P; return [expr {$ZB + $HPL + $r*$P}] }
set W   [expr {[cx 5] + $HPL + $MX}]
set H [expr {[cy 5] + $HPL + $MX}]


# ---------------------------------------------------------------- units
cellname rename "(UNNAMED)" cap_array
load cap_array
box values 0 0 0 0

# net of each core unit's top plate and bottom plate, by (column row)
array set top {}
array set bot {}
foreach {c r t b} {
    1 1 TAP BSAP  4 4 TAP BSAP  4 1 TAP BFAP  1 4 TAP BFAP
    1 2 TAN BSAN  4 3 TAN BSAN  1 3 TAN BFAN  4 2 TAN BFAN
    2 1 TBP BSBP  3 4 TBP BSBP  3 1 TBP BFBP  2 4 TBP BFBP
    2 2 TBN BSBN  3 3 TBN BSBN  2 3 TBN BFBN  3 2 TBN BFBN
} { set top($c,$r) $t; set bot($c,$r) $b }

# the VSS sheet first, down over the foot's tracks; moats are cut around the active
# plates below
R metal5 0 2.6 $W $H

for {set c 0} {$c < 6} {incr c} {
    for {set r 0} {$r < 6} {incr r} {
        set x [cx $c]; set y [cy $r]
        box values [f [expr {$x - $HPL}]]um [f [expr {$y - $HPL}]]um \
                   [f [expr {$x - $HPL}]]um [f [expr {$y - $HPL}]]um
        magic::gencell sg13g2::cap_cmim u${c}_$r w 9.1 l 9.1
        if {[info exists top($c,$r)]} {
            E metal5 [expr {$x - $HPL - 0.6}] [expr {$y - $HPL - 0.6}] \
                     [expr {$x + $HPL + 0.6}] [expr {$y + $HPL + 0.6}]
        }
    }
}

# ---------------------------------------------------------------- dummy top plates to VSS
# a TopMetal1 stub from the top plate out over the sheet, and a TopVia1 there
proc tie {c r side} {
    global HTM MX W H ZB
    set x [cx $c]; set y [cy $r]
    switch $side {
        l { R metal6 0.15 [expr {$y-0.82}] [expr {$x-$HTM+0.5}] [expr {$y+0.82}]
            R via5 0.55 [expr {$y-0.31}] 1.17 [expr {$y+0.31}] }
        r { R metal6 [expr {$x+$HTM-0.5}] [expr {$y-0.82}] [expr {$W-0.15}] [expr {$y+0.82}]
            R via5 [expr {$W-1.17}] [expr {$y-0.31}] [expr {$W-0.55}] [expr {$y+0.31}] }
        t { R metal6 [expr {$x-0.82}] [expr {$y+$HTM-0.5}] [expr {$x+0.82}] [expr {$H-0.15}]
            R via5 [expr {$x-0.31}] [expr {$H-1.17}] [expr {$x+0.31}] [expr {$H-0.55}] }
        b { R metal6 [expr {$x-0.82}] [expr {$ZB-2.1}] [expr {$x+0.82}] [expr {$y-$HTM+0.5}]
            R via5 [expr {$x-0.31}] [expr {$ZB-1.7}] [expr {$x+0.31}] [expr {$ZB-1.08}] }
    }
}
for {set r 0} {$r < 6} {incr r} { tie 0 $r l; tie 5 $r r }
for {set c 1} {$c < 5} {incr c} { tie $c 0 b; tie $c 5 t }

# ---------------------------------------------------------------- set A | set B shields
# a TopMetal1 line on VSS down each channel where set A's columns (C1, C4) meet set B's
# (C2, C3): it takes the fringe from one set's top plates to the other set's plate rims
# (a set's bottom plates carry OUT while the other set amplifies)
foreach k {2 4} {
    set x [expr {([cx [expr {$k-1}]] + [cx $k]) / 2.0}]
    R metal6 [expr {$x-0.82}] [expr {[cy 0]-$HPL}] [expr {$x+0.82}] [expr {[cy 5]+$HPL}]
    for {set r 0} {$r < 6} {incr r} {
        R via5 [expr {$x-0.31}] [expr {[cy $r]-0.31}] [expr {$x+0.31}] [expr {[cy $r]+0.31}]
    }
}

# ---------------------------------------------------------------- summing nodes (TopMetal2)
# line x: two lines a core column, 3.4 um either side of its centre (4.8 um apart: the P
# and N summing lines of one set share a column)
proc lx {c side} { return [expr {[cx $c] + ($side eq "l" ? -3.4 : 3.4)}] }
proc vline {x y1 y2} { R metal7 [expr {$x-1.0}] $y1 [expr {$x+1.0}] $y2 }
proc hline {x1 x2 y} { R metal7 [expr {$x1-1.0}] [expr {$y-1.0}] [expr {$x2+1.0}] [expr {$y+1.0}] }
# line column of each net in each core column
array set side {TAP,1 l TAN,1 r TBP,2 l TBN,2 r TBN,3 l TBP,3 r TAN,4 l TAP,4 r}
foreach key [array names top] {
    lassign [split $key ,] c r
    set x [lx $c $side($top($key),$c)]
    set y [cy $r]
    R via6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
}
set ytapT [expr {[cy 5] + 4.0}]   ;# TAP joined over the dummy row R5 (outer track)
set ytanT [expr {[cy 5] + 0.0}]   ;# TAN joined there too (inner track)
# lines that descend to the pins (left core columns) run from the foot (y 0.2) up
vline [lx 1 l] 0.2 [expr {$ytapT+1.0}]
vline [lx 1 r] 0.2 [expr {$ytanT+1.0}]
vline [lx 2 l] 0.2 [expr {[cy 4]+1.0}]
vline [lx 2 r] 0.2 [expr {[cy 3]+1.0}]
# the others start below the core's lowest row, so each line crosses the units of the
# other nets that its mirror line crosses (equal fringe to each Cs and Cf bottom plate)
set rim [expr {$HPL + 0.6}]
vline [lx 4 r] [expr {[cy 1]-$rim}] [expr {$ytapT+1.0}]
vline [lx 4 l] [expr {[cy 1]-$rim}] [expr {$ytanT+1.0}]
vline [lx 3 r] [expr {[cy 1]-$rim}] [expr {[cy 4]+1.0}]
vline [lx 3 l] [expr {[cy 1]-$rim}] [expr {[cy 3]+1.0}]
hline [lx 1 l] [lx 4 r] $ytapT
hline [lx 1 r] [lx 4 l] $ytanT
hline [lx 2 l] [lx 3 r] [cy 4]
hline [lx 2 r] [lx 3 l] [cy 3]

# each summing node down to its pin: TopVia2, TopMetal1, TopVia1, Metal5, Via4, Metal4,
# Via3, Metal3 pin
# (the stack sits low in the foot, under the shield's edge, away from the tracks)
foreach {net x} [list TAP [lx 1 l] TAN [lx 1 r] TBP [lx 2 l] TBN [lx 2 r]] {
    R via6 [expr {$x-0.95}] 0.2 [expr {$x+0.95}] 2.1
    R metal6 [expr {$x-0.95}] 0.0 [expr {$x+2.4}] 2.1
    set xv [expr {$x+1.7}]
    R via5 [expr {$xv-0.31}] 0.45 [expr {$xv+0.31}] 1.07
    R metal5 [expr {$xv-0.6}] 0.35 [expr {$xv+0.6}] 1.17
    R via4 [expr {$xv-0.1}] 0.66 [expr {$xv+0.1}] 0.86
    R metal4 [expr {$xv-0.3}] 0.46 [expr {$xv+0.3}] 1.06
    R via3 [expr {$xv-0.1}] 0.66 [expr {$xv+0.1}] 0.86
    R metal3 [expr {$x-0.5}] 0.0 [expr {$xv+0.3}] 1.2
    pin $net metal3 [expr {$x-0.5}] 0.0 [expr {$x+0.5}] 1.2
}

# ---------------------------------------------------------------- bottom plates
# a Via4 in the bottom rim of each active plate, a Metal4 line down under its column to
# the net's Metal3 track in the foot; a Metal2 leg from the track down to the pin
set nets {BSAP BFAP BSAN BFAN BSBP BFBP BSBN BFBN}
set k 0
foreach n $nets { set pinx($n) [expr {44.35 + 4.1*$k}]; incr k }
set k 0
foreach n $nets { set trk($n) [expr {$Z2 + 0.5 + 0.7*$k}]; incr k }
foreach n $nets { set xs($n) [list $pinx($n)] }
array set slot {1 -0.81 2 -0.27 3 0.27 4 0.81}
foreach key [array names bot] {
    lassign [split $key ,] c r
    set n $bot($key)
    set x [expr {[cx $c] + $slot($r)}]
    set yv [expr {[cy $r] - 4.85}]
    R via4 [expr {$x-0.1}] [expr {$yv-0.1}] [expr {$x+0.1}] [expr {$yv+0.1}]
    R metal4 [expr {$x-0.15}] [expr {$trk($n)-0.2}] [expr {$x+0.15}] [expr {$yv+0.15}]
    R via3 [expr {$x-0.1}] [expr {$trk($n)-0.1}] [expr {$x+0.1}] [expr {$trk($n)+0.1}]
    lappend xs($n) $x
}
foreach n $nets {
    set x1 [tcl::mathfunc::min {*}$xs($n)]
    set x2 [tcl::mathfunc::max {*}$xs($n)]
    R metal3 [expr {$x1-0.25}] [expr {$trk($n)-0.15}] [expr {$x2+0.25}] [expr {$trk($n)+0.15}]
    set x $pinx($n)
    R via2 [expr {$x-0.1}] [expr {$trk($n)-0.1}] [expr {$x+0.1}] [expr {$trk($n)+0.1}]
    R metal2 [expr {$x-0.15}] 0.35 [expr {$x+0.15}] [expr {$trk($n)+0.15}]
    R via2 [expr {$x-0.1}] 0.4 [expr {$x+0.1}] 0.6
    pin $n metal3 [expr {$x-0.5}] 0.0 [expr {$x+0.5}] 1.2
}

# a VSS strip (Metal3 and Metal4, tied up to the sheet) between the summing stacks and
# the lowest track
R metal3 14.0 3.3 41.0 3.7
R metal4 14.0 3.3 41.0 3.7
for {set x 14.5} {$x < 41.0} {set x [expr {$x + 3.0}]} {
    R via3 [expr {$x-0.1}] 3.4 [expr {$x+0.1}] 3.6
    R via4 [expr {$x-0.1}] 3.4 [expr {$x+0.1}] 3.6
}

# ---------------------------------------------------------------- VSS pin
# a Metal5 tab from the sheet down into the foot, a stack to a Metal2 pin
R metal5 39.4 1.0 40.6 2.6
R via4 39.7 1.2 40.3 1.8
R metal4 39.4 1.1 40.6 1.9
R via3 39.7 1.2 40.3 1.8
R metal3 39.4 1.1 40.6 1.9
R via2 39.7 1.2 40.3 1.8
pin VSS metal2 39.0 0.0 41.0 2.0

# ---------------------------------------------------------------- write
select top cell
puts "cap_array: [f $W] x [f $H] um"
writeall force
gds write cap_array.gds
quit -noprompt
