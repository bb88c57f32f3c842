# Tolvern

Tolvern is a 9-bit, 250 kS/s cyclic analog-to-digital converter macro on IHP SG13G2
(sg13_lv MOS, cap_cmim capacitors), sold as product IP. It converts a +-0.6 V
differential input about 0.6 V against a 0.6 V differential reference (VREFP 0.9 V,
VREFN 0.3 V) from a 1.2 V supply (1.08 to 1.32 V, -20 to 85 C), one code every ten cycles
of a 2.5 MHz clock. It uses the redundant signed digit (RSD) cyclic form: two comparators
at +-Vref/4 decide a digit of -1, 0 or +1 each cycle, one switched-capacitor MDAC with a
gain of 2 is used again every cycle, and the residue's sign is reversed once, after the
first cycle, so that the OTA's offset of the first cycle cancels against the others'.

## Block diagram

```
             VREFP VREFN                                   CLK      RST_N
               |    |                                       |         |
          +----+----+-----+     +--------+            +-----+---+     |
          | cmref: VCM,   |     |  bias  | IOTA       | clkgen  |     |
          | VCMI, VCMO    |     | (const-|---+        | PH_A/B, |     |
          +---+-----------+     |  gm)   |   |        | early   |     |
              | VCM VCMI VCMO   +--------+   |        +----+----+     |
              v                              v             | phases   |
 VINP --+-> +------------------------------------+         |          |
 VINN --+   |  mdac_core: mdac_sw (sampling, DAC, |<--+-----+          |
        |   |  flip, crossed sampling, idle) +    |   |  switch gates   |
        |   |  cap_array (Cs = Cf = 250 fF, sets  |   |                 |
        |   |  A and B) + ota (two-stage Miller,  | +-+------+   +------+------+
        |   |  SC-CMFB)                 OUTP/OUTN | | swdrv  |<--| tolvern_seq |--> CODE[8:0]
        |   +-------------------+----------------+ | (kit   |   | (counter,   |--> VALID
        |                       | residue          | cells) |   | RSD code)   |
        +------------------+    v                  +--+-----+   +------+------+
                           +-> comparators x2 (+-Vref/4; level 0 for b9) --+  QHI, QLO
```

## Results

From the CI run of commit 3995e79 (`.ci/run` on a clean clone, 2026-12-24, verdict SIGNOFF
OPEN), schematic: the xschem leaf cells with the kit's junction areas and estimated wire
loads; no block is drawn yet, and the model, the logic bench and the flow are not built
(signoff/pending). Row figures are signoff's; "design" rows have no locked limit and come
from `signoff sim` runs of one bench at one corner on the working tree of 2026-12-24
("sim").

| row or figure | limit | tt | ss_cold | ff_hot | run | status |
|---|---|---|---|---|---|---|
| convert_tt, dc_codes: worst code error over ten DC inputs (max_err_lsb) | <= 1 LSB | 0 | stops at 5.016 us | 0 | CI, dc_codes | met at tt and ff_hot; no figure at ss_cold (pending) |
| offset: worst of 20 mismatch samples (offset_abs_lsb) | <= 0.5 LSB | 0.121 (20 of 20 samples, sample 17) | - | - | CI, offset | met |
| power while converting (power_mw) | <= 1.6 mW | 0.254 | - | - | CI, power | met |
| mdac_gain: gain error, worst set and reading (gain_err_pct) | <= 0.1 % | 0.00872 | 0.01193 | 0.05541 | CI, mdac_gain | met |
| loop_pm: amplify-phase and idle loops (dm_pm_deg) | >= 60 deg | 85.79 | 65.36 | 80.59 | CI, loop | met |
| cm_loop_pm: CMFB loop (cm_pm_deg) | >= 45 deg | 67.43 | 57.40 | 65.55 | CI, loop | met |
| bias_startup: settling after the supply ramps (settle_us) | <= 10 us | 0.061 | 0.303 | 0 | CI, startup | met |
| design: OTA DC gain over +-0.32 V a side (gain_db_min) | budget >= 80 dB | 86.92 | 86.91 | 83.66 | sim, ota_gain | met (80.47 at ff, 85 C, 1.08 V: doc/crossings.md) |
| design: dc_edges, worst code error and largest transition shift | shift explained above 0.25 LSB | 0 LSB, 0.164 LSB | stops | stops | sim, dc_edges | stops at ss_cold and ff_hot (pending) |
| model_agreement, no_missing_codes, sndr, logic_bench, logic_reset, flow rows | | | | | | not built |

Both planted faults were caught in that run (bias_no_startup by bias_startup,
crossed_sampling_straight by mdac_gain).

The crossings of the specification's ranges and the mismatch of the gain and the comparator
levels are in doc/crossings.md (`make crossings`, `make mismatch`, outside CI); the design
review's findings with their runs in doc/design_review.rst; each design failure with its
cause and fix in doc/failures.md.

The offset bench reads the converter's offset from one run of three conversions a sample:
0 V, whose code and final residue give the offset by the algorithm's equation, then two
conversions a tenth of an LSB either side of the transition that confirm it.

The open problem (design review R12, doc/failures.md, Whole converter): whole-converter
transients stop on 'timestep too small' at some inputs and corners (dc_codes at ss_cold,
dc_edges at ss_cold and ff_hot, the converter run at ff, 85 C, 1.08 V), always at the start
of the comparators' delayed latch clock. The first NaN is born inside the kit's
compiled PSP103 model (its junction model's SRH term, a square root of a value rounded
below zero) in a Newton iterate, and ngspice's OSDI interface retries from that iterate, so
the run cannot recover. A conversion costs 181.5 CPU-s at tt in CI on a loaded machine
(about 85 estimated on an idle core) against the aim of 40.

## Set-up

Two commands do all the set-up on a fresh machine with the tools below:

    make        # builds every view and converts the ten DC inputs at typical on
                # transistors, printing input, code and ideal code for each
    make test   # the measurement-code tests, the gate-level check of the sequencer,
                # and signoff run on every configuration in signoff/

Outside CI: `make crossings` and `make mismatch` (doc/crossings.md), and the design bench
dc_edges (`signoff sim signoff/adc.toml dc_edges --corner tt`).

Tools the project needs: the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), ngspice
45 with d_cosim, xschem, Icarus Verilog, Yosys with read_slang, tclsh with tcllib, and the
sign-off tool `signoff`. `signoff run signoff/adc.toml` judges the converter against the
specification's rows; only its last line SIGNOFF PASS is signed off (SIGNOFF OPEN means
that all that failed is on the pending list). `.ci/run` installs the Debian packages,
runs `make test` with an empty HOME and prints `signoff/pending`.

## Bench run times

The CI run of 3995e79 (8 cores, fully loaded): `.ci/run` took 57.5 min wall and 15,622
CPU-s (`/usr/bin/time`), against CI's aim of 30 min and the budget of 12,000 CPU-s for the
benches and faults (the pending row run_time). Of it: dc_codes 1815 CPU-s at tt, 1765 at
ff_hot and 192 at ss_cold (stopped at 5.016 us; ngspice's analysis time), the offset bench
9,576 CPU-s (20 samples of 438 to 522 CPU-s, three conversions each), the two faults 115 s
wall. CPU-s a bench at ss_cold from `signoff sim` on a shared 8-core machine (working tree
of 2026-12-24): mdac_gain 97, loop 118, ota_gain 2.4, startup 78. The table of CPU-s
against each change is in doc/failures.md (Whole converter).

## Layout of the repository

- `xschem/` leaf cells (ota, cap_array, mdac_sw, comparator, bias, cmref, clkgen, swdrv);
  `xschem/typeout.tcl` types out the three regular ones from their tables.
- `spice/` the levels above, hand-written: mdac_core, tolvern_adc, the sequencer's
  d_cosim view.
- `rtl/` the sequencer in SystemVerilog, its Yosys script and the script that types out
  its gate-level SPICE netlist.
- `benches/` ngspice decks and command benches; `signoff/` the configuration, the locked
  limits copy and the pending list; `tests/` tcltest tests of the measurement code, their
  cases, and the planted faults; `doc/` design failures, the review table and the held
  review cases.
