v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCMO}
C {iopin.sym} -400 280 0 0 {name=p8 lab=IBIAS}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PH_A}
C {ipin.sym} -400 360 0 0 {name=p10 lab=PH_A_N}
C {ipin.sym} -400 400 0 0 {name=p11 lab=PH_B}
C {ipin.sym} -400 440 0 0 {name=p12 lab=PH_B_N}
C {opin.sym} -400 480 0 0 {name=p13 lab=CMS}
C {ipin.sym} -400 520 0 0 {name=p14 lab=CMC}
T {Tolvern -- ota: fully differential two-stage Miller OTA with switched-capacitor CMFB (MDAC)} -400 -300 0 0 0.4 0.4 {}
T {OUTP - OUTN = +A (INP - INN). Stage 1: NMOS pair, NMOS and PMOS cascodes (telescopic). Stage 2: PMOS common source, NMOS sink. Miller Cc with series rppd nulling resistor.} -400 -250 0 0 0.25 0.25 {}
T {CM loop: CMS (SC sense of the outputs) = CMC outside the cell -> CMFB pair MC1/MC2 against VCMO -> diode MDL sets VL, the gate of the stage-1 loads M3 -> X -> stage 2 -> outputs. Miller Cc compensates it too.} -400 -215 0 0 0.25 0.25 {}
T {Junction areas: the kit's sg13_lv_nmos/pmos subcircuit computes as/ad/ps/pd from w and ng (left at 0 here).} -400 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 830 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 800 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IBIAS from the bias block (6.9 uA ss_cold, 10.2 uA tt, 15.2 uA ff_hot); 2u/1u keeps the pin at 0.40 (ff 85 C) .. 0.45 V (ss_cold)} 90 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MCP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l5 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 1730 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1700 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 1700 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {mirror of M0, 10 uA into the PMOS reference MDCP} 90 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MDCP l=2u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l9 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 1970 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l11 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 2000 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS diode 14u/2u: VCP = VDD - Vsg(MDCP) splits Vsg(M5), the whole headroom of M3 + M4, between them; 14u leaves each >= 10 mV over its Vdsat from ss -20 C to ff 85 C 1.08 V (12u starves M4 at ff 85 C, 16u M3 at ss_cold); also the PMOS current reference} 90 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MPB l=2u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 0 {name=l13 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 2270 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2300 0 0 {name=l15 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 2300 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {10 uA copy of MDCP into MB (same size as MDCP)} 90 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l17 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 2630 0 0 {name=l18 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 2600 0 0 {name=l19 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 2600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {cascode bias diode on the tail node: VCN = V(TAIL) + Vgs(MB), so M1 keeps Vds = Vgs(MB) - Vgs(M2); 2u/2u (was 1.2u) with M2 at 30u leaves M2 0.1 V over its Vdsat at ff 85 C 1.08 V (M1 0.15 V at ss_cold, 0.24 V at ff 85 C)} 90 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2900 0 0 {name=MPN2 l=2u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 0 {name=l21 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 20 2870 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2900 0 0 {name=l23 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 2900 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {10 uA copy of MDCP into MN2 (same size as MDCP)} 90 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MN2 l=6u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l25 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 20 3230 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 3200 0 0 {name=l27 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 20 3200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {reference (10 uA) for the tails and the stage-2 sinks; the family MN2, MT, MCT, M6 at L=6u (was 3u, twice the W): ro of the sink M6, which sets half of the stage-2 gain hot (ota_gain +1 dB at ff 85 C 1.08 V)} 90 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=MT l=6u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3470 0 0 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 3530 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 3500 0 0 {name=l31 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 20 3500 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {tail: 4 x MN2 = 40 uA; 10 uA of it is MB's (cascode bias), 30 uA for the pair; Vds 0.17 V at ss_cold with the inputs at VCMO (idle), Vdsat 0.12 V} 90 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MCT l=6u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 0 {name=l33 sig_type=std_logic lab=TCM}
C {lab_pin.sym} 20 3830 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 3800 0 0 {name=l35 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 20 3800 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {CMFB pair tail: 2 x MN2 = 20 uA} 90 3770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M3P l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l37 sig_type=std_logic lab=S3P}
C {lab_pin.sym} 1020 770 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l39 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1020 800 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {load, 15 uA; gate VL from the CMFB. Wide for weak inversion (Vdsat 0.14 V at ff 85 C): M3 + M4 share only Vsg(M5), 0.33 V at ff 85 C, whatever the supply. L=0.5u: L=1u at this W/L put enough gate on VL to take the CM phase margin in the idle to 50 deg (loop, tt). 60u vs MDL 37u (1.62, not 1.5) makes up for M3's lower Vds: output CM within 10 mV of VCMO in every state of the loop bench (the idle lowest, ff_hot; the amplify highest, ss 85 C 1.08 V); 38u left the latter 11.8 mV high} 1090 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=M4P l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 0 {name=l41 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1020 1070 0 0 {name=l42 sig_type=std_logic lab=S3P}
C {lab_pin.sym} 980 1100 0 0 {name=l43 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1020 1100 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {PMOS cascode, 80u (was 20u) for weak inversion: Vdsat 0.14 V at ff 85 C, where 20u sat in triode (ota_gain 77.5 dB at ff_hot)} 1090 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=M2P l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l45 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1020 1430 0 0 {name=l46 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 980 1400 0 0 {name=l47 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1020 1400 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {NMOS cascode, L=2u for ro; 30u (was 10u) for Vdsat 0.16 V at ff 85 C, where 10u sat at its saturation edge} 1090 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1700 0 0 {name=M1P l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 0 {name=l49 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 1020 1730 0 0 {name=l50 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 980 1700 0 0 {name=l51 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1020 1700 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {input pair, 15 uA each, weak inversion; gm about 0.23 mS sets the loop UGF with Cc (13-14 MHz at beta 0.45)} 1090 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 800 0 0 {name=M3N l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 830 0 0 {name=l53 sig_type=std_logic lab=S3N}
C {lab_pin.sym} 1720 770 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 800 0 0 {name=l55 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1720 800 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {same as M3P} 1790 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1100 0 0 {name=M4N l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1130 0 0 {name=l57 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1720 1070 0 0 {name=l58 sig_type=std_logic lab=S3N}
C {lab_pin.sym} 1680 1100 0 0 {name=l59 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1720 1100 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {same as M4P} 1790 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1400 0 0 {name=M2N l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 0 {name=l61 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1720 1430 0 0 {name=l62 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 1680 1400 0 0 {name=l63 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1720 1400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {same as M2P} 1790 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1700 0 0 {name=M1N l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1670 0 0 {name=l65 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 1720 1730 0 0 {name=l66 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1680 1700 0 0 {name=l67 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1720 1700 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {same as M1P} 1790 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=MDL l=0.5u w=37u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 830 0 0 {name=l69 sig_type=std_logic lab=VL}
C {lab_pin.sym} 2520 770 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 800 0 0 {name=l71 sig_type=std_logic lab=VL}
C {lab_pin.sym} 2520 800 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {diode: VL for M3 (10 uA here, 15 uA in each M3), same L as M3} 2590 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 800 0 0 {name=MDL2 l=0.5u w=37u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 830 0 0 {name=l73 sig_type=std_logic lab=VLD}
C {lab_pin.sym} 3220 770 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 800 0 0 {name=l75 sig_type=std_logic lab=VLD}
C {lab_pin.sym} 3220 800 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {dummy diode: same Vds on MC2 as on MC1} 3290 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1100 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1070 0 0 {name=l77 sig_type=std_logic lab=VL}
C {lab_pin.sym} 2520 1130 0 0 {name=l78 sig_type=std_logic lab=TCM}
C {lab_pin.sym} 2480 1100 0 0 {name=l79 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2520 1100 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {CMFB pair, 10 uA each: CMC up -> more current in MDL -> VL down -> M3 up -> X up -> outputs down. CM loop UGF about 7 MHz} 2590 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1100 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1070 0 0 {name=l81 sig_type=std_logic lab=VLD}
C {lab_pin.sym} 3220 1130 0 0 {name=l82 sig_type=std_logic lab=TCM}
C {lab_pin.sym} 3180 1100 0 0 {name=l83 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 3220 1100 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {reference side at VCMO (gate only: no DC load on VCMO)} 3290 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 800 0 0 {name=M5P l=0.5u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 830 0 0 {name=l85 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3920 770 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3880 800 0 0 {name=l87 sig_type=std_logic lab=XP}
C {lab_pin.sym} 3920 800 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {stage 2 driver, 40 uA; 120u (was 70u) for Vdsat 0.15 V at ff 85 C: at +0.32 V a side on VCMO 0.55 V it keeps 0.21 V from 1.08 V (70u on 0.6 V kept 0.15 V against 0.17 V, ota_gain 66 dB); short L for the X-node cap} 3990 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1100 0 0 {name=M6P l=6u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1070 0 0 {name=l89 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3920 1130 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 1100 0 0 {name=l91 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 3920 1100 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {stage 2 sink, 4 x MN2 = 40 uA, L=6u for ro; Vdsat 0.19 V at ff 85 C against 0.23 V at -0.32 V a side on VCMO 0.55 V} 3990 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 1400 0 0 {name=RZP w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1 value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {lab_pin.sym} 4200 1370 0 0 {name=l93 sig_type=std_logic lab=XP}
C {lab_pin.sym} 4200 1430 0 0 {name=l94 sig_type=std_logic lab=CZP}
T {nulling resistor, about 4 kOhm (a few times 1/gm5): moves the Miller zero to the left half plane} 4260 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1700 0 0 {name=CCP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1670 0 0 {name=l95 sig_type=std_logic lab=CZP}
C {lab_pin.sym} 4200 1730 0 0 {name=l96 sig_type=std_logic lab=OUTP}
T {Miller cap, about 1 pF: loop UGF = beta gm1 / (2 pi Cc); also compensates the CM loop} 4260 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 800 0 0 {name=M5N l=0.5u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 830 0 0 {name=l97 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4720 770 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4680 800 0 0 {name=l99 sig_type=std_logic lab=XN}
C {lab_pin.sym} 4720 800 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {same as M5P} 4790 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1100 0 0 {name=M6N l=6u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 1070 0 0 {name=l101 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4720 1130 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4680 1100 0 0 {name=l103 sig_type=std_logic lab=VN2}
C {lab_pin.sym} 4720 1100 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {same as M6P} 4790 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5000 1400 0 0 {name=RZN w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1 value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {lab_pin.sym} 5000 1370 0 0 {name=l105 sig_type=std_logic lab=XN}
C {lab_pin.sym} 5000 1430 0 0 {name=l106 sig_type=std_logic lab=CZN}
T {same as RZP} 5060 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5000 1700 0 0 {name=CCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 5000 1670 0 0 {name=l107 sig_type=std_logic lab=CZN}
C {lab_pin.sym} 5000 1730 0 0 {name=l108 sig_type=std_logic lab=OUTN}
T {same as CCP} 5060 1670 0 0 0.2 0.2 {}
T {SC-CMFB: fixed caps CMP/CMN sense the output CM on CMS; two switched sets, SA (on the outputs in phase A, reset to VCMO in phase B) and SB (the reverse), hold V(OUT)-V(CMS) at zero on average, so the CMFB pair sees the output CM.} 1000 4100 0 0 0.25 0.25 {}
T {RCMP/RCMN: 1 MOhm rhigh from each output to CMS give CMS its DC path (consistent with the SC steady state, where CMS equals the output CM); MOS pseudo-resistors were tried and lose to the CMFB gate leakage at ss_cold.} 1000 4135 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 4300 0 0 {name=CMP model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 4270 0 0 {name=l109 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1000 4330 0 0 {name=l110 sig_type=std_logic lab=OUTP}
T {CM sense cap, 50 fF} 1060 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 4300 0 0 {name=CMN model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 4270 0 0 {name=l111 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1400 4330 0 0 {name=l112 sig_type=std_logic lab=OUTN}
T {same as CMP} 1460 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 4300 0 0 {name=RCMP w=0.5u l=25.5u model=rhigh body=VSS spiceprefix=X b=12 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 1900 4270 0 0 {name=l113 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1900 4330 0 0 {name=l114 sig_type=std_logic lab=CMS}
T {1 MOhm rhigh (1.36 kOhm a square): DC path OUT-CMS for the operating point (the SC sets cannot give one), linear so that P and N cancel at any swing; costs about 0.3 dB of gain (2 MOhm across the outputs). A snake of 13 fingers, l=25.5u a finger as the generator draws it, b=12 bends (the kit model adds 1.081 weff + 0.18u a bend): 1.004 MOhm in 12.3 x 26.8 um, a column beside the switches; the 1.9 mm rppd bar it replaces put about 90 fF on each end} 1960 4270 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 4300 0 0 {name=RCMN w=0.5u l=25.5u model=rhigh body=VSS spiceprefix=X b=12 m=1 value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}
C {lab_pin.sym} 2300 4270 0 0 {name=l115 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2300 4330 0 0 {name=l116 sig_type=std_logic lab=CMS}
T {same as RCMP} 2360 4270 0 0 0.2 0.2 {}
T {set SA: on the outputs while PH_A is high, reset to VCMO while PH_B is high} 1000 4580 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 4700 0 0 {name=CSAP model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 4670 0 0 {name=l117 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 1000 4730 0 0 {name=l118 sig_type=std_logic lab=SAP1}
T {switched cap, 50 fF} 1060 4670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 4700 0 0 {name=CSAN model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 4670 0 0 {name=l119 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 1400 4730 0 0 {name=l120 sig_type=std_logic lab=SAN1}
T {same as CSAP} 1460 4670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4700 0 0 {name=MSAPON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4670 0 0 {name=l121 sig_type=std_logic lab=SAP1}
C {lab_pin.sym} 2020 4730 0 0 {name=l122 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1980 4700 0 0 {name=l123 sig_type=std_logic lab=PH_A}
C {lab_pin.sym} 2020 4700 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {SC-CMFB switch (half of a transmission gate)} 2090 4670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 4700 0 0 {name=MSAPOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 4730 0 0 {name=l125 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2270 4670 0 0 {name=l126 sig_type=std_logic lab=SAP1}
C {lab_pin.sym} 2230 4700 0 0 {name=l127 sig_type=std_logic lab=PH_A_N}
C {lab_pin.sym} 2270 4700 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {SC-CMFB switch (half of a transmission gate)} 2340 4670 0 0 0.2 0.2 {}
T {transmission gates: NMOS 0.5u/0.13u, PMOS 1u/0.13u (0.3..0.9 V levels at 1.08 V supply)} 2090 4760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 4700 0 0 {name=MSAPRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 4670 0 0 {name=l129 sig_type=std_logic lab=SAP1}
C {lab_pin.sym} 2820 4730 0 0 {name=l130 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 2780 4700 0 0 {name=l131 sig_type=std_logic lab=PH_B}
C {lab_pin.sym} 2820 4700 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {SC-CMFB switch (half of a transmission gate)} 2890 4670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 4700 0 0 {name=MSAPRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 4730 0 0 {name=l133 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 3070 4670 0 0 {name=l134 sig_type=std_logic lab=SAP1}
C {lab_pin.sym} 3030 4700 0 0 {name=l135 sig_type=std_logic lab=PH_B_N}
C {lab_pin.sym} 3070 4700 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {SC-CMFB switch (half of a transmission gate)} 3140 4670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5000 0 0 {name=MSANON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4970 0 0 {name=l137 sig_type=std_logic lab=SAN1}
C {lab_pin.sym} 2020 5030 0 0 {name=l138 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1980 5000 0 0 {name=l139 sig_type=std_logic lab=PH_A}
C {lab_pin.sym} 2020 5000 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {SC-CMFB switch (half of a transmission gate)} 2090 4970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 5000 0 0 {name=MSANOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 5030 0 0 {name=l141 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2270 4970 0 0 {name=l142 sig_type=std_logic lab=SAN1}
C {lab_pin.sym} 2230 5000 0 0 {name=l143 sig_type=std_logic lab=PH_A_N}
C {lab_pin.sym} 2270 5000 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {SC-CMFB switch (half of a transmission gate)} 2340 4970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 5000 0 0 {name=MSANRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 4970 0 0 {name=l145 sig_type=std_logic lab=SAN1}
C {lab_pin.sym} 2820 5030 0 0 {name=l146 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 2780 5000 0 0 {name=l147 sig_type=std_logic lab=PH_B}
C {lab_pin.sym} 2820 5000 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {SC-CMFB switch (half of a transmission gate)} 2890 4970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 5000 0 0 {name=MSANRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 5030 0 0 {name=l149 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 3070 4970 0 0 {name=l150 sig_type=std_logic lab=SAN1}
C {lab_pin.sym} 3030 5000 0 0 {name=l151 sig_type=std_logic lab=PH_B_N}
C {lab_pin.sym} 3070 5000 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {SC-CMFB switch (half of a transmission gate)} 3140 4970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5300 0 0 {name=MSACON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 5270 0 0 {name=l153 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 2020 5330 0 0 {name=l154 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1980 5300 0 0 {name=l155 sig_type=std_logic lab=PH_A}
C {lab_pin.sym} 2020 5300 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {SC-CMFB switch (half of a transmission gate)} 2090 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 5300 0 0 {name=MSACOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 5330 0 0 {name=l157 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 2270 5270 0 0 {name=l158 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 2230 5300 0 0 {name=l159 sig_type=std_logic lab=PH_A_N}
C {lab_pin.sym} 2270 5300 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {SC-CMFB switch (half of a transmission gate)} 2340 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 5300 0 0 {name=MSACRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 5270 0 0 {name=l161 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 2820 5330 0 0 {name=l162 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 2780 5300 0 0 {name=l163 sig_type=std_logic lab=PH_B}
C {lab_pin.sym} 2820 5300 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {SC-CMFB switch (half of a transmission gate)} 2890 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 5300 0 0 {name=MSACRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 5330 0 0 {name=l165 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 3070 5270 0 0 {name=l166 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 3030 5300 0 0 {name=l167 sig_type=std_logic lab=PH_B_N}
C {lab_pin.sym} 3070 5300 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {SC-CMFB switch (half of a transmission gate)} 3140 5270 0 0 0.2 0.2 {}
T {set SB: on the outputs while PH_B is high, reset to VCMO while PH_A is high} 1000 5680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 5800 0 0 {name=CSBP model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 5770 0 0 {name=l169 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1000 5830 0 0 {name=l170 sig_type=std_logic lab=SBP1}
C {sg13g2_pr/cap_cmim.sym} 1400 5800 0 0 {name=CSBN model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 5770 0 0 {name=l171 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1400 5830 0 0 {name=l172 sig_type=std_logic lab=SBN1}
T {same as CSBP} 1460 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5800 0 0 {name=MSBPON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 5770 0 0 {name=l173 sig_type=std_logic lab=SBP1}
C {lab_pin.sym} 2020 5830 0 0 {name=l174 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1980 5800 0 0 {name=l175 sig_type=std_logic lab=PH_B}
C {lab_pin.sym} 2020 5800 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {SC-CMFB switch (half of a transmission gate)} 2090 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 5800 0 0 {name=MSBPOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 5830 0 0 {name=l177 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2270 5770 0 0 {name=l178 sig_type=std_logic lab=SBP1}
C {lab_pin.sym} 2230 5800 0 0 {name=l179 sig_type=std_logic lab=PH_B_N}
C {lab_pin.sym} 2270 5800 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {SC-CMFB switch (half of a transmission gate)} 2340 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 5800 0 0 {name=MSBPRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 5770 0 0 {name=l181 sig_type=std_logic lab=SBP1}
C {lab_pin.sym} 2820 5830 0 0 {name=l182 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 2780 5800 0 0 {name=l183 sig_type=std_logic lab=PH_A}
C {lab_pin.sym} 2820 5800 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {SC-CMFB switch (half of a transmission gate)} 2890 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 5800 0 0 {name=MSBPRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 5830 0 0 {name=l185 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 3070 5770 0 0 {name=l186 sig_type=std_logic lab=SBP1}
C {lab_pin.sym} 3030 5800 0 0 {name=l187 sig_type=std_logic lab=PH_A_N}
C {lab_pin.sym} 3070 5800 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {SC-CMFB switch (half of a transmission gate)} 3140 5770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 6100 0 0 {name=MSBNON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 6070 0 0 {name=l189 sig_type=std_logic lab=SBN1}
C {lab_pin.sym} 2020 6130 0 0 {name=l190 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1980 6100 0 0 {name=l191 sig_type=std_logic lab=PH_B}
C {lab_pin.sym} 2020 6100 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {SC-CMFB switch (half of a transmission gate)} 2090 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 6100 0 0 {name=MSBNOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 6130 0 0 {name=l193 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2270 6070 0 0 {name=l194 sig_type=std_logic lab=SBN1}
C {lab_pin.sym} 2230 6100 0 0 {name=l195 sig_type=std_logic lab=PH_B_N}
C {lab_pin.sym} 2270 6100 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {SC-CMFB switch (half of a transmission gate)} 2340 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 6100 0 0 {name=MSBNRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 6070 0 0 {name=l197 sig_type=std_logic lab=SBN1}
C {lab_pin.sym} 2820 6130 0 0 {name=l198 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 2780 6100 0 0 {name=l199 sig_type=std_logic lab=PH_A}
C {lab_pin.sym} 2820 6100 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {SC-CMFB switch (half of a transmission gate)} 2890 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 6100 0 0 {name=MSBNRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 6130 0 0 {name=l201 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 3070 6070 0 0 {name=l202 sig_type=std_logic lab=SBN1}
C {lab_pin.sym} 3030 6100 0 0 {name=l203 sig_type=std_logic lab=PH_A_N}
C {lab_pin.sym} 3070 6100 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {SC-CMFB switch (half of a transmission gate)} 3140 6070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 6400 0 0 {name=MSBCON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 6370 0 0 {name=l205 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 2020 6430 0 0 {name=l206 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1980 6400 0 0 {name=l207 sig_type=std_logic lab=PH_B}
C {lab_pin.sym} 2020 6400 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {SC-CMFB switch (half of a transmission gate)} 2090 6370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 6400 0 0 {name=MSBCOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 6430 0 0 {name=l209 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 2270 6370 0 0 {name=l210 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 2230 6400 0 0 {name=l211 sig_type=std_logic lab=PH_B_N}
C {lab_pin.sym} 2270 6400 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {SC-CMFB switch (half of a transmission gate)} 2340 6370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 6400 0 0 {name=MSBCRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 6370 0 0 {name=l213 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 2820 6430 0 0 {name=l214 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 2780 6400 0 0 {name=l215 sig_type=std_logic lab=PH_A}
C {lab_pin.sym} 2820 6400 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {SC-CMFB switch (half of a transmission gate)} 2890 6370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 6400 0 0 {name=MSBCRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 6430 0 0 {name=l217 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 3070 6370 0 0 {name=l218 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 3030 6400 0 0 {name=l219 sig_type=std_logic lab=PH_A_N}
C {lab_pin.sym} 3070 6400 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {SC-CMFB switch (half of a transmission gate)} 3140 6370 0 0 0.2 0.2 {}
T {Anti-lock: in unity gain (the idle) the OTA has a second stable state with its outputs and inputs near 0 V, the input pair off and X high; it was met at power-up. When CMS falls below about 0.35 V (0.27 ff_hot .. 0.48 ss_cold, against 0.6 V in use) LD rises and pulls both X nodes down, which turns the outputs up.} 1000 6900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 7000 0 0 {name=MSU l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 7030 0 0 {name=l900 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1020 6970 0 0 {name=l901 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 7000 0 0 {name=l902 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1020 7000 0 0 {name=l903 sig_type=std_logic lab=VDD}
T {anti-lock detector load: about 0.4 uA from the PMOS reference (1u/4u, about 1/28 of MDCP)} 1090 6970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 7200 0 0 {name=MSD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 7170 0 0 {name=l910 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1020 7230 0 0 {name=l911 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 7200 0 0 {name=l912 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1020 7200 0 0 {name=l913 sig_type=std_logic lab=VSS}
T {anti-lock detector: holds LD low while the output CM is above its threshold (0.4 uA at Vgs 0.38 V, tt)} 1090 7170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 7400 0 0 {name=MSXP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 7370 0 0 {name=l920 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1020 7430 0 0 {name=l921 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 7400 0 0 {name=l922 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1020 7400 0 0 {name=l923 sig_type=std_logic lab=VSS}
T {anti-lock pull-down of XP; off in use (its leakage at ff_hot refers to a few uV at the input)} 1090 7370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 7600 0 0 {name=MSXN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 7570 0 0 {name=l930 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1020 7630 0 0 {name=l931 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 7600 0 0 {name=l932 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1020 7600 0 0 {name=l933 sig_type=std_logic lab=VSS}
T {same as MSXP, for XN} 1090 7570 0 0 0.2 0.2 {}
