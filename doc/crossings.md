# Tolvern -- crossings: the block benches at the specification's crossings, and mismatch beyond offset

Outside CI (Tolvern specification, section Verification requirements: "each block's shortest
bench runs once, outside CI, at the crossings that the specification's ranges allow").
Every figure is from the transistors, simulated by `signoff sim`; none is from the model.
Runs A, B, M1 and M3 are on the schematic (xschem leaves, the MDAC core with estimated wire
loads); runs C and M4 (first section below) on the drawn MDAC core's extraction, the other
leaves from their schematics, as the converter's rows now run.

- `make crossings` runs `benches/crossings.toml` (its own corners; it includes the locked
  limits, so the rows of each bench are judged at these corners too): ota_gain, mdac_gain,
  loop, comparator_levels, startup and convert2 (the whole converter, two conversions) at
  the four crossings below, and the MDAC benches at slow_hot_low as well.
- `make mismatch` runs mdac_gain and comparator_levels over 20 mismatch samples at tt
  (signoff's fixed seeds, the kit's mismatch models).

| corner | process | supply | temperature | rppd, cap_cmim, hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -20 C | wcs (the sign-off corner ss_cold) |
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_hot_low | ss | 1.08 V | 85 C | wcs (MDAC benches only) |
| tt_pass_wcs | tt | 1.2 V | 27 C | wcs |
| tt_pass_bcs | tt | 1.2 V | 27 C | bcs |

Tree: commit 61c129e with the working tree of 2026-12-24 as it stood at the time given
(the OTA, cmref and MDAC bench changes of that day included).

## MDAC gain on the drawn core's extraction

After the gain bench took in the straight transfers (each set sampling OUT straight, cycles
3 to 8) and the OTA's channel got its VSS shield track (doc/failures.md, Core and
extraction), on the layout of that change.

Run C: `signoff sim benches/crossings.toml mdac_gain --corner
slow_cold,fast_hot_low,slow_hot_low,tt_pass_wcs,tt_pass_bcs -j 5`, 2026-12-25, about 20:10 UTC.
Gains by transfer: a1 set A in cycle 1, b2 set B in the crossed cycle 2, as and bs each set
sampling OUT straight; the worse of the end and hold readings.

| figure | limit | slow_cold | fast_hot_low | slow_hot_low | tt_pass_wcs | tt_pass_bcs | met |
|---|---|---|---|---|---|---|---|
| mdac_gain.gain_err_pct (row mdac_gain) | <= 0.1 % | 0.0259 | 0.0447 | 0.0257 | 0.0591 | 0.0700 | yes |
| gain a1 | | 1.99972 | 1.99917 | 1.99950 | 2.00012 | 2.00010 | |
| gain b2 | | 2.00025 | 2.00037 | 1.99988 | 1.99980 | 1.99972 | |
| gain as | | 1.99948 | 1.99918 | 1.99953 | 2.00118 | 2.00140 | |
| gain bs | | 1.99950 | 1.99911 | 1.99949 | 1.99971 | 1.99978 | |
| fit_resid_pct | | 0.0144 | 0.0144 | 0.0141 | 0.0357 | 0.0426 | |

At typical transistors set A's straight transfer is the worst (gain 2.0012 to 2.0014): an
error of the sample's sign, about 0.3 mV at the output, that is not a settling error
(doc/failures.md, Core and extraction).

Run M4: `signoff sim signoff/adc.toml mdac_gain --corner tt --samples 20 -j 6` (the gain part
of `make mismatch`), 2026-12-25, ending about 20:50 UTC, the same layout. The row is judged at
the nominal run; the samples' figures are read from their logs.

| sample | gain_a | gain_b | gain_err_pct | cycle1_offset_mv |
|---|---|---|---|---|
| nominal | 2.00129 | 1.99972 | 0.0644 | 0.751 |
| 1 | 2.00154 | 2.00195 | 0.0976 | 0.852 |
| 2 | 2.00127 | 1.99930 | 0.0637 | 0.732 |
| 3 | 2.00106 | 2.00133 | 0.0664 | 1.078 |
| 4 | 2.00137 | 2.00057 | 0.0684 | 0.689 |
| 5 | 2.00126 | 2.00042 | 0.0628 | 1.020 |
| 6 | 2.00126 | 2.00094 | 0.0628 | 0.457 |
| 7 | 2.00144 | 2.00145 | 0.0727 | 0.827 |
| 8 | 2.00105 | 1.99927 | 0.0527 | 0.411 |
| 9 | 2.00142 | 2.00090 | 0.0712 | 0.974 |
| 10 | 2.00126 | 1.99968 | 0.0632 | 0.673 |
| 11 | 2.00109 | 2.00089 | 0.0546 | 0.799 |
| 12 | 2.00139 | 2.00091 | 0.0693 | 0.565 |
| 13 | 2.00126 | 2.00043 | 0.0630 | 1.091 |
| 14 | 2.00134 | 2.00085 | 0.0672 | 0.918 |
| 15 | 2.00127 | 2.00035 | 0.0635 | 0.896 |
| 16 | 2.00109 | 2.00122 | 0.0612 | 0.984 |
| 17 | 2.00100 | 2.00035 | 0.0502 | 0.893 |
| 18 | 2.00129 | 2.00034 | 0.0644 | 1.088 |
| 19 | 2.00162 | 1.99915 | 0.0811 | 0.557 |
| 20 | 2.00123 | 2.00051 | 0.0615 | 0.682 |
| worst | 2.00162 (19) | 2.00195 (1) | 0.0976 (1), met | 1.091 (13) |

Every sample meets the 0.1 % row, the worst (sample 1, set B's straight transfer at the hold
reading) at 98 % of it: the typical straight-transfer error of set A (about 0.065 %) uses most
of the margin that the capacitors' mismatch needs.

## MDAC core, OTA, bias

Run A: `signoff sim benches/crossings.toml ota_gain mdac_gain loop startup --corner
slow_cold,fast_hot_low,slow_hot_low,tt_pass_wcs,tt_pass_bcs -j 2`, started 17:10 UTC,
working tree of 17:02 UTC (1306 CPU-s for the 20 runs).

| figure | limit or budget | slow_cold | fast_hot_low | slow_hot_low | tt_pass_wcs | tt_pass_bcs | met |
|---|---|---|---|---|---|---|---|
| mdac_gain.gain_err_pct (row mdac_gain) | <= 0.1 % | 0.0119 | 0.0451 | 0.0208 | 0.0080 | 0.0101 | yes |
| mdac_gain.gain_a | | 1.99976 | 1.99910 | 1.99958 | 2.00016 | 2.00020 | |
| mdac_gain.gain_b | | 1.99976 | 2.00074 | 1.99967 | 1.99987 | 1.99990 | |
| mdac_gain.cycle1_offset_mv | (no row) | +0.146 | +0.425 | +0.096 | -0.500 | -0.586 | |
| loop.dm_pm_deg (row loop_pm) | >= 60 deg | 65.36 | 78.32 | 83.02 | 88.94 | 79.55 | yes |
| loop.dm_pm_deg | budget >= 65 deg | 65.36 | 78.32 | 83.02 | 88.94 | 79.55 | yes (slow_cold by 0.4 deg, the idle) |
| loop.cm_pm_deg (row cm_loop_pm) | >= 45 deg | 57.40 | 63.87 | 63.74 | 70.40 | 63.81 | yes |
| loop.cm_pm_deg | budget >= 50 deg | 57.40 | 63.87 | 63.74 | 70.40 | 63.81 | yes |
| loop.ugf_mhz | budget >= 10 MHz | 10.34 | 15.38 | 10.32 | 12.05 | 15.89 | yes |
| loop.loop_gain_db | | 80.78 | 71.61 | 74.20 | 80.01 | 79.71 | |
| loop output common mode, every state | VCMO +- 10 mV | 0.5528..0.5547 | 0.5469..0.5518 | 0.5488..0.5570 | 0.5504..0.5520 | 0.5498..0.5515 | yes |
| ota_gain.gain_db_min (+-0.32 V a side) | budget >= 80 dB | 86.91 | 80.47 | 82.64 | 87.05 | 86.76 | yes |
| ota_gain.iq_ua | | 117.7 | 245.4 | 170.3 | 165.8 | 207.4 | |
| startup.settle_us (row bias_startup) | <= 10 us (budget 5) | 0.303 | 0 | 0.199 | 0.069 | 0.053 | yes |
| startup.iota_ua | | 6.91 | 13.90 | 10.12 | 9.03 | 11.69 | |

The same benches at the sign-off corners on the same tree (`signoff sim signoff/adc.toml
BENCH --corner C`, one bench at one corner a run, 17:02 to 17:10 UTC):

| figure | limit or budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| mdac_gain.gain_err_pct | <= 0.1 % | 0.00872 | 0.01193 | 0.05541 |
| loop.dm_pm_deg | >= 60 deg | 85.79 | 65.36 | 80.59 |
| loop.cm_pm_deg | >= 45 deg | 67.43 | 57.40 | 65.55 |
| ota_gain.gain_db_min | budget >= 80 dB | 86.92 | 86.91 | 83.66 |
| ota_gain.iq_ua | budget <= 350 uA at tt | 184.2 | 117.7 | 279.4 |
| startup.settle_us | <= 10 us | 0.061 | 0.303 | 0 |

### Cases met at the crossings and mended

- **OTA gain hot** (Design review of the Tolvern plan, R15). On the landed OTA with the bias
  block's current: ota_gain 77.5 dB at ff_hot and 66.1 dB over +-0.32 V a side at ff, 85 C,
  1.08 V (ss, 85 C, 1.08 V: 71.6 dB). The stage-1 PMOS loads (M3 + M4) have only Vsg of the
  driver M5 as headroom, whatever the supply, and both sat at their saturation edge hot;
  at +0.32 V a side M5 kept 0.147 V against a Vdsat of 0.169 V. Mended in xschem/ota.sch
  (loads, cascodes and driver widened, the current sink at L = 6 um, the cascode bias
  re-split; reasons beside each device) and xschem/cmref.sch (VCMO 0.55 V, so that the
  driver and the sink share the output headroom at 1.08 V). Now 80.47 dB there.
- **Loop bench: no figure at fast_hot_low.** The held +-0.6 V residues read 0.5825 V: the
  switches' off paths to the summing nodes leak against the bench's 1 GOhm DC paths (a run
  with 100 MOhm left 2.2 mV, an eighth: a conductance, not the OTA's gain). Mended in
  benches/loop.sp: a DC servo on the held-residue sources (an integrator on 1e9 F, still at
  every ac frequency, limited to about 0.1 V); the 1 GOhm paths and the 10 mV check stay.
- **Loop bench: no figure at slow_hot_low.** The output common mode stood 11.8 mV above
  VCMO in every state but the idle (the CMFB's systematic error hot). Mended in the OTA:
  MDL/MDL2 38u to 37u (M3 : MDL 1.62), which centres the spread over states and corners
  (0.545 V in the idle at ff_hot to 0.557 V at slow_hot_low).

## Comparator and the whole converter

Run B: `signoff sim benches/crossings.toml comparator_levels convert2 --corner
slow_cold,fast_hot_low,tt_pass_wcs,tt_pass_bcs -j 4`, 2026-12-25, ending 00:13 UTC, on the
circuit of commit 6a00a12 (comparators without their own delay chain, LAT = PH_B_N and
CLKS = PH_A; xtrtol 7 in the configuration).

| figure | limit or budget | slow_cold | fast_hot_low | tt_pass_wcs | tt_pass_bcs | met |
|---|---|---|---|---|---|---|
| convert2.max_err_lsb (codes 64, 447) | <= 1 LSB (the dc_codes row's limit) | 0 | 0 | 0 | 0 | yes |
| convert2 analysis time (ngspice rusage, 4 to 8 runs at once) | | 194 s | 175 s | 187 s | 176 s | |
| comparator_levels.level_hi_mv (nominal +150) | budget: level error <= 50 mV | 150.75 | 150.25 | 149.75 | 149.75 | yes |
| comparator_levels.level_lo_mv (nominal -150) | budget: level error <= 50 mV | -150.25 | -150.25 | -149.75 | -149.75 | yes |
| comparator_levels.level_zero_mv / level_zero_lo_mv | budget 0 +- 10 mV | -0.25 / 0.25 | 0.25 / -0.25 | 0.25 / -0.25 | 0.25 / -0.25 | yes |
| comparator_levels.t_decide_ns (1 mV, from CLKS) | budget <= 30 ns | 1.49 | 0.76 | 0.83 | 0.84 | yes |
| comparator_levels.power_uw | budget <= 20 uW | 0.89 | 1.09 | 1.23 | 1.23 | yes |
| comparator_levels.search_errors | 0 | 0 | 0 | 0 | 0 | yes |

Levels are read to +-0.25 mV (the bench's bisection). The comparator bench feeds its residue
path at the OTA's output common mode, 0.55 V, and its input path at 0.6 V. The decision time
now counts from the latch clock CLKS (phase A); before, from LAT, it took in the comparator's
own 3 ns delay (5.77, 4.13, 4.17 and 3.73 ns in the run of 2026-12-24 18:02 UTC, when
convert2 stopped at fast_hot_low at 2.20994 us on 'timestep too small', design review R12;
that stop's cause and fix are in doc/failures.md, Whole converter).

## Mismatch beyond offset (20 samples at tt)

### MDAC gain

Run M1: `signoff sim signoff/adc.toml mdac_gain --corner tt --samples 20 -j 2` (`make
mismatch`), 17:21 to 17:43 UTC, working tree of 17:02 UTC, 2473 CPU-s for the nominal run and
the 20 samples. Limit of gain_err_pct: 0.1 % (row mdac_gain; the row itself is judged by
signoff at the nominal run, the samples' figures are read from their logs).

| sample | gain_a | gain_b | gain_err_pct | cycle1_offset_mv |
|---|---|---|---|---|
| 1 | 2.00014 | 1.99995 | 0.0070 | -0.657 |
| 2 | 2.00017 | 1.99978 | 0.0112 | -0.691 |
| 3 | 2.00015 | 1.99972 | 0.0138 | -0.395 |
| 4 | 2.00011 | 1.99996 | 0.0056 | -0.798 |
| 5 | 2.00016 | 1.99973 | 0.0135 | -0.424 |
| 6 | 2.00015 | 2.00016 | 0.0080 | -0.578 |
| 7 | 2.00016 | 1.99959 | 0.0204 | -0.627 |
| 8 | 2.00009 | 2.00006 | 0.0047 | -0.821 |
| 9 | 2.00016 | 2.00003 | 0.0080 | -0.292 |
| 10 | 2.00014 | 1.99978 | 0.0109 | -0.413 |
| 11 | 2.00025 | 1.99983 | 0.0124 | -0.589 |
| 12 | 2.00003 | 1.99982 | 0.0090 | -0.784 |
| 13 | 2.00026 | 2.00012 | 0.0128 | -0.348 |
| 14 | 2.00019 | 1.99992 | 0.0093 | -0.762 |
| 15 | 2.00018 | 1.99967 | 0.0166 | -0.730 |
| 16 | 2.00013 | 1.99971 | 0.0143 | -0.249 |
| 17 | 2.00009 | 1.9998 | 0.0100 | -0.874 |
| 18 | 2.0003 | 1.99958 | 0.0210 | -0.454 |
| 19 | 2.00027 | 2.00024 | 0.0134 | -0.420 |
| 20 | 2.00011 | 1.99987 | 0.0067 | -0.737 |
| mean | 2.00016 | 1.99987 | 0.0114 | -0.582 |
| worst | 2.00030 (18) | 1.99958 (18) | 0.0210 (18), met | -0.874 (17) |
| sigma | 0.000067 | 0.000186 | 0.0045 | 0.193 |

Every sample meets the 0.1 % row, the worst at 21 % of it. cycle1_offset_mv (output, no row)
refers to about 0.19 LSB at the input at its worst (-0.874 mV / 2 / 2.34 mV); its nominal
part grew from -0.16 mV to -0.54 mV at tt with VCMO at 0.55 V. A likely cause, by charge
balance and not separated by a run: the summing nodes' common mode differs by about 45 mV
between cycle 1 (both capacitors sampled VIN at 0.6 V) and cycles 3 to 8 (they sampled OUT
at 0.55 V). The offset row (20 samples of the converter) is where it counts.

### Comparator levels

Run M3: `signoff sim signoff/adc.toml comparator_levels --corner tt --samples 20 -j 2`, the
same as `make mismatch` for this bench, 2026-12-25 (ending 01:30 UTC), on the comparator of
commit 6a00a12 (no delay chain of its own: LAT from the end of phase B, CLKS = phase A; the
tail bleeder MB). The nominal tt run of the same comparator: 149.75 / -149.75 / +0.25 /
-0.25 mV, 0.83 ns, 1.23 uW.

| sample | level_hi_mv | level_lo_mv | level_zero_mv | level_zero_lo_mv | t_decide_ns | power_uw |
|---|---|---|---|---|---|---|
| 1 | 143.75 | -139.75 | -5.75 | 10.25 | 0.843 | 1.227 |
| 2 | 151.25 | -167.75 | 0.75 | -17.25 | 0.820 | 1.221 |
| 3 | 149.25 | -157.25 | -1.25 | -8.25 | 0.809 | 1.240 |
| 4 | 145.25 | -165.25 | -3.25 | -14.75 | 0.806 | 1.224 |
| 5 | 151.25 | -144.75 | 1.75 | 4.75 | 0.847 | 1.242 |
| 6 | 144.25 | -149.75 | -6.25 | 1.25 | 0.826 | 1.229 |
| 7 | 143.25 | -152.25 | -6.75 | -2.75 | 0.831 | 1.223 |
| 8 | 162.25 | -145.75 | 12.25 | 3.75 | 0.804 | 1.253 |
| 9 | 159.25 | -143.75 | 9.25 | 7.25 | 0.871 | 1.213 |
| 10 | 141.25 | -164.25 | -8.75 | -14.25 | 0.838 | 1.227 |
| 11 | 148.75 | -143.75 | -1.25 | 6.75 | 0.837 | 1.212 |
| 12 | 160.25 | -150.25 | 10.75 | -0.25 | 0.842 | 1.206 |
| 13 | 138.25 | -145.25 | -11.75 | 4.25 | 0.809 | 1.215 |
| 14 | 146.75 | -138.75 | -4.25 | 10.75 | 0.829 | 1.244 |
| 15 | 157.25 | -140.75 | 7.75 | 9.75 | 0.821 | 1.239 |
| 16 | 133.25 | -143.75 | -15.75 | 6.25 | 0.837 | 1.216 |
| 17 | 147.75 | -146.25 | -3.25 | 4.25 | 0.836 | 1.238 |
| 18 | 161.25 | -166.75 | 11.75 | -17.25 | 0.844 | 1.259 |
| 19 | 162.75 | -162.75 | 12.75 | -13.25 | 0.834 | 1.208 |
| 20 | 154.25 | -147.75 | 4.25 | 3.25 | 0.810 | 1.224 |
| mean | 150.07 | -150.82 | +0.15 | -0.78 | 0.830 | 1.228 |
| sigma | 8.45 | 9.62 | 8.45 | 9.71 | 0.017 | 0.015 |
| worst | 133.25 (16) | -167.75 (2) | -15.75 (16) | -17.25 (2, 18) | 0.871 (9) | 1.259 (18) |

search_errors is 0 in every sample. Against the budgets (Tolvern architecture, section
Blocks, comparator): level error with offset, 3 sigma <= 50 mV: met (upper 3 x 8.45 = 25.4
mV, lower 28.9 mV, means within 0.8 mV of +-150 mV; worst single sample 17.75 mV off);
decision time <= 30 ns and power <= 20 uW: met in every sample. Level zero within 0 +- 10
mV: met at every corner and crossing without mismatch (above; the check the design review's
R4 asks for), **not met over mismatch**: the upper instance's level zero, the one the
converter uses in 8B and 9A, lies outside in 6 of the 20 samples (+12.25, +10.75, -11.75,
-15.75, +11.75, +12.75 mV); the lower instance never takes level zero in the converter (its
LZ is tied low), its column is printed for symmetry. By the algorithm's equation a b9
threshold error of 16 mV on r8 is 16 mV / 256 at the input, 0.027 LSB (arithmetic, not a
run); the offset row, over the same kind of samples, carries it. The run before this
comparator change (run M2, 2026-12-24 18:13 UTC, the comparator with its own delay chain)
gave the same picture: level zero sigma 8.37 mV, 6 of 20 samples outside.
