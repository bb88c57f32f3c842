* Tolvern -- ota_noise: output noise of the MDAC OTA in set A's amplify configuration, and set A's capacitance a side
* Model bench's block run (model/blocks.tcl writes it out behind the corner's header and the
* cells' netlists); not a deck of the sign-off's own. An estimate: the OTA's schematic netlist
* (as benches/ota_gain.sp takes it) with set A's capacitors as cap_cmim units, its switches
* ideal (closed switches as wires), so the switches' own noise and the summing node's wiring
* capacitance are left out.
* Per side, as in 1B: Cs (two 9.1 x 9.1 um units, as cap_array) from the summing node to the
* DAC's level (VCM, digit 0, an AC ground), Cf (two units) from the summing node to its own
* side's OUT; SUMP is the OTA's INN (OUTP's feedback), SUMN its INP. Load a side: the next
* set's Cs + Cf (four units from OUT to VCMI), the capacitor that samples this noise at its
* edge. With the comparators' 50 fF alone as the load, a run at tt read 525 uV instead of
* 374 uV: the figure depends on the load the noise meets, and is an estimate.
* Phases held static as in phase B (PH_B high, PH_A low); the switched CMFB sets and the
* DC paths are noiseless resistors (noisy=0), so only the OTA's devices make noise.
* Prints:
*   out_noise_v     rms of V(OUTP) - V(OUTN) from .noise, integrated from 1 kHz to 10 GHz
*                   (the closed loop's own roll-off bounds it)
*   f3db_mhz        -3 dB bandwidth of the closed loop from the DAC level to OUT (ac)
*   dc_gain_cl      that transfer at 1 kHz (ideal Cs/Cf = 1)
*   cap_a_side_ff   Cs + Cf of set A a side (four units) at the corner, from an ac run at 1 MHz
*   vocm, vod       the operating point's output common mode and difference (checks)
*   iota_ua         the bias block's current into the OTA

.param vcmv=0.6 vrefpv=0.9 vrefnv=0.3
* DC paths: 100 MOhm across each capacitor, in their ratio (Cs = Cf), corner 3 kHz
.param rdc=100meg

* the OTA's schematic netlist (inside mdac_core, not a cell of its own in the configuration)
.include build/netlist/ota.spice

* supply, references, VCM/VCMO from the converter's resistive reference, bias (as in mdac_gain)
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.5
Cdd vdd 0 1n
Vrp vrp_s 0 {vrefpv}
Rrp vrp_s vrefp 10
Vrn vrn_s 0 {vrefnv}
Rrn vrn_s vrefn 10
Xcm vdd 0 vrefp vrefn vcm vcmi vcmo cmref
Xbias vdd 0 iota bias
Viota iota ibias 0

* static phases: B high, A low (amplify)
Vpa  pha  0 0
Vpan phan 0 {vdd}
Vpb  phb  0 {vdd}
Vpbn phbn 0 0

* the DAC level of each side's Cs: VCM, with an AC drive for the closed loop's transfer
* (0 V DC; the noise analysis names Vbp as its input, its input-referred figure is unused)
Vbp botp vcm dc 0 ac 0.5
Vbn botn vcm dc 0 ac 0.5 180

* the OTA, CMS and CMC joined as in the MDAC core
Xota vdd 0 sumn sump outp outn vcmo ibias pha phan phb phbn cm cm ota
* DC equivalent of the switched CMFB sets (benches/ota_gain.sp), noiseless
Rscp outp cm 4meg noisy=0
Rscn outn cm 4meg noisy=0

* set A, P side: Cs from SUMP to the DAC level, Cf from SUMP to OUTP
XCsp1 sump botp cap_cmim w=9.1e-6 l=9.1e-6 m=1
XCsp2 sump botp cap_cmim w=9.1e-6 l=9.1e-6 m=1
XCfp1 sump outp cap_cmim w=9.1e-6 l=9.1e-6 m=1
XCfp2 sump outp cap_cmim w=9.1e-6 l=9.1e-6 m=1
Rsp sump botp {rdc} noisy=0
Rfp sump outp {rdc} noisy=0
* N side
XCsn1 sumn botn cap_cmim w=9.1e-6 l=9.1e-6 m=1
XCsn2 sumn botn cap_cmim w=9.1e-6 l=9.1e-6 m=1
XCfn1 sumn outn cap_cmim w=9.1e-6 l=9.1e-6 m=1
XCfn2 sumn outn cap_cmim w=9.1e-6 l=9.1e-6 m=1
Rsn sumn botn {rdc} noisy=0
Rfn sumn outn {rdc} noisy=0
* load: the sampling set's Cs + Cf a side, top plates at VCMI
XClp1 outp vcmi cap_cmim w=9.1e-6 l=9.1e-6 m=1
XClp2 outp vcmi cap_cmim w=9.1e-6 l=9.1e-6 m=1
XClp3 outp vcmi cap_cmim w=9.1e-6 l=9.1e-6 m=1
XClp4 outp vcmi cap_cmim w=9.1e-6 l=9.1e-6 m=1
XCln1 outn vcmi cap_cmim w=9.1e-6 l=9.1e-6 m=1
XCln2 outn vcmi cap_cmim w=9.1e-6 l=9.1e-6 m=1
XCln3 outn vcmi cap_cmim w=9.1e-6 l=9.1e-6 m=1
XCln4 outn vcmi cap_cmim w=9.1e-6 l=9.1e-6 m=1

* set A's four units of one side on their own, driven at VCM, for their capacitance
Vcap capn 0 dc {vcmv} ac 1
XCc1 capn 0 cap_cmim w=9.1e-6 l=9.1e-6 m=1
XCc2 capn 0 cap_cmim w=9.1e-6 l=9.1e-6 m=1
XCc3 capn 0 cap_cmim w=9.1e-6 l=9.1e-6 m=1
XCc4 capn 0 cap_cmim w=9.1e-6 l=9.1e-6 m=1

* starting guesses (the OTA's nodes as in benches/mdac_gain.sp)
.nodeset v(outp)=0.55 v(outn)=0.55 v(sump)=0.58 v(sumn)=0.58 v(cm)=0.55
.nodeset v(xota.xp)={vdd-0.40} v(xota.xn)={vdd-0.40} v(xota.vl)={vdd-0.39}
.nodeset v(xota.vld)={vdd-0.38} v(xota.vcp)={vdd-0.54} v(xota.s3p)={vdd-0.14}
.nodeset v(xota.s3n)={vdd-0.14} v(xota.tail)=0.23 v(xota.tcm)=0.19
.nodeset v(xota.vn2)=0.3 v(xota.vcn)=0.73 v(xota.d1p)=0.42 v(xota.d1n)=0.42

.control
set noaskquit
op
let vocm = (v(outp) + v(outn))/2
let vod = v(outp) - v(outn)
let iota_ua = 1e6*i(viota)
echo "vocm = $&vocm"
echo "vod = $&vod"
echo "iota_ua = $&iota_ua"
ac lin 1 1e6 1e6
let cap_a_side_ff = 1e15*abs(i(vcap))/(2*pi*1e6)
echo "cap_a_side_ff = $&cap_a_side_ff"
ac dec 20 1e3 1e10
let hcl = abs(v(outp) - v(outn))
let dc_gain_cl = hcl[0]
echo "dc_gain_cl = $&dc_gain_cl"
let h3 = dc_gain_cl/sqrt(2)
meas ac f3db when hcl=$&h3 fall=1
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"
* the integrated totals land in the plot the noise analysis makes last, the current one
noise v(outp,outn) vbp dec 20 1e3 1e10
let onv = onoise_total
echo "out_noise_v = $&onv"
.endc
.end
