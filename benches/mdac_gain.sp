* Tolvern -- mdac_gain: gain of the MDAC core's two capacitor sets, fitted over the full residue range
* mdac_core on transistors, biased from the bias block, VCM/VCMI/VCMO from cmref, its switch
* gates from kit cells as in swdrv; set A from the unity-gain idle into 1B, set B through the
* crossed cycle-2 transfer from about +-0.56 V held, and each set sampling OUT straight in
* cycles 3 to 8 (Design review of the Tolvern plan, R1, R2, R5, R13). Figures (gain_fit.ctl):
* gain_err_pct (worst transfer and reading, % of 2), gain_a, gain_b, fit_resid_pct,
* cycle1_offset_mv, each fit's gain and offset; iota_ua.
* Conversions: nshort short ones (cycles 9B to 3A: gain points of cycles 1 and 2), then nfull
* full ones (9B to 9A: cycles 1 to 8, of which 3 to 8 sample OUT straight); each skips from its
* last phase A to the next 9B, out of a hold into the idle, as the converter does.
* Inputs: vin0 (short; d1 = 0) and the full conversions' vin1, vin2 (cycle-1 residues of
* about -+0.56 V for set B's crossed transfer) and vin3. In the ideal chain (gain 2, no
* offset, comparators at +-Vref/4) their residues give each set nine samples of OUT taken
* straight, each at least 20 mV from a comparator level: set A -0.53 to +0.53 V, set B -0.46
* to +0.46 V, most of them within 0.13 V of zero, with digit-0 samples on both sides of it
* (set A -0.09, -0.06, +0.06, +0.13 V; set B -0.13, -0.13, -0.03, +0.03, +0.13 V), where a
* sample taken from an output whose common mode still moves is worst: the sampling
* switches' on-resistance differs most between the sides there. The circuit's own gain and
* offset, doubled each cycle, move the cycle-7 and cycle-8 samples by up to about 40 mV (in
* the CI run of 5857dd4 the second conversion's cycle-8 sample read 0.168 V at ff_hot, digit
* +1, and 0.146 V at ss_cold, digit 0); the fits take the digits as applied, so they hold.
* The input source below is written for this order: one short conversion, then three full
* ones (nshort 1, nfull 3).

.param tcyc=400n t0=200n
.param vrefpv=0.9 vrefnv=0.3 vcmv=0.6
.param vin0=0.113 vin1=0.58226 vin2=-0.58224 vin3=-0.18183
.param nshort=1 nfull=3 nlast=8
.param nconv={nshort+nfull}
.csparam nconv={nconv} nfull={nfull} nlast={nlast} t0c={t0} tcycc={tcyc} tholdc=200n
* the last hold reading: slot nlast+1 of the last conversion, 200 ns in
.param tstop={t0 + (4*nshort + (nfull-1)*(nlast+2) + nlast + 1)*tcyc + 210n}
.csparam tstopc={tstop}

* ---------------------------------------------------------------- supplies and references
* supply behind 0.5 ohm with 1 nF of decoupling at the macro's pins
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.5
Cdd vdd 0 1n
* references: a bench buffer of 10 ohm each
Vrp vrp_s 0 {vrefpv}
Rrp vrp_s vrefp 10
Vrn vrn_s 0 {vrefnv}
Rrn vrn_s vrefn 10
* VCM, VCMI, VCMO from the converter's own resistive reference
Xcm vdd 0 vrefp vrefn vcm vcmi vcmo cmref
* IBIAS from the converter's own bias block on the macro's supply, as in tolvern_adc (its
* IOTA: about 10 uA at tt, 6.9 uA at ss_cold, 15.2 uA at ff_hot by the start-up bench)
Xbias vdd 0 iota bias
* 0 V source that reads IOTA (printed as iota_ua)
Viota iota ibias 0

* input: differential about VCM's nominal 0.6 V, each side behind 100 ohm; input k from
* 100 ns into slot 1 of conversion k-1 (for nshort 1 and nfull 3: conversion 1 starts at
* slot 4, each full one nlast + 2 slots after the one before)
.param ta={t0 + tcyc + 100n}
.param tb={ta + 4*tcyc} tc3={tb + (nlast+2)*tcyc}
Vid vid 0 pwl(0 {vin0} {ta} {vin0} {ta+5n} {vin1}
+ {tb} {vin1} {tb+5n} {vin2} {tc3} {vin2} {tc3+5n} {vin3})
Bvp vinp_s 0 v=vcmv+0.5*v(vid)
Bvn vinn_s 0 v=vcmv-0.5*v(vid)
Rinp vinp_s vinp 100
Rinn vinn_s vinn 100

* ---------------------------------------------------------------- phases
* From the CLK rising edge at tc (every source edge 0.5 ns): Be falls tc, B falls tc+1n, Ae and
* A rise tc+6n; Ae falls tc+200n, A falls tc+201n, Be and B rise tc+206n. The early phases lead
* only where a phase ends (bottom-plate sampling); at a phase's start they rise with it, which
* saves a burst of time steps at every edge. Slot s starts at t0 + s tcyc; the transient starts
* from an operating point in cycle 9B (idle, set A tracking vin0); 20 ns maximum step (within
* 0.002 % of a 5 ns run).
Vpa  pha  0 pulse(0 {vdd} {t0+6n} 0.5n 0.5n 194.5n {tcyc})
Vpae phae 0 pulse(0 {vdd} {t0+6n} 0.5n 0.5n 193.5n {tcyc})
Vpb  phb  0 pulse({vdd} 0 {t0+1n} 0.5n 0.5n 204.5n {tcyc})
Vpbe phbe 0 pulse({vdd} 0 {t0} 0.5n 0.5n 205.5n {tcyc})
* the OTA's CMFB switches and the comparator load's reset take the phases through kit
* inverters (clkgen drives them with inv_4 and buf_8)
Xpan ph_a_n pha vdd 0 sg13g2_inv_4
Xpa  ph_a ph_a_n vdd 0 sg13g2_inv_4
Xpbn ph_b_n phb vdd 0 sg13g2_inv_4
Xpb  ph_b ph_b_n vdd 0 sg13g2_inv_4
* phases as logic levels 0..1 for the gate logic
Bpa pa 0 v=v(pha)/vdd
Bpae pae 0 v=v(phae)/vdd
Bpb pb 0 v=v(phb)/vdd
Bpbe pbe 0 v=v(phbe)/vdd

* ---------------------------------------------------------------- sequencer controls
* The controls change as the sequencer, clocked by PH_A, changes them: those for a phase B at
* tc+6.5n, those for a phase A at tc+201.5n, each while the phase it gates is low; these are
* corners of the PH_A source, so the solver has a time point at each step of a control.
* cycle counters: cb, the converter cycle whose phase-B controls are in force; ca, the same
* for phase A. slotc(n, ph) is the cycle of slot n in phase A (ph = 0) or B (ph = 1): a short
* conversion's slots are cycles 0, 1, 2 and (3A, 9B); a full one's 0 .. 8 and (9A, 9B).
* Node values are compared with a 0.5 margin, never exactly.
.func is(c,a) = {abs(c - a) < 0.5 ? 1 : 0}
.func odd7(c) = {max(max(is(c,1), is(c,3)), max(is(c,5), is(c,7)))}
.func even8(c) = {max(max(is(c,2), is(c,4)), max(is(c,6), is(c,8)))}
.func cpos(n) = {n < 4*nshort ? n - 4*floor(n/4) : n - 4*nshort - (nlast+2)*floor((n - 4*nshort)/(nlast+2))}
.func clast(n) = {n < 4*nshort ? 2 : nlast}
.func slotc(n,ph) = {n < 0 ? 9 : ph*(cpos(n) > clast(n) + 0.5) > 0.5 ? 9 : cpos(n)}
Bcb cb 0 v=slotc(floor((time - t0 - 6.5n)/tcyc), 1)
Bca ca 0 v=slotc(floor((time - t0 - 201.5n)/tcyc) + 1, 0)
* phase-B controls (tolvern_seq)
Ba_top_b  a_top_b  0 v=is(v(cb),9)||is(v(cb),0)||even8(v(cb)) ? 1 : 0
Ba_vin_b  a_vin_b  0 v=is(v(cb),9)||is(v(cb),0) ? 1 : 0
Ba_amp_b  a_amp_b  0 v=odd7(v(cb))
Ba_rst_b  a_rst_b  0 v=even8(v(cb))
Bb_rst_b  b_rst_b  0 v=is(v(cb),9)||is(v(cb),0)||odd7(v(cb)) ? 1 : 0
Bb_amp_b  b_amp_b  0 v=even8(v(cb))
* phase-A controls
Ba_top_a  a_top_a  0 v=is(v(ca),0)||is(v(ca),3)||is(v(ca),5)||is(v(ca),7) ? 1 : 0
Ba_vin_a  a_vin_a  0 v=is(v(ca),0) ? 1 : 0
Ba_smp_a  a_smp_a  0 v=is(v(ca),3)||is(v(ca),5)||is(v(ca),7) ? 1 : 0
Ba_hold_a a_hold_a 0 v=even8(v(ca))
Bb_top_a  b_top_a  0 v=even8(v(ca))
Bb_smp_a  b_smp_a  0 v=is(v(ca),4)||is(v(ca),6)||is(v(ca),8) ? 1 : 0
Bb_smx_a  b_smx_a  0 v=is(v(ca),2) ? 1 : 0
Bb_hold_a b_hold_a 0 v=is(v(ca),3)||is(v(ca),5)||is(v(ca),7)||is(v(ca),9) ? 1 : 0
Bidle_a   idle_a   0 v=is(v(ca),0)||is(v(ca),1) ? 1 : 0
* set B's digit is negated through its cycle-2 amplify and its hold in 3A: taken from the
* phase-A counter, which reads 2 in 2A and 3 in 2B and 3A, also in a short conversion
Bnegb     negb     0 v=is(v(ca),2)||is(v(ca),3) ? 1 : 0

* ---------------------------------------------------------------- comparators and digits
* ideal comparators at +-Vref/4 on VIN (for d1, tracked in 9B and 0B) or on OUT, latched
* at each CLK rising edge (Be falling, before any switch moves); set A keeps the digits
* latched in cycles 1, 3, 5, 7, set B those of 2, 4, 6, 8 (each set's DAC uses them through
* its amplify and hold). The latch enables take a cycle count that moves in mid phase B
* (cl), so an enable never rises but at its latch edge; these nodes drive no device.
Bcin cin 0 v=is(v(cb),0) ? v(vinp,vinn) : v(outp,outn)
Bchi chi 0 v=0.5*(1 + tanh((v(cin) - 0.25*v(vrefp,vrefn))/1m))
Bclo clo 0 v=0.5*(1 + tanh((v(cin) + 0.25*v(vrefp,vrefn))/1m))
Bcl cl 0 v=slotc(floor((time - t0 + 100n)/tcyc), 0)
Blta lta 0 v=(1 - v(pbe))*odd7(v(cl))
Bltb ltb 0 v=(1 - v(pbe))*even8(v(cl))
Aadc [chi clo lta ltb] [dchi dclo dlta dltb] cmpadc
.model cmpadc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=0.1n fall_delay=0.1n)
Aahi dchi dlta null null dahi null cmpff
Aalo dclo dlta null null dalo null cmpff
Abhi dchi dltb null null dbhi null cmpff
Ablo dclo dltb null null dblo null cmpff
.model cmpff d_dff(clk_delay=0.2n rise_delay=0.1n fall_delay=0.1n ic=0)
Adac [dahi dalo dbhi dblo] [ahi alo bhi blo] cmpdac
.model cmpdac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n)
* applied digits d = hi + lo - 1 (+1, 0, -1), set B's negated in cycles 2 and 3: the
* measurement reads these
Bda da 0 v=v(ahi) + v(alo) - 1
Bdb db 0 v=(v(negb) > 0.5 ? -1 : 1)*(v(bhi) + v(blo) - 1)
* the digit levels as the switch driver forms them from its latches (logic at VDD):
* set A: hi, lo, z = !hi & lo; set B: pos = negb ? !lo : hi, neg = negb ? hi : !lo, z.
* These and the reset controls drive kit-cell inputs through 1 kOhm: a level that steps
* between time points must not meet a gate capacitance directly (each step falls in a
* phase whose gate it does not move, but the cell's input still has to charge).
Ba_hi  a_hi_s  0 v=vdd*v(ahi)
Ba_lo  a_lo_s  0 v=vdd*v(alo)
Ba_z   a_z_s   0 v=vdd*(1 - v(ahi))*v(alo)
Bb_pos b_pos_s 0 v=vdd*(v(negb) > 0.5 ? 1 - v(blo) : v(bhi))
Bb_neg b_neg_s 0 v=vdd*(v(negb) > 0.5 ? v(bhi) : 1 - v(blo))
Bb_z   b_z_s   0 v=vdd*(1 - v(bhi))*v(blo)
Ba_rstv a_rstv_s 0 v=vdd*v(a_rst_b)
Bb_rstv b_rstv_s 0 v=vdd*v(b_rst_b)
Ra_hi  a_hi_s  a_hi  1k
Ra_lo  a_lo_s  a_lo  1k
Ra_z   a_z_s   a_z   1k
Rb_pos b_pos_s b_pos 1k
Rb_neg b_neg_s b_neg 1k
Rb_z   b_z_s   b_z   1k
Ra_rstv a_rstv_s a_rstv 1k
Rb_rstv b_rstv_s b_rstv 1k

* ---------------------------------------------------------------- gate logic (swdrv)
* control AND phase as logic levels; the gates that the switch driver derives from the
* in-loop gate (Cf to OUT, the DAC, level zero) are made from the driven CONN rails by the
* same kit cells, so they open after it and close after it, as in the converter
Bl_aconnn l_aconnn 0 v=vdd*(1 - max(max(v(a_hold_a)*v(pa), v(a_amp_b)*v(pb)), v(a_hold_a)*v(a_amp_b)))
Bl_bconnn l_bconnn 0 v=vdd*(1 - max(max(v(b_hold_a)*v(pa), v(b_amp_b)*v(pb)), v(b_hold_a)*v(b_amp_b)))
Bl_atop   l_atop   0 v=vdd*max(v(a_top_a)*v(pae), v(a_top_b)*v(pbe))
Bl_avin   l_avin   0 v=vdd*max(v(a_vin_a)*v(pa), v(a_vin_b)*v(pb))
Bl_abso   l_abso   0 v=vdd*v(a_smp_a)*v(pa)
Bl_abfr   l_abfr   0 v=vdd*v(a_rst_b)*v(pb)
Bl_btop   l_btop   0 v=vdd*max(v(b_top_a)*v(pae), v(b_rst_b)*v(pbe))
Bl_bbso   l_bbso   0 v=vdd*v(b_smp_a)*v(pa)
Bl_bbsx   l_bbsx   0 v=vdd*v(b_smx_a)*v(pa)
Bl_bbfr   l_bbfr   0 v=vdd*v(b_rst_b)*v(pb)
Bl_idlen  l_idlen  0 v=vdd*(1 - max(max(v(idle_a)*v(pa), v(a_vin_b)*v(pb)), v(idle_a)*v(a_vin_b)))
* comparator tracking: VIN in 9B and 0B, OUT in the other phases B
Bl_trkv   l_trkv   0 v=vdd*v(a_vin_b)*v(pb)
Bl_trkr   l_trkr   0 v=vdd*(1 - v(a_vin_b))*v(pb)

* ---------------------------------------------------------------- switch drivers
* kit cells as the switch driver's last stages: a first stage makes one rail of each pair
* from its logic level, an inverter the other rail
Xd1a  a_top_n  l_atop   vdd 0 sg13g2_inv_1
Xd1b  a_top    a_top_n  vdd 0 sg13g2_inv_2
Xd2a  a_vin_n  l_avin   vdd 0 sg13g2_inv_1
Xd2b  a_vin    a_vin_n  vdd 0 sg13g2_inv_2
Xd3a  a_bso_n  l_abso   vdd 0 sg13g2_inv_1
Xd3b  a_bso    a_bso_n  vdd 0 sg13g2_inv_1
Xd4a  a_conn   l_aconnn vdd 0 sg13g2_inv_2
Xd4b  a_conn_n a_conn   vdd 0 sg13g2_inv_2
Xd5a  a_bfo_n  a_conn a_bso vdd 0 sg13g2_nor2_1
Xd5b  a_bfo    a_bfo_n  vdd 0 sg13g2_inv_2
Xd6a  a_dp     a_conn a_hi vdd 0 sg13g2_and2_1
Xd6b  a_dp_n   a_dp     vdd 0 sg13g2_inv_1
Xd7a  a_dn     a_conn_n a_lo vdd 0 sg13g2_nor2_1
Xd7b  a_dn_n   a_dn     vdd 0 sg13g2_inv_1
Xd8a  a_dz_n   a_conn a_z a_rstv ph_b vdd 0 sg13g2_a22oi_1
Xd8b  a_dz     a_dz_n   vdd 0 sg13g2_inv_1
Xd9a  a_bfr_n  l_abfr   vdd 0 sg13g2_inv_1
Xd9b  a_bfr    a_bfr_n  vdd 0 sg13g2_inv_1
Xd10a b_top_n  l_btop   vdd 0 sg13g2_inv_1
Xd10b b_top    b_top_n  vdd 0 sg13g2_inv_2
Xd11a b_bso_n  l_bbso   vdd 0 sg13g2_inv_1
Xd11b b_bso    b_bso_n  vdd 0 sg13g2_inv_1
Xd12a b_bsx_n  l_bbsx   vdd 0 sg13g2_inv_1
Xd12b b_bsx    b_bsx_n  vdd 0 sg13g2_inv_2
Xd13a b_conn   l_bconnn vdd 0 sg13g2_inv_2
Xd13b b_conn_n b_conn   vdd 0 sg13g2_inv_2
* Cf_B's bottom plate to its own side's OUT in the loop or when sampling straight; not when
* sampling crossed, where its crossed switch holds it (the switch driver's table also ORs
* in the crossed sampling, which would join OUTP and OUTN through Cf_B's two switches)
Xd14a b_bfo_n  b_conn b_bso vdd 0 sg13g2_nor2_1
Xd14b b_bfo    b_bfo_n  vdd 0 sg13g2_inv_2
Xd15a b_dp     b_conn b_pos vdd 0 sg13g2_and2_1
Xd15b b_dp_n   b_dp     vdd 0 sg13g2_inv_1
Xd16a b_dn     b_conn b_neg vdd 0 sg13g2_and2_1
Xd16b b_dn_n   b_dn     vdd 0 sg13g2_inv_1
Xd17a b_dz_n   b_conn b_z b_rstv ph_b vdd 0 sg13g2_a22oi_1
Xd17b b_dz     b_dz_n   vdd 0 sg13g2_inv_1
Xd18a b_bfr_n  l_bbfr   vdd 0 sg13g2_inv_1
Xd18b b_bfr    b_bfr_n  vdd 0 sg13g2_inv_1
Xd19a idle     l_idlen  vdd 0 sg13g2_inv_1
Xd19b idle_n   idle     vdd 0 sg13g2_inv_1
Xd20a c_trkv_n l_trkv   vdd 0 sg13g2_inv_1
Xd20b c_trkv   c_trkv_n vdd 0 sg13g2_inv_1
Xd21a c_trkr_n l_trkr   vdd 0 sg13g2_inv_1
Xd21b c_trkr   c_trkr_n vdd 0 sg13g2_inv_1

* ---------------------------------------------------------------- the MDAC core
* loop-break pairs joined as in the converter: SUMP = OTA_INN, SUMN = OTA_INP, CMS = CMC
Xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi vcmo ibias outp outn
+ sump sumn sumn sump cmfb cmfb ph_a ph_a_n ph_b ph_b_n
+ a_top a_top_n a_vin a_vin_n a_bso a_bso_n a_bfo a_bfo_n a_conn a_conn_n a_dp a_dp_n
+ a_dn a_dn_n a_dz a_dz_n a_bfr a_bfr_n b_top b_top_n b_bso b_bso_n b_bsx b_bsx_n
+ b_bfo b_bfo_n b_conn b_conn_n b_dp b_dp_n b_dn b_dn_n b_dz b_dz_n b_bfr b_bfr_n
+ idle idle_n mdac_core
* starting guesses for the operating point (the OTA in unity gain; the PMOS-side nodes
* follow VDD across the corners): without them the point is found only by gmin or source
* stepping, in thousands of iterations
.nodeset v(outp)=0.55 v(outn)=0.55 v(sump)=0.6 v(sumn)=0.6 v(cmfb)=0.55
.nodeset v(xdut.xota.xp)={vdd-0.40} v(xdut.xota.xn)={vdd-0.40} v(xdut.xota.vl)={vdd-0.39}
.nodeset v(xdut.xota.vld)={vdd-0.38} v(xdut.xota.vcp)={vdd-0.54} v(xdut.xota.s3p)={vdd-0.14}
.nodeset v(xdut.xota.s3n)={vdd-0.14} v(xdut.xota.tail)=0.23 v(xdut.xota.tcm)=0.19
.nodeset v(xdut.xota.vn2)=0.3 v(xdut.xota.vcn)=0.73 v(xdut.xota.d1p)=0.42 v(xdut.xota.d1n)=0.42

* ---------------------------------------------------------------- comparator input load
* the two comparators' input capacitors (8 units of 2x2 um cap_cmim each, about 50 fF) seen
* from each side: tracking VIN in 9B and 0B, OUT in the other phases B, reset to VCM in
* phase A; their far plates sit at VCM while tracking. Switches as in the comparator, two in
* parallel.
XMtvpn vinp c_trkv ckp 0   sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMtvpp vinp c_trkv_n ckp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMtrpn outp c_trkr ckp 0   sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMtrpp outp c_trkr_n ckp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMlpn  vcm ph_a ckp 0      sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMlpp  vcm ph_a_n ckp vdd  sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XCkp1  ckp vcm cap_cmim w=5.66e-6 l=5.66e-6 m=1
XCkp2  ckp vcm cap_cmim w=5.66e-6 l=5.66e-6 m=1
XMtvnn vinn c_trkv ckn 0   sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMtvnp vinn c_trkv_n ckn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMtrnn outn c_trkr ckn 0   sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMtrnp outn c_trkr_n ckn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMlnn  vcm ph_a ckn 0      sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMlnp  vcm ph_a_n ckn vdd  sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XCkn1  ckn vcm cap_cmim w=5.66e-6 l=5.66e-6 m=1
XCkn2  ckn vcm cap_cmim w=5.66e-6 l=5.66e-6 m=1

.control
set noaskquit
save outp outn vinp vinn vrefp vrefn da db i(viota)
tran 1n $&tstopc 0 20n
* the bias block's current into the OTA at the operating point
let iota_op = 1e6*i(viota)
let iota_ua = iota_op[0]
echo "iota_ua = $&iota_ua"
.endc
.include benches/gain_fit.ctl
.end
