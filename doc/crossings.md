# Tolvern -- crossings: the block benches at the specification's crossings, and mismatch beyond offset

Outside CI (Tolvern specification, section Verification requirements: "each block's shortest
bench runs once, outside CI, at the crossings that the specification's ranges allow").
Every figure is from the schematic (xschem leaves, estimated wire loads), simulated by
`signoff sim`; none is from the model or an extracted layout.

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

Run B: `signoff sim benches/crossings.toml convert2 comparator_levels --corner
slow_cold,fast_hot_low,tt_pass_wcs,tt_pass_bcs -j 2`, 18:02 to 18:13 UTC, working tree of
18:02 UTC (the comparator, clock generator and switch drivers as they stood then: comparator
and clkgen schematics of 17:57/17:58, typeout.tcl and swdrv of 17:04, tolvern_adc of 17:25;
the converter decks' options of 17:58, no xtrtol), 1243 CPU-s for the 8 runs.

| figure | limit or budget | slow_cold | fast_hot_low | tt_pass_wcs | tt_pass_bcs | met |
|---|---|---|---|---|---|---|
| convert2.max_err_lsb (codes 64, 447) | <= 1 LSB (the dc_codes row's limit) | 0 | no figure: stopped | 0 | 0 | no (fast_hot_low) |
| convert2 analysis time (ngspice rusage) | | 358 s | 77 s (stopped at 2.21 us) | 341 s | 283 s | |
| comparator_levels.level_hi_mv (nominal +150) | budget: level error <= 50 mV | 150.75 | 150.25 | 149.75 | 149.75 | yes |
| comparator_levels.level_lo_mv (nominal -150) | budget: level error <= 50 mV | -150.25 | -150.25 | -149.75 | -149.75 | yes |
| comparator_levels.level_zero_mv / level_zero_lo_mv | budget 0 +- 10 mV | 0.25 / -0.25 | 0.25 / -0.25 | 0.25 / -0.25 | 0.25 / -0.25 | yes |
| comparator_levels.t_decide_ns (1 mV) | budget <= 30 ns | 5.77 | 4.13 | 4.17 | 3.73 | yes |
| comparator_levels.power_uw | budget <= 20 uW | 0.77 | 0.89 | 1.04 | 0.95 | yes |
| comparator_levels.search_errors | 0 | 0 | 0 | 0 | 0 | yes |

Levels are read to +-0.25 mV (the bench's bisection). The comparator bench feeds its residue
path at the OTA's output common mode, 0.55 V, and its input path at 0.6 V.

### Open at the crossings

- **convert2 at fast_hot_low stopped** on 'timestep too small' at 2.20994 us (timestep
  1.25e-20 s, cause unrecorded), at the end of conversion 0's sampling phase (0B ends at
  2.2 us), so the row has no figure there. It looks like the whole-converter transient's known
  stops (Design review of the Tolvern plan, R12): 7 to 14 ns after a clock edge, the solver
  step collapsing. Whether a block misbehaves there was not read node by node; the same deck
  converted both inputs exactly at the other three crossings. Not mended here; listed open.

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

Run M2: `signoff sim signoff/adc.toml comparator_levels --corner tt --samples 20 -j 2` (`make
mismatch`), 18:13 to 18:22 UTC, working tree of 18:02 UTC (comparator schematic of 17:57),
1032 CPU-s for the 20 samples. The nominal tt run of the same comparator: 149.75 / -149.75 /
+0.25 / -0.25 mV, 3.93 ns, 0.97 uW (17:51 UTC).

| sample | level_hi_mv | level_lo_mv | level_zero_mv | level_zero_lo_mv | t_decide_ns | power_uw |
|---|---|---|---|---|---|---|
| 1 | 149.75 | -148.75 | -0.25 | 1.75 | 3.889 | 0.990 |
| 2 | 170.25 | -147.75 | 20.25 | 2.75 | 3.938 | 0.992 |
| 3 | 150.25 | -153.75 | 0.25 | -4.25 | 4.001 | 0.992 |
| 4 | 170.75 | -143.25 | 20.75 | 6.25 | 3.931 | 0.991 |
| 5 | 156.25 | -150.75 | 6.25 | -0.75 | 3.967 | 0.995 |
| 6 | 145.25 | -146.75 | -4.25 | 3.25 | 3.921 | 0.994 |
| 7 | 144.25 | -147.25 | -5.25 | 2.25 | 3.986 | 0.991 |
| 8 | 146.25 | -142.75 | -4.25 | 7.25 | 4.059 | 0.989 |
| 9 | 152.25 | -147.75 | 3.25 | 2.75 | 4.021 | 0.993 |
| 10 | 144.25 | -146.25 | -5.25 | 3.75 | 3.918 | 0.997 |
| 11 | 152.25 | -148.25 | 3.25 | 2.25 | 3.920 | 0.993 |
| 12 | 145.75 | -152.25 | -4.25 | -2.25 | 4.035 | 0.994 |
| 13 | 160.75 | -152.25 | 10.75 | -1.75 | 3.895 | 0.991 |
| 14 | 150.25 | -137.75 | 0.25 | 13.25 | 3.907 | 0.991 |
| 15 | 151.25 | -146.25 | 1.25 | 4.75 | 3.971 | 0.994 |
| 16 | 162.75 | -161.25 | 11.75 | -11.75 | 3.881 | 0.994 |
| 17 | 155.75 | -154.25 | 5.75 | -4.25 | 3.888 | 0.994 |
| 18 | 138.75 | -163.25 | -11.75 | -13.75 | 3.963 | 0.991 |
| 19 | 155.75 | -146.75 | 5.25 | 2.25 | 3.876 | 0.991 |
| 20 | 156.75 | -141.25 | 7.25 | 7.25 | 4.000 | 0.992 |
| mean | 152.98 | -148.93 | +3.05 | +1.05 | 3.948 | 0.992 |
| sigma | 8.43 | 6.15 | 8.37 | 6.28 | 0.055 | 0.002 |
| worst | 170.75 (4) | -163.25 (18) | +20.75 (4) | -13.75 (18) | 4.059 (8) | 0.997 (10) |

Against the budgets (Tolvern architecture, section Blocks, comparator): level error with
offset, 3 sigma <= 50 mV: met (upper 3 x 8.43 = 25.3 mV about a mean 3.0 mV off, lower 18.4
mV; worst single sample 20.75 mV); decision time <= 30 ns and <= 20 uW: met in every sample;
search_errors 0 in every sample. Level zero within 0 +- 10 mV: met at every corner without
mismatch (above), **not met over mismatch**: 6 of the 20 samples fall outside (upper +20.25,
+20.75, +10.75, +11.75, -11.75 mV; lower +13.25, -11.75, -13.75 mV), 3 sigma about 25 mV.
The budget was stated for the level's systematic part (R4); whether it should hold with
offset is open, and so is the comparator, whose schematic this part does not own. By the
algorithm's equation a b9 threshold error of 20 mV on r8 is 20 mV / 256 at the input, about
0.03 LSB (arithmetic, not a run).
