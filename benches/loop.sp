* Tolvern -- loop: phase margins of the MDAC core's differential and common-mode loops, each feedback configuration
* mdac_core on transistors, biased from the bias block (R13), its switch gates held static in
* each state (an ac analysis has no edges); loops broken at the core's pairs (SUMP/SUMN against
* OTA_INN/OTA_INP; CMS against CMC) by Tian's method (benches/loop_pm.ctl). States: amplify
* (amp_a_*, amp_b_*), hold while the other set samples (hold_a_x_*: set B crossed in 2A;
* hold_b_*, hold_a_s_*: straight), the unity-gain idle (idle: 9B and 0B), with held residues
* zero, +0.6 V and -0.6 V (the holding set's digit to match).
* Figures: per state STATE_vocm, STATE_vod, STATE_dm_pm_deg, STATE_dm_ugf_mhz, STATE_dm_gain_db
* and the same for cm; the worst over every state, the idle included (R14), as dm_pm_deg and
* cm_pm_deg, with ugf_mhz (lowest crossover) and loop_gain_db (lowest at 1 Hz); iota_ua.

.param vcmv=0.6 vrefpv=0.9 vrefnv=0.3
* bench-only DC paths (Design review of the Tolvern plan, R8): 100 MOhm beside each
* capacitor, in their ratio (Cs = Cf), corner 6.4 kHz, far below any crossover (10 MHz and
* up); the operating point is checked within 10 mV of VCMO and the held residue in every
* state. With 1 GOhm the off switches' leakage at ff_hot (since the idle switches have off
* twins from OUT to the other side's summing node) outweighed these paths and the held
* residues' operating points came out wrong, up to 1.1 V from 0.6 (doc/failures.md, MDAC
* benches); 10 MOhm made more operating points fall back to transient ones.
.param rdc=100meg
.csparam nstates=16 loop_fstart=1 loop_fstop=10e9 loop_ppd=20 loop_oktol=10e-3

* supply, references, VCM from the converter's resistive reference, bias (as in mdac_gain)
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.5
Cdd vdd 0 1n
Vrp vrp_s 0 {vrefpv}
Rrp vrp_s vrefp 10
Vrn vrn_s 0 {vrefnv}
Rrn vrn_s vrefn 10
Xcm vdd 0 vrefp vrefn vcm vcmi vcmo cmref
* IBIAS from the converter's own bias block on the macro's supply, as in tolvern_adc (its
* IOTA: about 10 uA at tt, 6.9 uA at ss_cold, 15.2 uA at ff_hot by the start-up bench)
Xbias vdd 0 iota bias
* 0 V source that reads IOTA (printed as iota_ua)
Viota iota ibias 0
* input at the common mode, behind 100 ohm (tracked by set A in the idle state only)
Vvin vin_s 0 {vcmv}
Rinp vin_s vinp 100
Rinn vin_s vinn 100

* ---------------------------------------------------------------- states
* vst selects the state: class k = floor(vst/3) (0 amp_a, 1 amp_b, 2 hold_a_x, 3 hold_b,
* 4 hold_a_s, 5 idle) and residue r = vst - 3 k (0 zero, 1 +0.6 V, 2 -0.6 V)
Vst st 0 dc 0
.func is(x,a) = {abs(x - a) < 0.5 ? 1 : 0}
Bk k 0 v=floor(v(st)/3 + 0.01)
Br r 0 v=v(st) - 3*v(k)
* held residue and the holding set's digit
Bvres vres 0 v=is(v(r),1)*0.6 - is(v(r),2)*0.6
Bdig dig 0 v=is(v(r),1) - is(v(r),2)
* gate levels 0/1 for each switch (the switch driver's functions, frozen in the state)
Bga_conn ga_conn 0 v=max(max(is(v(k),0), is(v(k),2)), is(v(k),4))
Bgb_conn gb_conn 0 v=max(is(v(k),1), is(v(k),3))
Bga_bso  ga_bso  0 v=is(v(k),3)
Bgb_bso  gb_bso  0 v=is(v(k),4)
Bgb_bsx  gb_bsx  0 v=is(v(k),2)
Bga_rst  ga_rst  0 v=is(v(k),1)
Bgb_rst  gb_rst  0 v=max(is(v(k),0), is(v(k),5))
Bgidle   gidle   0 v=is(v(k),5)
Bgpha    gpha    0 v=max(max(is(v(k),2), is(v(k),3)), is(v(k),4))
* gates at VDD or 0: TG pairs X (nmos) and X_N (pmos)
.func on(x) = {vdd*x}
.func off(x) = {vdd*(1 - x)}
Ba_top    a_top    0 v=on(max(max(v(ga_rst), v(ga_bso)), v(gidle)))
Ba_top_n  a_top_n  0 v=off(max(max(v(ga_rst), v(ga_bso)), v(gidle)))
Ba_vin    a_vin    0 v=on(v(gidle))
Ba_vin_n  a_vin_n  0 v=off(v(gidle))
Ba_bso    a_bso    0 v=on(v(ga_bso))
Ba_bso_n  a_bso_n  0 v=off(v(ga_bso))
Ba_bfo    a_bfo    0 v=on(max(v(ga_conn), v(ga_bso)))
Ba_bfo_n  a_bfo_n  0 v=off(max(v(ga_conn), v(ga_bso)))
Ba_conn   a_conn   0 v=on(v(ga_conn))
Ba_conn_n a_conn_n 0 v=off(v(ga_conn))
Ba_dp     a_dp     0 v=on(v(ga_conn)*is(v(dig),1))
Ba_dp_n   a_dp_n   0 v=off(v(ga_conn)*is(v(dig),1))
Ba_dn     a_dn     0 v=on(v(ga_conn)*is(v(dig),-1))
Ba_dn_n   a_dn_n   0 v=off(v(ga_conn)*is(v(dig),-1))
Ba_dz     a_dz     0 v=on(max(v(ga_conn)*is(v(dig),0), v(ga_rst)))
Ba_dz_n   a_dz_n   0 v=off(max(v(ga_conn)*is(v(dig),0), v(ga_rst)))
Ba_bfr    a_bfr    0 v=on(v(ga_rst))
Ba_bfr_n  a_bfr_n  0 v=off(v(ga_rst))
Bb_top    b_top    0 v=on(max(max(v(gb_rst), v(gb_bso)), v(gb_bsx)))
Bb_top_n  b_top_n  0 v=off(max(max(v(gb_rst), v(gb_bso)), v(gb_bsx)))
Bb_bso    b_bso    0 v=on(v(gb_bso))
Bb_bso_n  b_bso_n  0 v=off(v(gb_bso))
Bb_bsx    b_bsx    0 v=on(v(gb_bsx))
Bb_bsx_n  b_bsx_n  0 v=off(v(gb_bsx))
* Cf_B to its own side's OUT in the loop or sampling straight, not when sampling crossed
Bb_bfo    b_bfo    0 v=on(max(v(gb_conn), v(gb_bso)))
Bb_bfo_n  b_bfo_n  0 v=off(max(v(gb_conn), v(gb_bso)))
Bb_conn   b_conn   0 v=on(v(gb_conn))
Bb_conn_n b_conn_n 0 v=off(v(gb_conn))
Bb_dp     b_dp     0 v=on(v(gb_conn)*is(v(dig),1))
Bb_dp_n   b_dp_n   0 v=off(v(gb_conn)*is(v(dig),1))
Bb_dn     b_dn     0 v=on(v(gb_conn)*is(v(dig),-1))
Bb_dn_n   b_dn_n   0 v=off(v(gb_conn)*is(v(dig),-1))
Bb_dz     b_dz     0 v=on(max(v(gb_conn)*is(v(dig),0), v(gb_rst)))
Bb_dz_n   b_dz_n   0 v=off(max(v(gb_conn)*is(v(dig),0), v(gb_rst)))
Bb_bfr    b_bfr    0 v=on(v(gb_rst))
Bb_bfr_n  b_bfr_n  0 v=off(v(gb_rst))
Bidle     idle     0 v=on(v(gidle))
Bidle_n   idle_n   0 v=off(v(gidle))
* the OTA's SC-CMFB phases
Bph_a     ph_a     0 v=on(v(gpha))
Bph_a_n   ph_a_n   0 v=off(v(gpha))
Bph_b     ph_b     0 v=off(v(gpha))
Bph_b_n   ph_b_n   0 v=on(v(gpha))
* comparator tracking: OUT in the amplify phases, VIN in the idle, latched (reset to VCM)
* in phase A
Bc_trkr   c_trkr   0 v=on(max(is(v(k),0), is(v(k),1)))
Bc_trkr_n c_trkr_n 0 v=off(max(is(v(k),0), is(v(k),1)))
Bc_trkv   c_trkv   0 v=on(v(gidle))
Bc_trkv_n c_trkv_n 0 v=off(v(gidle))

* ---------------------------------------------------------------- the MDAC core, loops broken
* differential loop: OTA_INN = SUMP + Vbp, OTA_INP = SUMN + Vbn, currents Ibp, Ibn into the
* summing-node side; common-mode loop: CMC = CMS + Vbc, current Ibc into CMS
Xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi vcmo ibias outp outn
+ sump sumn ota_inp ota_inn cms cmc ph_a ph_a_n ph_b ph_b_n
+ a_top a_top_n a_vin a_vin_n a_bso a_bso_n a_bfo a_bfo_n a_conn a_conn_n a_dp a_dp_n
+ a_dn a_dn_n a_dz a_dz_n a_bfr a_bfr_n b_top b_top_n b_bso b_bso_n b_bsx b_bsx_n
+ b_bfo b_bfo_n b_conn b_conn_n b_dp b_dp_n b_dn b_dn_n b_dz b_dz_n b_bfr b_bfr_n
+ idle idle_n mdac_core
Vbp ota_inn sump dc 0 ac 0
Vbn ota_inp sumn dc 0 ac 0
Ibp 0 sump dc 0 ac 0
Ibn 0 sumn dc 0 ac 0
Vbc cmc cms dc 0 ac 0
Ibc 0 cms dc 0 ac 0

* bench-only DC paths (rdc, Cs = Cf) and the held residue's sources
Rfp sump outp {rdc}
Rfn sumn outn {rdc}
* DC servo of the held residue (bench only): the switches' off paths to the summing nodes
* leak against the DC paths when hot (vod 0.5825 V for 0.6 V at ff 85 C 1.08 V with 1 GOhm
* before the off twins; 2.2 mV off with 100 MOhm: a conductance, not the OTA's gain), so an
* integrator moves both residue sources until the output difference is vres, by at most
* about 0.1 V (beyond that the operating-point check still fails); 1e9 F holds its node
* still at every ac frequency. Its DC gain is 1e-6 A/V x 100 MOhm x 0.05 V / 0.1 V = 50,
* enough for 2.2 mV (0.04 mV left). With 1 TOhm (a gain of 5e5) the operating point of
* the extracted core's amp_b_neg at ss_cold failed gmin and source stepping and fell back
* to a transient one, 0.85 V off its residue (doc/failures.md, Core and extraction).
Bsv 0 sv i=1e-6*(v(vres) - v(outp,outn))
Csv sv 0 1e9
Rsv sv 0 1e8
Bhp hp 0 v=vcmv - 0.5*v(vres) - 0.05*tanh(v(sv)/0.1)
Bhn hn 0 v=vcmv + 0.5*v(vres) + 0.05*tanh(v(sv)/0.1)
Rsp sump hp {rdc}
Rsn sumn hn {rdc}
* the references the operating-point check reads
Bvod_ref vod_ref 0 v=v(vres)
Bvocm_ref vocm_ref 0 v=v(vcmo)

* ---------------------------------------------------------------- comparator input load
* as in mdac_gain: the two comparators' input capacitors (about 50 fF a side each) on OUT
* while they track it, on VIN in the idle, reset to VCM in phase A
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

* starting guesses for the operating point (see mdac_gain)
.nodeset v(outp)=0.55 v(outn)=0.55 v(sump)=0.6 v(sumn)=0.6 v(cms)=0.55 v(cmc)=0.55
.nodeset v(ota_inp)=0.6 v(ota_inn)=0.6
.nodeset v(xdut.xota.xp)={vdd-0.40} v(xdut.xota.xn)={vdd-0.40} v(xdut.xota.vl)={vdd-0.39}
.nodeset v(xdut.xota.vld)={vdd-0.38} v(xdut.xota.vcp)={vdd-0.54} v(xdut.xota.s3p)={vdd-0.14}
.nodeset v(xdut.xota.s3n)={vdd-0.14} v(xdut.xota.tail)=0.23 v(xdut.xota.tcm)=0.19
.nodeset v(xdut.xota.vn2)=0.3 v(xdut.xota.vcn)=0.73 v(xdut.xota.d1p)=0.42 v(xdut.xota.d1n)=0.42

.control
set noaskquit
* the states in the order of vst, and which count in the worst (1) or stand apart (0)
set loop_states = ( amp_a_zero amp_a_pos amp_a_neg amp_b_zero amp_b_pos amp_b_neg hold_a_x_zero hold_a_x_pos hold_a_x_neg hold_b_zero hold_b_pos hold_b_neg hold_a_s_zero hold_a_s_pos hold_a_s_neg idle )
set loop_judged = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
.endc
.include benches/loop_pm.ctl
.control
* the bias block's current into the OTA, at the last state's operating point
op
let iota_ua = 1e6*i(viota)
echo "iota_ua = $&iota_ua"
.endc
.end
