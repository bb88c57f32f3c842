* Tolvern -- test case of benches/sum_out_cap.tcl: an extracted-looking mdac_core with known
* wiring capacitors (hand-written). Counted: 0.2 fF TAP-OUTP, 0.15 fF TAN-OUTN (nodes in the
* other order, lower case), 0.1 fF SUMP-OUTP in two capacitors (one on a continuation
* line, one in fF), 0.05 fF OTA_INN-OUTN. Not counted: capacitors to VSS, between two
* summing nets, between OUTP and OUTN, the MIM device, and a capacitor in another subcircuit.
.subckt other TAP OUTP
C1 TAP OUTP 10f
.ends
.subckt mdac_core VDD VSS OUTP OUTN SUMP SUMN OTA_INP OTA_INN
C1 TAP OUTP 0.2f
C2 outn tan 1.5e-16
C3 SUMP OUTP
+ 0.06f
C4 OUTP SUMP 0.04fF
C5 OTA_INN OUTN 5e-17
C6 TAP VSS 5f
C7 TAP TAN 1f
C8 OUTP OUTN 2f
X1 TAP BSAP cap_cmim w=9.1u l=9.1u
.ends
