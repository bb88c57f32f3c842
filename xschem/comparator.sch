v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 80 0 0 {name=p3 lab=VINP}
C {ipin.sym} -900 120 0 0 {name=p4 lab=VINN}
C {ipin.sym} -900 160 0 0 {name=p5 lab=RESP}
C {ipin.sym} -900 200 0 0 {name=p6 lab=RESN}
C {ipin.sym} -900 240 0 0 {name=p7 lab=REFP}
C {ipin.sym} -900 280 0 0 {name=p8 lab=REFN}
C {ipin.sym} -900 320 0 0 {name=p9 lab=VCM}
C {ipin.sym} -900 360 0 0 {name=p10 lab=TRKV}
C {ipin.sym} -900 400 0 0 {name=p11 lab=TRKV_N}
C {ipin.sym} -900 440 0 0 {name=p12 lab=TRKR}
C {ipin.sym} -900 480 0 0 {name=p13 lab=TRKR_N}
C {ipin.sym} -900 520 0 0 {name=p14 lab=TOP}
C {ipin.sym} -900 560 0 0 {name=p15 lab=TOP_N}
C {ipin.sym} -900 600 0 0 {name=p16 lab=LAT}
C {ipin.sym} -900 640 0 0 {name=p17 lab=LAT_N}
C {ipin.sym} -900 840 0 0 {name=p22 lab=CLKS}
C {ipin.sym} -900 680 0 0 {name=p18 lab=LZ}
C {ipin.sym} -900 720 0 0 {name=p19 lab=LZ_N}
C {opin.sym} -900 760 0 0 {name=p20 lab=Q}
C {opin.sym} -900 800 0 0 {name=p21 lab=QB}
T {comparator: switched-capacitor threshold, StrongARM latch, NAND SR output latch.} -900 -400 0 0 0.4 0.4 {}
T {Tracking (phase B): TOP holds the top plates XP/XN at VCM; TRKV or TRKR puts VINP/VINN or RESP/RESN on the} -900 -340 0 0 0.2 0.2 {}
T {8-unit input capacitors (bottom plates BPP/BPN); the 1-unit threshold capacitors sit on REFN (P side) and REFP (N side).} -900 -315 0 0 0.2 0.2 {}
T {TOP falls first (bottom-plate sampling). LAT (after tracking): input capacitors to VCM, threshold capacitors P: REFN->REFP,} -900 -290 0 0 0.2 0.2 {}
T {N: REFP->REFN, so XP-XN = (-Cin*(Vsp-Vsn) + Cth*2*(REFP-REFN))/Ctot and Q = 1 iff Vsp-Vsn > (Cth/Cin)*2*(REFP-REFN)} -900 -265 0 0 0.2 0.2 {}
T {= 2*0.6/8 = +0.15 V. REFP/REFN swapped at the instance gives -0.15 V. LZ: threshold capacitors on VCM in both phases, level 0.} -900 -240 0 0 0.2 0.2 {}
T {The level is a capacitor ratio (eight unit cells : one); top-plate parasitics only scale the signal, not the level.} -900 -215 0 0 0.2 0.2 {}
T {LAT rises as the tracking phase ends (the converter gives it PH_B_N); the StrongARM fires on CLKS (phase A), after the bottom plates settled over the non-overlap gap.} -900 -190 0 0 0.2 0.2 {}
T {sg13_lv_nmos/pmos: as/ad/ps/pd are left at 0, so the kit subcircuit computes the junction areas from w and ng.} -900 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=SVPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VINP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TRKV}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=BPP}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {SVPN: nmos half of SVP, on with TRKV} 45 35 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=SVPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 0 {name=l5 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=TRKV_N}
C {lab_pin.sym} 270 -30 0 0 {name=l7 sig_type=std_logic lab=BPP}
C {lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {SVPP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 295 35 0 0 0.12 0.12 {}
T {SVPN/SVPP: input track, P: transmission gate for 0.3..0.9 V; Ron ~2 kOhm x 51 fF settles in ns; small junctions keep the input load low} -20 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=SVNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=TRKV}
C {lab_pin.sym} 720 30 0 0 {name=l11 sig_type=std_logic lab=BPN}
C {lab_pin.sym} 720 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {SVNN: nmos half of SVN, on with TRKV} 745 35 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 0 0 0 {name=SVNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 30 0 0 {name=l13 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 930 0 0 0 {name=l14 sig_type=std_logic lab=TRKV_N}
C {lab_pin.sym} 970 -30 0 0 {name=l15 sig_type=std_logic lab=BPN}
C {lab_pin.sym} 970 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {SVNP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 995 35 0 0 0.12 0.12 {}
T {SVNN/SVNP: input track, N: as SVP} 680 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=SRPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=RESP}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=TRKR}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=BPP}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {SRPN: nmos half of SRP, on with TRKR} 45 335 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 300 0 0 {name=SRPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 330 0 0 {name=l21 sig_type=std_logic lab=RESP}
C {lab_pin.sym} 230 300 0 0 {name=l22 sig_type=std_logic lab=TRKR_N}
C {lab_pin.sym} 270 270 0 0 {name=l23 sig_type=std_logic lab=BPP}
C {lab_pin.sym} 270 300 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {SRPP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 295 335 0 0 0.12 0.12 {}
T {SRPN/SRPP: residue track, P: as SVP; with SVP off its ~2 fF of junction is all the OTA sees of the unused path} -20 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=SRNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l25 sig_type=std_logic lab=RESN}
C {lab_pin.sym} 680 300 0 0 {name=l26 sig_type=std_logic lab=TRKR}
C {lab_pin.sym} 720 330 0 0 {name=l27 sig_type=std_logic lab=BPN}
C {lab_pin.sym} 720 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {SRNN: nmos half of SRN, on with TRKR} 745 335 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 300 0 0 {name=SRNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 330 0 0 {name=l29 sig_type=std_logic lab=RESN}
C {lab_pin.sym} 930 300 0 0 {name=l30 sig_type=std_logic lab=TRKR_N}
C {lab_pin.sym} 970 270 0 0 {name=l31 sig_type=std_logic lab=BPN}
C {lab_pin.sym} 970 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {SRNP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 995 335 0 0 0.12 0.12 {}
T {SRNN/SRNP: residue track, N: as SRP} 680 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=SCPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 20 630 0 0 {name=l35 sig_type=std_logic lab=BPP}
C {lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {SCPN: nmos half of SCP, on with LAT} 45 635 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=SCPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 630 0 0 {name=l37 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 230 600 0 0 {name=l38 sig_type=std_logic lab=LAT_N}
C {lab_pin.sym} 270 570 0 0 {name=l39 sig_type=std_logic lab=BPP}
C {lab_pin.sym} 270 600 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {SCPP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 295 635 0 0 0.12 0.12 {}
T {SCPN/SCPP: input capacitor to VCM in phase A: at 0.6 V both halves are weak at ss_cold (1u/2u left 14 % unsettled after 2 ns, +24 mV on the level); 2u/4u settles to < 1 mV before the latch fires} -20 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=SCNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l41 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 680 600 0 0 {name=l42 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 720 630 0 0 {name=l43 sig_type=std_logic lab=BPN}
C {lab_pin.sym} 720 600 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {SCNN: nmos half of SCN, on with LAT} 745 635 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 600 0 0 {name=SCNP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 630 0 0 {name=l45 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 930 600 0 0 {name=l46 sig_type=std_logic lab=LAT_N}
C {lab_pin.sym} 970 570 0 0 {name=l47 sig_type=std_logic lab=BPN}
C {lab_pin.sym} 970 600 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {SCNP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 995 635 0 0 0.12 0.12 {}
T {SCNN/SCNP: as SCP} 680 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=STPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l49 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 900 0 0 {name=l50 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 20 930 0 0 {name=l51 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 900 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {STPN: nmos half of STP, on with TOP} 45 935 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 900 0 0 {name=STPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 930 0 0 {name=l53 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 230 900 0 0 {name=l54 sig_type=std_logic lab=TOP_N}
C {lab_pin.sym} 270 870 0 0 {name=l55 sig_type=std_logic lab=XP}
C {lab_pin.sym} 270 900 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {STPP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 295 935 0 0 0.12 0.12 {}
T {STPN/STPP: top plate to VCM while TOP: small (charge injection is common mode and matched); passes 0.6 V at ss_cold as a pair} -20 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=STNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l57 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 680 900 0 0 {name=l58 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 720 930 0 0 {name=l59 sig_type=std_logic lab=XN}
C {lab_pin.sym} 720 900 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {STNN: nmos half of STN, on with TOP} 745 935 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 900 0 0 {name=STNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 930 0 0 {name=l61 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 930 900 0 0 {name=l62 sig_type=std_logic lab=TOP_N}
C {lab_pin.sym} 970 870 0 0 {name=l63 sig_type=std_logic lab=XN}
C {lab_pin.sym} 970 900 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {STNP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 995 935 0 0 0.12 0.12 {}
T {STNN/STNP: as STP} 680 810 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 1250 0 0 {name=CINP1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1220 0 0 {name=l904 sig_type=std_logic lab=XP}
C {lab_pin.sym} 100 1280 0 0 {name=l905 sig_type=std_logic lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 0 4400 0 0 {name=CINP2 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4370 0 0 {name=l906 sig_type=std_logic lab=XP}
C {lab_pin.sym} 0 4430 0 0 {name=l907 sig_type=std_logic lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 200 4400 0 0 {name=CINP3 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 4370 0 0 {name=l908 sig_type=std_logic lab=XP}
C {lab_pin.sym} 200 4430 0 0 {name=l909 sig_type=std_logic lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 400 4400 0 0 {name=CINP4 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 4370 0 0 {name=l910 sig_type=std_logic lab=XP}
C {lab_pin.sym} 400 4430 0 0 {name=l911 sig_type=std_logic lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 600 4400 0 0 {name=CINP5 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 4370 0 0 {name=l912 sig_type=std_logic lab=XP}
C {lab_pin.sym} 600 4430 0 0 {name=l913 sig_type=std_logic lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 800 4400 0 0 {name=CINP6 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 800 4370 0 0 {name=l914 sig_type=std_logic lab=XP}
C {lab_pin.sym} 800 4430 0 0 {name=l915 sig_type=std_logic lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 1000 4400 0 0 {name=CINP7 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 4370 0 0 {name=l916 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1000 4430 0 0 {name=l917 sig_type=std_logic lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 1200 4400 0 0 {name=CINP8 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 4370 0 0 {name=l918 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1200 4430 0 0 {name=l919 sig_type=std_logic lab=BPP}
T {CINP1..CINP8: input capacitor, 8 repeated unit cells 2u x 2u (8 x 6.3 fF = 51 fF; eight instances, not m=8, so each unit takes its own mismatch draw; units 2..8 are drawn in the row below): kT/C 0.3 mV; about 55 fF on RESP with the switches} 150 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 1250 0 0 {name=CTHP model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1220 0 0 {name=l67 sig_type=std_logic lab=XP}
C {lab_pin.sym} 500 1280 0 0 {name=l68 sig_type=std_logic lab=TBP}
T {CTHP: threshold capacitor, 1 unit cell: Cth/Cin = 1/8 sets the level to 2*Vref/8 = Vref/4; 1 %*um area mismatch -> ~0.5 mV} 550 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1250 0 0 {name=CINN1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1220 0 0 {name=l920 sig_type=std_logic lab=XN}
C {lab_pin.sym} 900 1280 0 0 {name=l921 sig_type=std_logic lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 1600 4400 0 0 {name=CINN2 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 4370 0 0 {name=l922 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1600 4430 0 0 {name=l923 sig_type=std_logic lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 1800 4400 0 0 {name=CINN3 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 4370 0 0 {name=l924 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1800 4430 0 0 {name=l925 sig_type=std_logic lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 2000 4400 0 0 {name=CINN4 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 4370 0 0 {name=l926 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2000 4430 0 0 {name=l927 sig_type=std_logic lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 2200 4400 0 0 {name=CINN5 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 4370 0 0 {name=l928 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2200 4430 0 0 {name=l929 sig_type=std_logic lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 2400 4400 0 0 {name=CINN6 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 4370 0 0 {name=l930 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2400 4430 0 0 {name=l931 sig_type=std_logic lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 2600 4400 0 0 {name=CINN7 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 4370 0 0 {name=l932 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2600 4430 0 0 {name=l933 sig_type=std_logic lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 2800 4400 0 0 {name=CINN8 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 4370 0 0 {name=l934 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2800 4430 0 0 {name=l935 sig_type=std_logic lab=BPN}
T {CINN1..CINN8: as CINP1..CINP8} 950 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1250 0 0 {name=CTHN model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1220 0 0 {name=l71 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1300 1280 0 0 {name=l72 sig_type=std_logic lab=TBN}
T {CTHN: as CTHP} 1350 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=SAPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1520 0 0 {name=l73 sig_type=std_logic lab=REFN}
C {lab_pin.sym} -20 1550 0 0 {name=l74 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 1580 0 0 {name=l75 sig_type=std_logic lab=TBP}
C {lab_pin.sym} 20 1550 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {SAPN: nmos half of SAP, on with G1} 45 1585 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1550 0 0 {name=SAPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1580 0 0 {name=l77 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 230 1550 0 0 {name=l78 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 270 1520 0 0 {name=l79 sig_type=std_logic lab=TBP}
C {lab_pin.sym} 270 1550 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {SAPP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 295 1585 0 0 0.12 0.12 {}
T {SAPN/SAPP: P threshold capacitor to REFN in phase B (G1 = LAT' LZ'); 6 fF needs little; TG passes 0.3 and 0.9 V (instances swap REFP/REFN)} -20 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1550 0 0 {name=SBPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1520 0 0 {name=l81 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 680 1550 0 0 {name=l82 sig_type=std_logic lab=G2}
C {lab_pin.sym} 720 1580 0 0 {name=l83 sig_type=std_logic lab=TBP}
C {lab_pin.sym} 720 1550 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {SBPN: nmos half of SBP, on with G2} 745 1585 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1550 0 0 {name=SBPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 1580 0 0 {name=l85 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 930 1550 0 0 {name=l86 sig_type=std_logic lab=G2N}
C {lab_pin.sym} 970 1520 0 0 {name=l87 sig_type=std_logic lab=TBP}
C {lab_pin.sym} 970 1550 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {SBPP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 995 1585 0 0 0.12 0.12 {}
T {SBPN/SBPP: P threshold capacitor to REFP in phase A (G2 = LAT LZ')} 680 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=SANN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1820 0 0 {name=l89 sig_type=std_logic lab=REFP}
C {lab_pin.sym} -20 1850 0 0 {name=l90 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 1880 0 0 {name=l91 sig_type=std_logic lab=TBN}
C {lab_pin.sym} 20 1850 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {SANN: nmos half of SAN, on with G1} 45 1885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1850 0 0 {name=SANP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1880 0 0 {name=l93 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 230 1850 0 0 {name=l94 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 270 1820 0 0 {name=l95 sig_type=std_logic lab=TBN}
C {lab_pin.sym} 270 1850 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {SANP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 295 1885 0 0 0.12 0.12 {}
T {SANN/SANP: N threshold capacitor to REFP in phase B} -20 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1850 0 0 {name=SBNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1820 0 0 {name=l97 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 680 1850 0 0 {name=l98 sig_type=std_logic lab=G2}
C {lab_pin.sym} 720 1880 0 0 {name=l99 sig_type=std_logic lab=TBN}
C {lab_pin.sym} 720 1850 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {SBNN: nmos half of SBN, on with G2} 745 1885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1850 0 0 {name=SBNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 1880 0 0 {name=l101 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 930 1850 0 0 {name=l102 sig_type=std_logic lab=G2N}
C {lab_pin.sym} 970 1820 0 0 {name=l103 sig_type=std_logic lab=TBN}
C {lab_pin.sym} 970 1850 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {SBNP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 995 1885 0 0 0.12 0.12 {}
T {SBNN/SBNP: N threshold capacitor to REFN in phase A} 680 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2150 0 0 {name=SZPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2120 0 0 {name=l105 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 2150 0 0 {name=l106 sig_type=std_logic lab=LZ}
C {lab_pin.sym} 20 2180 0 0 {name=l107 sig_type=std_logic lab=TBP}
C {lab_pin.sym} 20 2150 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {SZPN: nmos half of SZP, on with LZ} 45 2185 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2150 0 0 {name=SZPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 2180 0 0 {name=l109 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 230 2150 0 0 {name=l110 sig_type=std_logic lab=LZ_N}
C {lab_pin.sym} 270 2120 0 0 {name=l111 sig_type=std_logic lab=TBP}
C {lab_pin.sym} 270 2150 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {SZPP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 295 2185 0 0 0.12 0.12 {}
T {SZPN/SZPP: level zero: threshold capacitors on VCM in both phases} -20 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2150 0 0 {name=SZNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2120 0 0 {name=l113 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 680 2150 0 0 {name=l114 sig_type=std_logic lab=LZ}
C {lab_pin.sym} 720 2180 0 0 {name=l115 sig_type=std_logic lab=TBN}
C {lab_pin.sym} 720 2150 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {SZNN: nmos half of SZN, on with LZ} 745 2185 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 2150 0 0 {name=SZNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 2180 0 0 {name=l117 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 930 2150 0 0 {name=l118 sig_type=std_logic lab=LZ_N}
C {lab_pin.sym} 970 2120 0 0 {name=l119 sig_type=std_logic lab=TBN}
C {lab_pin.sym} 970 2150 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {SZNP: pmos half, twice the nmos width for a flat Ron across 0.3..0.9 V} 995 2185 0 0 0.12 0.12 {}
T {SZNN/SZNP: as SZP} 680 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=NG1P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l121 sig_type=std_logic lab=ng1_m}
C {lab_pin.sym} -20 2500 0 0 {name=l122 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 20 2470 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2500 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {NG1P1: series pull-up, twice the nmos width} 45 2535 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2500 0 0 {name=NG1P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 2530 0 0 {name=l125 sig_type=std_logic lab=G1}
C {lab_pin.sym} 230 2500 0 0 {name=l126 sig_type=std_logic lab=LZ}
C {lab_pin.sym} 270 2470 0 0 {name=l127 sig_type=std_logic lab=ng1_m}
C {lab_pin.sym} 270 2500 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {NG1P2: series pull-up} 295 2535 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2500 0 0 {name=NG1N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2470 0 0 {name=l129 sig_type=std_logic lab=G1}
C {lab_pin.sym} 480 2500 0 0 {name=l130 sig_type=std_logic lab=LAT}
C {lab_pin.sym} 520 2530 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2500 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {NG1N1: pull-down, minimum} 545 2535 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2500 0 0 {name=NG1N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 2470 0 0 {name=l133 sig_type=std_logic lab=G1}
C {lab_pin.sym} 730 2500 0 0 {name=l134 sig_type=std_logic lab=LZ}
C {lab_pin.sym} 770 2530 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 2500 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {NG1N2: pull-down, minimum} 795 2535 0 0 0.12 0.12 {}
T {NG1: G1 = NOR(LAT, LZ): minimum gates, drives two 0.5u switch gates} -20 2410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=NG2P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l137 sig_type=std_logic lab=ng2_m}
C {lab_pin.sym} -20 2800 0 0 {name=l138 sig_type=std_logic lab=LAT_N}
C {lab_pin.sym} 20 2770 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2800 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {NG2P1: series pull-up, twice the nmos width} 45 2835 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2800 0 0 {name=NG2P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 2830 0 0 {name=l141 sig_type=std_logic lab=G2}
C {lab_pin.sym} 230 2800 0 0 {name=l142 sig_type=std_logic lab=LZ}
C {lab_pin.sym} 270 2770 0 0 {name=l143 sig_type=std_logic lab=ng2_m}
C {lab_pin.sym} 270 2800 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {NG2P2: series pull-up} 295 2835 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2800 0 0 {name=NG2N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2770 0 0 {name=l145 sig_type=std_logic lab=G2}
C {lab_pin.sym} 480 2800 0 0 {name=l146 sig_type=std_logic lab=LAT_N}
C {lab_pin.sym} 520 2830 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2800 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {NG2N1: pull-down, minimum} 545 2835 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2800 0 0 {name=NG2N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 2770 0 0 {name=l149 sig_type=std_logic lab=G2}
C {lab_pin.sym} 730 2800 0 0 {name=l150 sig_type=std_logic lab=LZ}
C {lab_pin.sym} 770 2830 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 2800 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {NG2N2: pull-down, minimum} 795 2835 0 0 0.12 0.12 {}
T {NG2: G2 = NOR(LAT_N, LZ)} -20 2710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3100 0 0 {name=IG1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3130 0 0 {name=l153 sig_type=std_logic lab=G1N}
C {lab_pin.sym} -20 3100 0 0 {name=l154 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 3070 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3100 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {IG1P: pull-up of IG1} 45 3135 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 3100 0 0 {name=IG1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 3070 0 0 {name=l157 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 230 3100 0 0 {name=l158 sig_type=std_logic lab=G1}
C {lab_pin.sym} 270 3130 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 3100 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {IG1N: pull-down of IG1} 295 3135 0 0 0.12 0.12 {}
T {IG1: complement of G1 for the pmos of SAP/SAN} -20 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3100 0 0 {name=IG2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3130 0 0 {name=l161 sig_type=std_logic lab=G2N}
C {lab_pin.sym} 680 3100 0 0 {name=l162 sig_type=std_logic lab=G2}
C {lab_pin.sym} 720 3070 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 3100 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {IG2P: pull-up of IG2} 745 3135 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 3100 0 0 {name=IG2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 3070 0 0 {name=l165 sig_type=std_logic lab=G2N}
C {lab_pin.sym} 930 3100 0 0 {name=l166 sig_type=std_logic lab=G2}
C {lab_pin.sym} 970 3130 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 3100 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {IG2N: pull-down of IG2} 995 3135 0 0 0.12 0.12 {}
T {IG2: complement of G2 for the pmos of SBP/SBN} 680 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MT l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l201 sig_type=std_logic lab=SS}
C {lab_pin.sym} 1980 900 0 0 {name=l202 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 2020 930 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {MT: tail switch: strongly on, not a current source; the pair's speed sets the decision time} 2045 935 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MB l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l936 sig_type=std_logic lab=SS}
C {lab_pin.sym} 2380 900 0 0 {name=l937 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 930 0 0 {name=l938 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 900 0 0 {name=l939 sig_type=std_logic lab=VSS}
T {MB: tail bleeder, always on (0.15u/10u: about 210 kOhm, at most 2.3 uA at tt): holds the tail node SS while MT and the pair are off in reset, so that no decision starts from a floating SS that kept the last cycle's charge; a floating SS also let ngspice's Newton iterates run off at the tail's turn-on (Tolvern design failures, Whole converter)} 2445 935 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 650 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 620 0 0 {name=l205 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1680 650 0 0 {name=l206 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1720 680 0 0 {name=l207 sig_type=std_logic lab=SS}
C {lab_pin.sym} 1720 650 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {M1: input pair: 2u x 0.5u = 1 um2, Avt 3.9 mV*um -> 5.5 mV sigma for the pair at the top plates (/~0.7 at the inputs); ~10 fF of gate on each top plate} 1745 685 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 650 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 620 0 0 {name=l209 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2280 650 0 0 {name=l210 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2320 680 0 0 {name=l211 sig_type=std_logic lab=SS}
C {lab_pin.sym} 2320 650 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {M2: input pair, mate of M1} 2345 685 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=M3 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l213 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1680 400 0 0 {name=l214 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1720 430 0 0 {name=l215 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1720 400 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {M3: cross-coupled nmos; its mismatch is divided by the pair's gain} 1745 435 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=M4 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l217 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 2280 400 0 0 {name=l218 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 2320 430 0 0 {name=l219 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2320 400 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {M4: mate of M3} 2345 435 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 150 0 0 {name=M5 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 180 0 0 {name=l221 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1680 150 0 0 {name=l222 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1720 120 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 150 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {M5: cross-coupled pmos} 1745 185 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 150 0 0 {name=M6 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 180 0 0 {name=l225 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 2280 150 0 0 {name=l226 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 2320 120 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 150 0 0 {name=l228 sig_type=std_logic lab=VDD}
T {M6: mate of M5} 2345 185 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 150 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 180 0 0 {name=l229 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1380 150 0 0 {name=l230 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1420 120 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 150 0 0 {name=l232 sig_type=std_logic lab=VDD}
T {MR1: reset OUTA to VDD while CLKS is low (phase B and the gap)} 1445 185 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 150 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 180 0 0 {name=l233 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 2580 150 0 0 {name=l234 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 2620 120 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 150 0 0 {name=l236 sig_type=std_logic lab=VDD}
T {MR2: reset OUTB} 2645 185 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 480 0 0 {name=l237 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1380 450 0 0 {name=l238 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1420 420 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 450 0 0 {name=l240 sig_type=std_logic lab=VDD}
T {MR3: reset DA: no memory from the last decision} 1445 485 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 450 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 480 0 0 {name=l241 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2580 450 0 0 {name=l242 sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 2620 420 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 450 0 0 {name=l244 sig_type=std_logic lab=VDD}
T {MR4: reset DB} 2645 485 0 0 0.12 0.12 {}
T {StrongARM: XN > XP pulls OUTA low (Vsp-Vsn above the level); IA then sets the NOR latch to Q = 1.} 1400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=IAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 0 {name=l245 sig_type=std_logic lab=SETP}
C {lab_pin.sym} 1380 1300 0 0 {name=l246 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1420 1270 0 0 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1300 0 0 {name=l248 sig_type=std_logic lab=VDD}
T {IAP: pull-up of IA} 1445 1335 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1300 0 0 {name=IAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1270 0 0 {name=l249 sig_type=std_logic lab=SETP}
C {lab_pin.sym} 1630 1300 0 0 {name=l250 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1670 1330 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 1300 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {IAN: pull-down of IA} 1695 1335 0 0 0.12 0.12 {}
T {IA: isolates OUTA from the latch: equal, state-independent load on both StrongARM outputs (a NAND latch there gave 18 mV of hysteresis)} 1380 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=IBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 0 {name=l253 sig_type=std_logic lab=RSTP}
C {lab_pin.sym} 2080 1300 0 0 {name=l254 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 2120 1270 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1300 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {IBP: pull-up of IB} 2145 1335 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 1300 0 0 {name=IBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 1270 0 0 {name=l257 sig_type=std_logic lab=RSTP}
C {lab_pin.sym} 2330 1300 0 0 {name=l258 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 2370 1330 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 1300 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {IBN: pull-down of IB} 2395 1335 0 0 0.12 0.12 {}
T {IB: isolates OUTB, mate of IA} 2080 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=NQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1630 0 0 {name=l261 sig_type=std_logic lab=nq_m}
C {lab_pin.sym} 1380 1600 0 0 {name=l262 sig_type=std_logic lab=RSTP}
C {lab_pin.sym} 1420 1570 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1600 0 0 {name=l264 sig_type=std_logic lab=VDD}
T {NQP1: series pull-up, twice the nmos width} 1445 1635 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1600 0 0 {name=NQP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 1630 0 0 {name=l265 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1630 1600 0 0 {name=l266 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1670 1570 0 0 {name=l267 sig_type=std_logic lab=nq_m}
C {lab_pin.sym} 1670 1600 0 0 {name=l268 sig_type=std_logic lab=VDD}
T {NQP2: series pull-up} 1695 1635 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1600 0 0 {name=NQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1570 0 0 {name=l269 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1880 1600 0 0 {name=l270 sig_type=std_logic lab=RSTP}
C {lab_pin.sym} 1920 1630 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1600 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {NQN1: pull-down, minimum} 1945 1635 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1600 0 0 {name=NQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 1570 0 0 {name=l273 sig_type=std_logic lab=QI}
C {lab_pin.sym} 2130 1600 0 0 {name=l274 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 2170 1630 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 1600 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {NQN2: pull-down, minimum} 2195 1635 0 0 0.12 0.12 {}
T {NQ: NOR SR latch: SETP high (OUTA low) -> QBI = 0, QI = 1; SETP = RSTP = 0 in reset -> holds through phase B} 1380 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1900 0 0 {name=NQBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1930 0 0 {name=l277 sig_type=std_logic lab=nqb_m}
C {lab_pin.sym} 1380 1900 0 0 {name=l278 sig_type=std_logic lab=SETP}
C {lab_pin.sym} 1420 1870 0 0 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1900 0 0 {name=l280 sig_type=std_logic lab=VDD}
T {NQBP1: series pull-up, twice the nmos width} 1445 1935 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1900 0 0 {name=NQBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 1930 0 0 {name=l281 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1630 1900 0 0 {name=l282 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1670 1870 0 0 {name=l283 sig_type=std_logic lab=nqb_m}
C {lab_pin.sym} 1670 1900 0 0 {name=l284 sig_type=std_logic lab=VDD}
T {NQBP2: series pull-up} 1695 1935 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1900 0 0 {name=NQBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1870 0 0 {name=l285 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1880 1900 0 0 {name=l286 sig_type=std_logic lab=SETP}
C {lab_pin.sym} 1920 1930 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1900 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {NQBN1: pull-down, minimum} 1945 1935 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1900 0 0 {name=NQBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 1870 0 0 {name=l289 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 2130 1900 0 0 {name=l290 sig_type=std_logic lab=QI}
C {lab_pin.sym} 2170 1930 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 1900 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {NQBN2: pull-down, minimum} 2195 1935 0 0 0.12 0.12 {}
T {NQB: NOR SR latch, other half} 1380 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2200 0 0 {name=IQP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2230 0 0 {name=l293 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 2200 0 0 {name=l294 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1420 2170 0 0 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2200 0 0 {name=l296 sig_type=std_logic lab=VDD}
T {IQP: pull-up of IQ} 1445 2235 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 2200 0 0 {name=IQN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 2170 0 0 {name=l297 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1630 2200 0 0 {name=l298 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1670 2230 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 2200 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {IQN: pull-down of IQ} 1695 2235 0 0 0.12 0.12 {}
T {IQ: output buffer: Q = NOT QBI, keeps the latch free of the outside load} 1380 2110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2200 0 0 {name=IQBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2230 0 0 {name=l301 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2080 2200 0 0 {name=l302 sig_type=std_logic lab=QI}
C {lab_pin.sym} 2120 2170 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 2200 0 0 {name=l304 sig_type=std_logic lab=VDD}
T {IQBP: pull-up of IQB} 2145 2235 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 2200 0 0 {name=IQBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 2170 0 0 {name=l305 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2330 2200 0 0 {name=l306 sig_type=std_logic lab=QI}
C {lab_pin.sym} 2370 2230 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 2200 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {IQBN: pull-down of IQB} 2395 2235 0 0 0.12 0.12 {}
T {IQB: output buffer: QB = NOT QI} 2080 2110 0 0 0.15 0.15 {}
T {Estimated wire loads (schematic only; an extracted layout replaces them): 2 fF on each internal node of the latch, its clock and its inputs, about 10 um of Metal1/Metal2 with contacts. Without them the StrongARM nodes had only device capacitance, and ngspice stopped on timestep too small at its decisions.} 0 3900 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4000 0 0 {name=Cwire_outa m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 3970 0 0 {name=lw0a sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 0 4030 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 4000 0 0 {name=Cwire_outb m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 200 3970 0 0 {name=lw1a sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 200 4030 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 4000 0 0 {name=Cwire_da m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 3970 0 0 {name=lw2a sig_type=std_logic lab=DA}
C {lab_pin.sym} 400 4030 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 4000 0 0 {name=Cwire_db m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 600 3970 0 0 {name=lw3a sig_type=std_logic lab=DB}
C {lab_pin.sym} 600 4030 0 0 {name=lw3b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 4000 0 0 {name=Cwire_ss m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 800 3970 0 0 {name=lw4a sig_type=std_logic lab=SS}
C {lab_pin.sym} 800 4030 0 0 {name=lw4b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1000 4000 0 0 {name=Cwire_setp m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1000 3970 0 0 {name=lw5a sig_type=std_logic lab=SETP}
C {lab_pin.sym} 1000 4030 0 0 {name=lw5b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 4000 0 0 {name=Cwire_rstp m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 3970 0 0 {name=lw6a sig_type=std_logic lab=RSTP}
C {lab_pin.sym} 1200 4030 0 0 {name=lw6b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 4000 0 0 {name=Cwire_qi m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1400 3970 0 0 {name=lw7a sig_type=std_logic lab=QI}
C {lab_pin.sym} 1400 4030 0 0 {name=lw7b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 4000 0 0 {name=Cwire_qbi m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1600 3970 0 0 {name=lw8a sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1600 4030 0 0 {name=lw8b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 4000 0 0 {name=Cwire_clks m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1800 3970 0 0 {name=lw9a sig_type=std_logic lab=CLKS}
C {lab_pin.sym} 1800 4030 0 0 {name=lw9b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2200 4000 0 0 {name=Cwire_xp m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2200 3970 0 0 {name=lw11a sig_type=std_logic lab=XP}
C {lab_pin.sym} 2200 4030 0 0 {name=lw11b sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2400 4000 0 0 {name=Cwire_xn m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2400 3970 0 0 {name=lw12a sig_type=std_logic lab=XN}
C {lab_pin.sym} 2400 4030 0 0 {name=lw12b sig_type=std_logic lab=VSS}
