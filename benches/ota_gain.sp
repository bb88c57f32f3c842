* Tolvern -- ota_gain: open-loop DC gain of the MDAC OTA at output 0 and +-0.32 V a side, and its current
* Design bench (no locked row; budget >= 80 dB, Tolvern architecture, section Blocks). The OTA takes
* IBIAS from the converter's bias block and VCMO from its common-mode reference, as in tolvern_adc.
* How the gain is read: for DC the OTA sits in unity-gain feedback through 1 GH inductors (OUTP -> INN,
* OUTN -> INP), with a DC source vofs in series on each side, so that V(OUTP)-V(OUTN) = 2*vofs and both
* inputs sit at the output common mode (VCMO): a true operating point at 0, +0.64 V and -0.64 V
* differential. For AC the inductors are open and 1 F capacitors couple a 1 V differential source into
* the inputs; the gain is |V(OUTP)-V(OUTN)| / |V(INP)-V(INN)| at 1 Hz (below the open-loop pole at the
* kHz level, far above the LC corner), read at the OTA's own pins.
* Clocks are held static (PH_A high, PH_B low): set SA sits on the outputs, set SB on VCMO. With the clocks
* stopped the switched caps no longer act at DC, so rscp/rscn stand in for them: each switched set
* (50 fF a side, reset once a 400 ns period) acts as 1/(f*C) = 8 MOhm from OUT to CMS, two sets 4 MOhm
* (in parallel with the cell's own 1 MOhm RCMP/RCMN, so the gain includes the load of both).

* the OTA's schematic netlist (part of mdac_core, not a cell of its own in the configuration)
.include build/netlist/ota.spice

* supply behind 1 ohm; iq is the current of the OTA's VDD pin only (vq), the bias block apart
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vq vdd vdd_ota 0
vss vss 0 0
* IBIAS from the converter's own bias block on the same supply, as in tolvern_adc (IOTA about
* 10 uA at tt, 6.9 uA at ss_cold, 15.2 uA at ff_hot); viota reads it (iota_ua)
xbias vdd vss iota bias
viota iota ibias 0
* VCMO (0.55 V) from the converter's common-mode reference, on 0.9 V and 0.3 V references behind 10 ohm
vrp vrp_s 0 0.9
rrp vrp_s vrefp 10
vrn vrn_s 0 0.3
rrn vrn_s vrefn 10
xcm vdd vss vrefp vrefn vcm vcmi vcmo cmref
* static clocks behind 100 ohm
vpa pha_s 0 {vdd}
rpa pha_s pha 100
vpan phan_s 0 0
rpan phan_s phan 100
vpb phb_s 0 0
rpb phb_s phb 100
vpbn phbn_s 0 {vdd}
rpbn phbn_s phbn 100

* DC feedback with offset: INN = OUTP - vofs, INP = OUTN + vofs
vofsp outp fbp dc 0
lfbp fbp inn 1e9
vofsn fbn outn dc 0
lfbn fbn inp 1e9
* AC drive, 1 V differential, behind 1 kOhm, coupled by 1 F
vacp acp_s 0 dc 0 ac 0.5
vacn acn_s 0 dc 0 ac 0.5 180
racp acp_s acp 1k
racn acn_s acn 1k
cacp acp inp 1
cacn acn inn 1

* CMS and CMC joined, as in the MDAC core
x1 vdd_ota vss inp inn outp outn vcmo ibias pha phan phb phbn cm cm ota
* DC equivalent of the clocked switched-capacitor sets (see above)
rscp outp cm 4meg
rscn outn cm 4meg
* output load: hold phase, about 0.8 pF a side (estimated)
cloadp outp 0 0.8p
cloadn outn 0 0.8p

.control
set noaskquit
op
let iq = i(vq)*1e6
echo "iq_ua = $&iq"
let iota = i(viota)*1e6
echo "iota_ua = $&iota"
let vib = v(ibias)
echo "vibias = $&vib"
let vcm = (v(outp)+v(outn))/2
echo "vocm = $&vcm"
ac lin 1 1 1
let g0 = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_db_0 = $&g0"
set s0 = "$&g0"
alter vofsp dc = 0.32
alter vofsn dc = 0.32
op
let vcmp = (v(outp)+v(outn))/2
let vdp = v(outp)-v(outn)
echo "vocm_pos = $&vcmp"
echo "vod_pos = $&vdp"
ac lin 1 1 1
let gp = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_db_pos = $&gp"
set sp = "$&gp"
alter vofsp dc = -0.32
alter vofsn dc = -0.32
op
let vcmn = (v(outp)+v(outn))/2
let vdn = v(outp)-v(outn)
echo "vocm_neg = $&vcmn"
echo "vod_neg = $&vdn"
ac lin 1 1 1
let gn = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_db_neg = $&gn"
set sn = "$&gn"
let gmin = $s0
let gpp = $sp
let gnn = $sn
if gpp < gmin
  let gmin = gpp
end
if gnn < gmin
  let gmin = gnn
end
echo "gain_db_min = $&gmin"
.endc
.end
