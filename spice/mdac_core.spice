* Tolvern -- mdac_core: the MDAC's core, hand-written: the OTA, the capacitor array and the
* switches. The drawn block. Its ports include the loop-break pairs that the loop bench
* opens: SUMP/SUMN (the capacitors' summing nodes, switch side) against OTA_INN/OTA_INP (the
* OTA's inputs), and CMS (the common-mode feedback's sense node) against CMC (its control
* node). In the converter each pair is one net (SUMP = OTA_INN, SUMN = OTA_INP, CMS = CMC).
* The P-side capacitors' top plates reach the OTA's inverting input INN, and Cf_p goes to
* OUTP: negative feedback with OUTP - OUTN = A (INP - INN).
.subckt mdac_core VDD VSS VINP VINN VREFP VREFN VCM VCMI VCMO IBIAS OUTP OUTN
+ SUMP SUMN OTA_INP OTA_INN CMS CMC PH_A PH_A_N PH_B PH_B_N
+ A_TOP A_TOP_N A_VIN A_VIN_N A_BSO A_BSO_N A_BFO A_BFO_N A_CONN A_CONN_N A_DP A_DP_N
+ A_DN A_DN_N A_DZ A_DZ_N A_BFR A_BFR_N B_TOP B_TOP_N B_BSO B_BSO_N B_BSX B_BSX_N
+ B_BFO B_BFO_N B_CONN B_CONN_N B_DP B_DP_N B_DN B_DN_N B_DZ B_DZ_N B_BFR B_BFR_N
+ IDLE IDLE_N
xota VDD VSS OTA_INP OTA_INN OUTP OUTN VCMO IBIAS PH_A PH_A_N PH_B PH_B_N CMS CMC ota
xcap TAP TAN BSAP BSAN BFAP BFAN TBP TBN BSBP BSBN BFBP BFBN VSS cap_array
xsw VDD VSS VINP VINN VREFP VREFN VCM VCMI OUTP OUTN SUMP SUMN
+ TAP TAN BSAP BSAN BFAP BFAN TBP TBN BSBP BSBN BFBP BFBN
+ A_TOP A_TOP_N A_VIN A_VIN_N A_BSO A_BSO_N A_BFO A_BFO_N A_CONN A_CONN_N A_DP A_DP_N
+ A_DN A_DN_N A_DZ A_DZ_N A_BFR A_BFR_N B_TOP B_TOP_N B_BSO B_BSO_N B_BSX B_BSX_N
+ B_BFO B_BFO_N B_CONN B_CONN_N B_DP B_DP_N B_DN B_DN_N B_DZ B_DZ_N B_BFR B_BFR_N
+ IDLE IDLE_N mdac_sw
* No estimated wire loads: the core is drawn (layout/mdac_core.tcl), and its extraction gives
* its wiring capacitance to every run that includes it.
.ends mdac_core
