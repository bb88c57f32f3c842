v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen: two non-overlapping phases and their early copies from CLK, of kit standard cells} -600 -340 0 0 0.3 0.3 {}
T {Hand-written. Phase A = CLK high, phase B = CLK low. Each phase is a NOR of the clock and the other phase's late copy,} -600 -300 0 0 0.2 0.2 {}
T {so one rises only after the other has fallen and passed an RC delay (the non-overlap). The early copy (Ae, Be) is the NOR's} -600 -275 0 0 0.2 0.2 {}
T {output; the main phase follows it through a shorter RC delay, so the early copy falls first (bottom-plate sampling).} -600 -250 0 0 0.2 0.2 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -140 0 0 {name=p3 lab=CLK}
C {opin.sym} -600 -110 0 0 {name=p4 lab=PH_A}
C {opin.sym} -600 -80 0 0 {name=p5 lab=PH_A_N}
C {opin.sym} -600 -50 0 0 {name=p6 lab=PH_Ae}
C {opin.sym} -600 -20 0 0 {name=p7 lab=PH_Ae_N}
C {opin.sym} -600 10 0 0 {name=p8 lab=PH_B}
C {opin.sym} -600 40 0 0 {name=p9 lab=PH_B_N}
C {opin.sym} -600 70 0 0 {name=p10 lab=PH_Be}
C {opin.sym} -600 100 0 0 {name=p11 lab=PH_Be_N}
C {opin.sym} -600 130 0 0 {name=p12 lab=CK}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=CK}
T {input buffer: one light load on CLK; sharp internal edge. Its output CK (CLK, buffered) also goes to the switch drivers, whose B-to-A bridges it confines to the gap after phase B} 0 40 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 0 0 0 {name=l3 lab=CK}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=ckb}
T {clock complement for phase A's NOR} 200 40 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 0 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 -20 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 340 20 0 0 {name=l6 lab=bfb}
C {lab_pin.sym} 460 0 0 0 {name=l7 lab=aen}
T {phase A early: CLK high and phase B's late copy low} 400 40 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 300 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 280 0 0 {name=l8 lab=CK}
C {lab_pin.sym} 340 320 0 0 {name=l9 lab=afb}
C {lab_pin.sym} 460 300 0 0 {name=l10 lab=ben}
T {phase B early: CLK low and phase A's late copy low} 400 340 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 560 0 1 0 {name=R1 w=1e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 530 0 0 0 {name=l100 lab=aer}
C {lab_pin.sym} 590 0 0 1 {name=l101 lab=aerc}
C {sg13g2_pr/cap_cmim.sym} 640 40 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 10 0 0 {name=l102 lab=aerc}
C {lab_pin.sym} 640 70 0 0 {name=l103 lab=VSS}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 760 0 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 720 0 0 0 {name=l104 lab=aerc}
C {lab_pin.sym} 800 0 0 0 {name=l105 lab=ai}
T {early-to-main delay: R1 (rppd 9.5u/1u, about 5 kOhm, driven by the NOR's buf_2) and C1 (cmim 11.5u x 11.5u, 200 fF), buf_1 squares the ramp: PH_A follows PH_Ae by 0.58, 0.77 and 1.12 ns at ff_hot, tt and ss_cold (VDD/2 crossings, rising edges, fourth cycle of a converter run on the extracted core); the top plates open first} 560 80 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 560 300 1 0 {name=R2 w=1e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 530 300 0 0 {name=l120 lab=ber}
C {lab_pin.sym} 590 300 0 1 {name=l121 lab=berc}
C {sg13g2_pr/cap_cmim.sym} 640 340 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 310 0 0 {name=l122 lab=berc}
C {lab_pin.sym} 640 370 0 0 {name=l123 lab=VSS}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 760 300 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 720 300 0 0 {name=l124 lab=berc}
C {lab_pin.sym} 800 300 0 0 {name=l125 lab=bi}
T {early-to-main delay of phase B, as R1, C1} 560 380 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 560 150 1 0 {name=R3 w=1e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 530 150 0 0 {name=l140 lab=ai}
C {lab_pin.sym} 590 150 0 1 {name=l141 lab=aic}
C {sg13g2_pr/cap_cmim.sym} 640 190 0 0 {name=C3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 160 0 0 {name=l142 lab=aic}
C {lab_pin.sym} 640 220 0 0 {name=l143 lab=VSS}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 760 150 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 720 150 0 0 {name=l144 lab=aic}
C {lab_pin.sym} 800 150 0 0 {name=l145 lab=afb}
T {non-overlap delay: R3 (rppd 110u/1u) and C3 (cmim 11.5u x 11.5u, 200 fF), buf_1 squares it. With 75u the gap PH_B fall to PH_Ae rise was 3.26 ns at ff_hot. With 110u, on the core's extraction (heavier phase loads) and the NOR outputs buffered: 3.86 ns (PH_B fall to PH_Ae rise) and 3.84 ns (PH_A fall to PH_Be rise) at ff_hot, 4.82 and 4.78 ns at tt, 6.66 and 6.69 ns at ss_cold (fourth cycle of a converter run, 2026-12-25), under the plan's 4 ns at ff_hot. 125u gave 4.27 ns and 140u 4.86 ns at ff_hot, but with 140u ten-input converter runs stopped on 'timestep too small' at all three corners, each while this buffer squared its ramp (doc/failures.md). An RC, not a chain of delay cells: one slow edge, not many fast ones, in the converter transient} 560 230 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 560 450 1 0 {name=R4 w=1e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 530 450 0 0 {name=l160 lab=bi}
C {lab_pin.sym} 590 450 0 1 {name=l161 lab=bic}
C {sg13g2_pr/cap_cmim.sym} 640 490 0 0 {name=C4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 460 0 0 {name=l162 lab=bic}
C {lab_pin.sym} 640 520 0 0 {name=l163 lab=VSS}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 760 450 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 720 450 0 0 {name=l164 lab=bic}
C {lab_pin.sym} 800 450 0 0 {name=l165 lab=bfb}
T {non-overlap delay for the other edge, as R3, C3} 560 530 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 1000 0 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 0 0 0 {name=l19 lab=ai}
C {lab_pin.sym} 1040 0 0 0 {name=l20 lab=PH_A}
T {PH_A drives about 12 gate inputs, both comparators' latch clocks and the sequencer} 1000 40 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 100 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 100 0 0 {name=l21 lab=ai}
C {lab_pin.sym} 1040 100 0 0 {name=l22 lab=PH_A_N}
T {complement: comparators' latch clocks} 1000 140 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1200 0 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 0 0 0 {name=l23 lab=aer}
C {lab_pin.sym} 1240 0 0 0 {name=l24 lab=PH_Ae}
T {early copy: two gate inputs} 1200 40 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 100 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 100 0 0 {name=l25 lab=aer}
C {lab_pin.sym} 1240 100 0 0 {name=l26 lab=PH_Ae_N}
T {complement of the early copy} 1200 140 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 1000 300 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 300 0 0 {name=l27 lab=bi}
C {lab_pin.sym} 1040 300 0 0 {name=l28 lab=PH_B}
T {PH_B drives about 10 gate inputs} 1000 340 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1000 400 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 400 0 0 {name=l29 lab=bi}
C {lab_pin.sym} 1040 400 0 0 {name=l30 lab=PH_B_N}
T {complement of phase B} 1000 440 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1200 300 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 300 0 0 {name=l31 lab=ber}
C {lab_pin.sym} 1240 300 0 0 {name=l32 lab=PH_Be}
T {early copy of phase B: top plates and both comparators' sampling} 1200 340 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 400 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 400 0 0 {name=l33 lab=ber}
C {lab_pin.sym} 1240 400 0 0 {name=l34 lab=PH_Be_N}
T {complement of the early copy} 1200 440 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 -150 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 -150 0 0 {name=l180 lab=aen}
C {lab_pin.sym} 440 -150 0 0 {name=l181 lab=aer}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 600 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 600 0 0 {name=l182 lab=ben}
C {lab_pin.sym} 440 600 0 0 {name=l183 lab=ber}
T {x17, x18: buffers of the NOR outputs: the NOR2_1 sees one gate, so its edge is sharp; the buf_2 drives the RC (5 kOhm into 200 fF) and the early buffers. With the NOR driving them itself its output crossed mid-swing slowly (0.38 to 0.68 V over the step where a converter run on the extracted core stopped at ss_cold, 28.8 us)} 300 -120 0 0 0.18 0.18 {}
