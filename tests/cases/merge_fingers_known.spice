* Tolvern -- test case of layout/merge_fingers.tcl (hand-written): an extracted-looking core.
* X1..X3: three fingers of one nmos between a and b, the middle one the other way round
* (merged: w 6u, ng 3, area on a 0.1p + 0.4p + 0.5p = 1.0p, on b 0.2p + 0.3p + 0.6p = 1.1p).
* X4: the same nets but another gate (kept apart). X5, X6: two pmos fingers on a continuation line. R1, C1, X7 (MIM)
* copied unchanged.
.subckt core a b g g2 VDD VSS
X1 a g b VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=2u l=0.5u pre_layout=0
X2 b g a VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=2u l=0.5u pre_layout=0
X3 a g b VSS sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=2u l=0.5u pre_layout=0
X4 a g2 b VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.5u pre_layout=0
X5 a g VDD VDD sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=4u l=0.13u pre_layout=0
X6 VDD g a VDD
+ sg13_lv_pmos ad=2p pd=2u as=2p ps=2u w=4u l=0.13u pre_layout=0
R1 a b 1k
C1 a b 1f
X7 a b cap_cmim l=5u w=5u
.ends
