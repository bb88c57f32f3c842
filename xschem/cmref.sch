v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tolvern common-mode reference: three separate rppd dividers from VREFP (0.9 V) to VREFN (0.3 V).
VCM and VCMI: matched pairs of equal halves, (VREFP + VREFN)/2 = 0.6 V at every corner; VCMO: 7 to 5
segments of one unit, VREFN + 5/12 (VREFP - VREFN) = 0.55 V at every corner.
Separate dividers: the sampling-edge charge dumped on VCMI does not reach VCM (DAC zero level,
comparator common mode) nor VCMO, and each divider is sized for its own load.
Reference current about 30 uA at tt (14 + 14 + 2 uA). Recovery time of a tap after a charge Q:
t = Rout*C*ln(Q/(C*0.1 mV)), Rout = Rhalf/2.} -400 -560 0 0 0.25 0.25 {}
C {iopin.sym} -380 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -320 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -380 -290 0 0 {name=p4 lab=VREFN}
C {opin.sym} -360 -260 0 0 {name=p5 lab=VCM}
C {opin.sym} -360 -230 0 0 {name=p6 lab=VCMI}
C {opin.sym} -360 -200 0 0 {name=p7 lab=VCMO}
T {Ports: VDD VSS VREFP VREFN VCM VCMI VCMO.
VDD is unused (kept for a uniform block interface).
rppd body tied to VSS (substrate).} -320 -390 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1a w=1e-6 l=40.83e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=VCM}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R1b w=1e-6 l=40.83e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 0 20 0 0 {name=l3 lab=VCM}
C {lab_pin.sym} 0 80 0 0 {name=l4 lab=VREFN}
T {R1a, R1b: 21.5k each (2 x 40.8u/1u; w=1u for matching).
14 uA; Rout = 10.7k.} -20 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C1 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} 120 30 0 0 {name=l6 lab=VSS}
T {C1: 1.2 pF (28u x 28u) on VCM. 30 fC gives 24 mV, back
within 0.1 mV after 13 ns x ln(240) = 72 ns at tt (85 ns at
ss_cold). A larger C lowers the step but slows the recovery
(t grows with C for C < Q/(e x 0.1 mV)): C is set by the time.} 140 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=R2a w=1e-6 l=40.83e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 500 -130 0 0 {name=l7 lab=VREFP}
C {lab_pin.sym} 500 -70 0 0 {name=l8 lab=VCMI}
C {sg13g2_pr/rppd.sym} 500 50 0 0 {name=R2b w=1e-6 l=40.83e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 500 20 0 0 {name=l9 lab=VCMI}
C {lab_pin.sym} 500 80 0 0 {name=l10 lab=VREFN}
T {R2a, R2b: as R1a, R1b (VCMI).} 480 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=C2 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VCMI}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=VSS}
T {C2: 1.2 pF on VCMI, as C1.} 640 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=R3a w=0.5e-6 l=47.98e-6 model=rppd body=VSS spiceprefix=X b=6 m=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l13 lab=VREFP}
C {lab_pin.sym} 1000 -70 0 0 {name=l14 lab=VCMO}
C {sg13g2_pr/rppd.sym} 1000 50 0 0 {name=R3b w=0.5e-6 l=47.98e-6 model=rppd body=VSS spiceprefix=X b=4 m=1}
C {lab_pin.sym} 1000 20 0 0 {name=l15 lab=VCMO}
C {lab_pin.sym} 1000 80 0 0 {name=l16 lab=VREFN}
T {R3a 175k (7 x 48u/0.5u), R3b 125k (5 x 48u/0.5u):
VCMO = 0.55 V, the OTA's output common mode, 50 mV below
the inputs' so that the PMOS driver M5 keeps 0.2 V at
+0.32 V a side from 1.08 V (fast, hot, low supply).
VCMO feeds only the OTA's switched-capacitor CMFB
(capacitive, no DC current): 2 uA; Rout = 73k.} 980 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=C3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l17 lab=VCMO}
C {lab_pin.sym} 1120 30 0 0 {name=l18 lab=VSS}
T {C3: 2 pF on VCMO; a CMFB refresh of a few fC
moves it by about 1 mV, tau = 0.2 us.} 1140 -20 0 0 0.2 0.2 {}
