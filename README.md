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

From the CI run of commit 5857dd4 (`.ci/run` on a clean clone, 2026-12-25, 8 cores; exit 0,
`signoff run signoff/adc.toml` SIGNOFF PASS, `signoff run signoff/mdac_core.toml`
SIGNOFF PASS). The CI run of 18e1e1b, the same circuit, gave the same figures for the
converter's rows and failed only on the pending list's offset row, under which nothing failed
any more. The converter's rows
are on the xschem leaf cells with the kit's junction areas and the MDAC core's extraction
("extracted core"); mdac_gain_drawn is the drawn core alone, extracted; the model rows are
the real-number model with each corner's parameters from that corner's block runs, held to
the transistors' ten DC points; the logic and flow rows are the sequencer's. Row figures are
signoff's (its table labels every converter row "schematic", as the other leaf cells are);
"design" rows have no locked limit and come from `signoff sim` runs ("sim").

| row or figure | limit | tt | ss_cold | ff_hot | run | status |
|---|---|---|---|---|---|---|
| convert_tt, dc_codes: worst code error over ten DC inputs (max_err_lsb) | <= 1 LSB | 0 | 0 | 1 (code 508's centre read 509) | CI, dc_codes, extracted core | met |
| offset: worst of 20 mismatch samples (offset_abs_lsb) | <= 0.5 LSB | 0.2395 (sample 14), all 20 samples ran | - | - | CI, offset, extracted core | met |
| power while converting (power_mw) | <= 1.6 mW | 0.2556 | - | - | CI, power, extracted core | met |
| mdac_gain: gain error, worst transfer and reading (gain_err_pct) | <= 0.1 % | 0.06439 (set A straight) | 0.02589 | 0.06302 (set A straight) | CI, mdac_gain, extracted core | met |
| mdac_gain_drawn: the same, signoff/mdac_core.toml | <= 0.1 % | 0.06146 | 0.02549 | 0.05971 | CI, mdac_core, extracted | met |
| loop_pm: amplify, hold and idle loops (dm_pm_deg) | >= 60 deg | 83.46 | 60.84 | 78.34 | CI, loop, extracted core | met (the idle loop at ss_cold is the worst) |
| cm_loop_pm: CMFB loop (cm_pm_deg) | >= 45 deg | 70.10 | 63.78 | 67.26 | CI, loop, extracted core | met |
| bias_startup: settling after the supply ramps (settle_us) | <= 10 us | 0.061 | 0.302 | 0 | CI, startup | met |
| model_agreement: worst model - transistors over the ten DC points (agree_lsb) | <= 1 LSB | 0 | 0 | 1 (code 508: transistors 509, model 508) | CI, model | met |
| no_missing_codes: model ramp, each level moved 100 mV either way (missing_codes) | 0 | 0 | 0 | 0 | CI, model | met |
| sndr (stretch): model, -0.5 dBFS sine, noise estimate (sndr_db) | >= 53 dB | 55.05 | 55.22 | 54.86 | CI, model | met |
| logic_bench: failed checks (failures) | 0 | 0 | | | CI, logic | met |
| logic_reset: unknown output bits after reset (unknown_outputs) | 0 | 0 | | | CI, logic | met |
| flow_violations: routing DRC markers and antenna nets (violations) | 0 | 0 | | | CI, flow | met |
| setup_slack, hold_slack: routed sequencer, slow and fast corners, 5 % derate | >= 0 ns | 158.23 ns, 0.104 ns | | | CI, flow | met |
| design: model INL, DNL (no noise, 16 samples a code) | - | 0.063, 0.063 LSB | 0.050, 0.063 | 0.084, 0.063 | CI, model | the ramp resolves 1/16 LSB |
| design: OTA DC gain over +-0.32 V a side (gain_db_min) | budget >= 80 dB | 86.97 | 87.04 | 83.57 | sim, ota_gain, 2026-12-25, the OTA with rhigh | met |
| design: comparator levels, level zero (mV) | budget: error <= 50 mV; 0 +- 10 mV | +-149.75, 0.25 | +150.75 / -150.25, -0.25 | +-149.75, 0.25 | sim, comparator_levels and the model bench's block runs, 2026-12-25 | met |

The planted faults (five), all caught in that run: bias_no_startup (by bias_startup),
threshold_cap_short (the comparators' threshold capacitors 2 um x 1 um, levels +-77 mV: by
no_missing_codes on the model), d2_not_negated (by logic_bench) and, in the drawn core,
cf_unit_on_cs_plate and crossed_sampling_straight (set B's crossed sampling switches typed
out straight in the schematic after the core was drawn), both by LVS. The routed sequencer is 499 cells on a die of
28,104.8 um2 (core 16,965 um2), its flow about 2 minutes on three threads.

The model's parameters at each corner are in its run logs (build/signoff/adc/spec/model/
CORNER/command.log and model_params.txt): each set's gain, DAC step and offset, the cycle-1
offset, the three comparator levels and an input-referred noise estimate (kT/C and the
OTA's .noise, 194 to 270 uV rms). Records too long for CI (INL and DNL at 64 samples a code,
spectrum, SNDR against amplitude at three corners) are in doc/records.md (`make records`);
the datasheet is doc/datasheet.md.

The crossings of the specification's ranges and the mismatch of the gain and the comparator
levels are in doc/crossings.md (`make crossings`, `make mismatch`, outside CI; run on the
core's schematic with estimated wire loads, before the core's extraction went into the
converter's rows, except the MDAC gain at the crossings and over mismatch, run again on the
extraction after the gain bench took in the straight transfers); the design review's findings with their runs in doc/design_review.rst;
each design failure with its cause and fix in doc/failures.md.

The whole-converter transient's stop on 'timestep too small' (design review R12) did not
occur in the CI run of 18e1e1b: every offset sample ran through and the offset row was met
(worst 0.2395 LSB, sample 14). In every CI run before it one offset sample had stopped
(sample 5, 9 or 14). The event is known (doc/failures.md, Whole converter): in the first
step after a clock corner whose ramp end ngspice did not set as a breakpoint, or while a
buffer squares the clock generator's RC ramp, the Newton iterates of the kit's PSP103 (no
voltage limiting) leave the rails, and every retry starts from them. It is not removed from
the circuit, so a change can bring the stop back (signoff/pending, converter_stop).

## The drawn MDAC core

![The MDAC core as drawn: the OTA (left, turned a quarter), the switches (lower right) and the
capacitor array in its dummy ring (upper right); plot generated by layout/plot_layout.py from
build/layout/mdac_core.gds, make layout_plot](doc/mdac_core_layout.png)

The core (OTA, capacitor array, switches) is drawn by hand-written Magic Tcl (`make layout`:
layout/ota.tcl, cap_array.tcl, mdac_sw.tcl and the top cell mdac_core.tcl, the kit's device
generators, rows and columns, straight wires) and signed off on its own by
`signoff run signoff/mdac_core.toml`: the kit's DRC deck finds nothing, LVS matches the
schematic, and the locked row mdac_gain_drawn is met at three corners on the extraction (the
figures are in the results above). The core is 165.15 x 166.0 um, 27,415 um2 (budget
30,000). Its floorplan: the OTA turned a quarter with its pins facing the switches across a
10 um channel; the switches with the summing nodes on the OTA's side and OUT, inputs and
references on the far side, behind a VSS line; the 4 x 4 active units of the array inside a
ring of 20 dummies, each capacitor's two units point-symmetric about the centre and each
summing node's four units in one class of position (equal edge exposure), the summing-node
wires on TopMetal2 over their own units; OUT routed around the block, away from the OTA's
inputs. The idle switches' own coupling from OUT to the summing node (0.63 fF, -0.24 % of
gain) is cancelled by two switches held off, drawn alike (doc/failures.md, Drawn MDAC core).
In the OTA's channel of Metal3 tracks a VSS track lies between the phase lines and the
switched-capacitor CMFB's nodes: a phase edge on a floating CMFB plate moves OUT's common mode
into the next sampling edge, and the sampling switches' unequal resistance on the two sides
turns that into a gain error (doc/failures.md, Core and extraction).
The extraction that the sign-off simulates has each transistor's fingers merged back into one
device (layout/merge_fingers.tcl, `make extract`); every extracted capacitor stays.

From the extraction (signoff sim, 2026-12-25): the summing nodes' wiring capacitance to OUT
is 0.63 fF across each idle switch and its twin and 0.06 fF from the array's top plates
(cpar_* figures of the gain bench, benches/sum_out_cap.tcl); the project's own rule script
(layout/rules.tcl: LU.b and the wide-metal spacing rules) finds no violation in the core and
runs in `make test`; the planted layout fault (one Cf unit on Cs's plate) is caught by LVS.

The converter's rows (dc_codes, offset, power, mdac_gain, loop_pm, cm_loop_pm) run on this
extraction (signoff/adc.toml gives the core its layout and extracted netlist); their figures
on it are in Results (CI of 5857dd4): dc_codes 0 / 0 / 1 LSB at tt / ss_cold / ff_hot,
mdac_gain 0.0644 / 0.0259 / 0.0630 %, loop_pm 83.46 / 60.84 / 78.34 deg, cm_loop_pm 70.10 /
63.78 / 67.26 deg. To get there the clock generator's NOR
outputs got buffers (the run at ss_cold stopped where a NOR's slow edge was squared) and the
loop bench's DC servo a lower gain (doc/failures.md, Core and extraction).

Not done: the OTA's L = 6 um mirror family is mirrored by rows, not interdigitated, and its
bias devices are placed side by side; antenna and density rules were not run (signoff runs
neither on this block); the clock's non-overlap on the extraction is 3.86 ns at ff_hot
against the plan's 4 ns (signoff/pending, clock_nonoverlap).

## Set-up

Two commands do all the set-up on a fresh machine with the tools below:

    make        # builds every view and converts the ten DC inputs at typical on
                # transistors, printing input, code and ideal code for each
    make test   # the measurement-code tests, the gate-level check of the sequencer,
                # the drawn core's layout and the project's layout rules on it, and
                # signoff run on every configuration in signoff/ (with the model bench,
                # the logic bench and the sequencer's OpenROAD flow)

Outside CI: `make crossings` and `make mismatch` (doc/crossings.md), `make records` (the
model's linearity, spectrum and SNDR against amplitude at three corners: doc/records.md and
its plots, which need Debian's python3-matplotlib), the design bench dc_edges (`signoff sim
signoff/adc.toml dc_edges --corner tt`), and the datasheet's generated sections after a CI
run (`tclsh doc/datasheet.tcl "CI of commit ..."`).

Tools the project needs: the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), ngspice
45 with d_cosim, xschem, Icarus Verilog 13 (the model's SystemVerilog does not compile with Icarus 12), Yosys with
read_slang, Magic and Netgen, a Python
with KLayout's module in `PYTHON_EXE`, OpenROAD with OpenROAD-flow-scripts in `FLOW_HOME`,
tclsh with tcllib, and the sign-off tool `signoff`.
`signoff run signoff/adc.toml` judges the converter against the specification's rows and
`signoff run signoff/mdac_core.toml` the drawn core; only the last line SIGNOFF PASS is
signed off (SIGNOFF OPEN means that all that failed is on the pending list). `.ci/run` installs the Debian packages,
runs `make test` with an empty HOME and prints `signoff/pending`.

## Bench run times

The CI run of 5857dd4 (8 cores, empty HOME, nothing else running): `.ci/run` took 53.6 min
wall and 9,030 CPU-s (`/usr/bin/time`, user and system): over CI's aim of 30 min, and within
the budget of 12,000 CPU-s for the benches and faults by 25 % (signoff/pending, ci_time).
Of that run (ngspice's analysis time, or the CPU time that the command benches print):
dc_codes 655 / 625 / 681 CPU-s at tt / ss_cold / ff_hot (156,205 Newton iterations at tt,
65.5 CPU-s a conversion); the offset bench 212 CPU-s a sample on average (three
conversions), all 20 samples through; the model bench 571 to 631 CPU-s for its ten-point
converter run at each corner and 142 to 172 CPU-s for its block runs (the gain deck 100 to
130 CPU-s, the comparator levels about 41, the OTA's noise 1), once more for the fault
threshold_cap_short; the power bench 504 CPU-s. The gain deck, with the straight transfers
(one short and three full conversions), needs 54,839 Newton iterations at ss_cold against
33,666 before (a run of its deck alone, 2026-12-25). The CI run of 18e1e1b (the same
circuit) took 51.8 min and 9,426 CPU-s up to the end of signoff/adc.toml, where it failed on
the pending offset row. The time a Newton iteration takes varies with the machine's load and
from run to run: dc_codes at tt took 655 CPU-s for 156,205 iterations in this run and 758 in
that of 18e1e1b, and 989 CPU-s for 156,860 iterations in that of 99d6eb1 (doc/failures.md,
cost a conversion). No run on a 2-core machine was made. Earlier CI runs: 99d6eb1, 64.5 min
and 11,701 CPU-s (one offset sample stopped); 9a755fc, with other
simulations on the machine, 77 min and 11,867 CPU-s; feccc78, 19.8 min and 6,975 CPU-s (the
core's schematic, no model bench).

## Layout of the repository

- `xschem/` leaf cells (ota, cap_array, mdac_sw, comparator, bias, cmref, clkgen, swdrv);
  `xschem/typeout.tcl` types out the three regular ones from their tables.
- `spice/` the levels above, hand-written: mdac_core,
  tolvern_adc, the sequencer's d_cosim view.
- `rtl/` the sequencer in SystemVerilog, its Yosys script and the script that types out
  its gate-level SPICE netlist, its self-checking bench around the model and its reset test.
- `model/` the real-number model (tolvern_model.sv), its Tcl driver, the measurement code
  (SNDR, missing codes, INL and DNL), the block runs that give it its parameters, the model
  bench of the sign-off, and the records outside CI.
- `flow/` the sequencer's OpenROAD flow (one Tcl script: configuration, SDC, timing).
- `layout/` the drawn core's Magic Tcl scripts (ota, cap_array, mdac_sw, mdac_core and their
  shared procedures), the finger merge of its extraction, the project's own rule script
  (rules.tcl with rules.py in KLayout) and the plot script.
- `benches/` ngspice decks and command benches; `signoff/` the configuration, the locked
  limits copy and the pending list; `tests/` tcltest tests of the measurement code, their
  cases, and the planted faults; `doc/` the datasheet and its generator, the model's
  records, design failures, the review table and the crossings.
