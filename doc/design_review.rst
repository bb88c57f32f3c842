Tolvern design review table
===========================

Every finding of the design reviews of Tolvern, each with its failing case, its severity,
the fix or the reason for none, the test or run that covers it, its result and the run
that made it. The findings are those of the Design review of the Tolvern plan (R1 to R11,
by reading the plan before any circuit existed), of its review of the first landing (R12
to R19, a reading of the landed schematics with runs of the project's benches), and of a
second reading of the plan and the specification (case C1) and of a whole-converter run on the
extracted core (case C2). The converter's runs are on the
xschem leaf cells with the kit's junction areas and, since commit 3b8fc58, the MDAC core's
extraction (before it, the core's schematic with estimated wire loads); each row names its
run.

Severity: *high*, a binding row can be met falsely or missed; *medium*, a budget or a
margin is at risk, or a run cannot be made; *low*, the record is incomplete.

Runs: "CI" is ``.ci/run`` on a clean clone of the commit named in the README's results
table; "design" is ``signoff sim signoff/adc.toml BENCH`` on the working tree at the date
and time named (the circuit each bench includes is this commit's unless the row says
otherwise); "crossings" and "mismatch" are the runs recorded in ``doc/crossings.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 18 20 8

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
     - run
   * - R1
     - Residue held in phase A while the next set samples it: a gain bench reading OUT only at the end of amplify passes an OTA that has not re-settled at the sampling edge.
     - high
     - OTA settling budget covers the hold re-settling; the gain is read at the end of amplify and at the next set's sampling edge, the worse counting.
     - mdac_gain prints both readings; gain_err_pct (row mdac_gain) is the worse, over every transfer (cycle 1, the crossed cycle 2 and each set's straight ones).
     - gain_err_pct 0.0644 / 0.0259 / 0.0630 % at tt / ss_cold / ff_hot on the core's extraction (limit 0.1 %); 0.0257 to 0.0700 % at the five crossings and within 0.0976 % over 20 mismatch samples at tt, on the extraction. Before the straight transfers were fitted: 0.0148 / 0.0067 / 0.0347 % (extraction); on the schematic 0.0087 / 0.0119 / 0.0554 %, 0.0080 to 0.0451 % at the crossings
     - CI of commit 5857dd4; crossings runs C and M4 (doc/crossings.md); before: CI of commit 9a755fc, crossings run A
   * - R2
     - The reversal makes cycle 2's output step up to 2 Vref (1.2 V diff) with Cf_B's flip kicking the summing nodes by about 0.5 V diff; a budget for 0.6 V steps misses it.
     - high
     - OTA budget: the cycle-2 step to 0.02 % in 170 ns; the gain bench runs set B through the crossed cycle-2 transfer from +-0.58 V held.
     - mdac_gain's set-B points through the crossed transfer; dc_codes converts code 3, whose cycle 2 makes the largest step; the fault crossed_sampling_straight aimed at mdac_gain.
     - set B's crossed gain 1.99989 / 1.99976 / 2.00063 (tt / ss_cold / ff_hot); with the crossed sampling planted straight, mdac_gain reads 266.8 % at tt and the row fails; dc_codes converts code 3 to 3 at tt, ss_cold and ff_hot; no cycle-2 plot yet
     - design: mdac_gain and the fault on a patched copy, 2026-12-24; CI of commits 3995e79 (mdac_gain, fault) and 6a00a12 (dc_codes)
   * - R3
     - OTA gain budgeted at ss_cold only: about 72 dB at ff_hot, most of the 0.1 % gain row; the swing needed is about 0.31 V a side.
     - medium
     - Budget >= 80 dB at ss_cold and ff_hot over +-0.32 V a side.
     - Design bench ota_gain (gain at 0 and +-0.32 V a side) at every corner; mdac_gain at every corner.
     - gain_db_min 86.92 / 86.91 / 83.66 dB (tt / ss_cold / ff_hot); 80.47 dB at ff, 85 C, 1.08 V after the mend of R15
     - design: signoff sim ota_gain, 2026-12-24 17:02 tree; crossings run A
   * - R4
     - A level-zero control active in cycle 9 only leaves b9 at +Vref/4 and moves every code a quarter LSB, half the offset row.
     - high
     - Level zero over 8B + 9A by two controls (lz_b, lz_a), each gated by its own phase in the switch drivers.
     - Design bench comparator_levels: both +-Vref/4 levels and level zero (0 +- 10 mV) at every corner.
     - level zero within 0.25 mV (the bisection's resolution) at tt, ss_cold, ff_hot and the four crossings; levels within 0.75 mV of +-150 mV; over 20 mismatch samples at tt the upper comparator's level zero has mean +0.15 mV, sigma 8.45 mV, worst -15.75 mV: outside 0 +- 10 mV in 6 samples (0.027 LSB at the input at worst; listed open as level_zero_mismatch). The model takes the three levels from the model bench's own comparator run at each corner (+-149.75 / 0.25 mV at tt)
     - design: comparator_levels at three corners, crossings run B and mismatch run M3, 2026-12-25, on commit 6a00a12's comparator; CI of commit 9a755fc (model bench)
   * - R5
     - Cycle 1 starts from the idle: a clamped or floating summing node carries another charge than in cycles 2 to 8, and about 0.23 LSB at 5 mV of OTA offset escapes the reversal.
     - high
     - The OTA idles in unity gain from 9B to the early edge of 1B, never clamped, never floating.
     - mdac_gain runs set A from the real idle into 1B and prints cycle1_offset_mv; the offset row over 20 samples.
     - on the core's extraction cycle1_offset_mv +0.75 / +0.68 / +0.80 mV (tt / ss_cold / ff_hot); offset row: all 20 samples within 0.2395 LSB, all positive (mean 0.12 LSB). Before, on the schematic: -0.54 / +0.15 / -0.37 mV, over 20 mismatch samples mean -0.58 mV, worst -0.87 mV, offset within 0.118 LSB
     - CI of commit 5857dd4; before: design mdac_gain 2026-12-24 17:02 tree and make mismatch 17:21, CI of commits 3995e79 and 6a00a12
   * - R6
     - Hold configuration load about 0.75 pF a side against 0.3 pF in amplify: an OTA sized for 65 deg at the amplify load drops near 49 deg in hold.
     - high
     - Unity-gain frequency, phase margin and settling stated at the hold load (>= 0.8 pF a side).
     - loop runs amplify and hold for each set, the worse as dm_pm_deg and cm_pm_deg (rows loop_pm, cm_loop_pm).
     - on the core's extraction dm_pm_deg 83.46 / 60.84 / 78.34, cm_pm_deg 70.10 / 63.78 / 67.26 (tt / ss_cold / ff_hot), worst of amplify, hold and idle; met (limits 60 and 45); on the schematic before 85.79 / 65.36 / 80.59 and 67.43 / 57.40 / 65.55
     - CI of commit 5857dd4; before: signoff sim loop, 2026-12-24 17:02 tree; CI of commit 3995e79
   * - R7
     - In-loop switches (flip, DAC) sized for a 60 ns track RC put a pole near 45 MHz, about 12 deg at a 10 MHz crossover.
     - medium
     - Each in-loop switch pole >= 20x the crossover (the flip switches are 8u/16u transmission gates).
     - loop on mdac_core with its switches and estimated wire loads; extracted once the core is drawn.
     - on the core's extraction (switches and wiring drawn): loop_pm 83.46 / 60.84 / 78.34 deg (tt / ss_cold / ff_hot), the idle loop the worst at ss_cold; met
     - CI of commit 5857dd4
   * - R8
     - The loop bench with frozen clocks has no DC path at the summing nodes: the operating point is set by leakage and the margin reads falsely; a failed measure keeps another state's value.
     - high
     - Bench-only DC paths (>= 1 GOhm, in the capacitors' ratio); the operating point checked in each state; each state's measures required.
     - loop prints each state's output common mode and difference and fails beyond 10 mV or on a missing measure; tests/loop_pm.test plants points 20 and 50 mV off.
     - every state's operating point within 10 mV at the three corners and five crossings; at ff, 85 C, 1.08 V the held residues leaked against the 1 GOhm paths and a DC servo on the held sources now holds them (doc/failures.md); tests/loop_pm.test passes
     - design: loop, crossings run A; tests: tclsh tests/all.tcl
   * - R9
     - An offset search on stale or missing data (a sequencer that does not restart, a failed measure keeping the previous code, a bracket that misses) converges silently.
     - high
     - The offset is read from the converter's own residue in one run a sample, VALID counted, and confirmed by two conversions either side of the transition (the bisection is gone).
     - tests/offset.test (known code and residue, each side, a contradicting confirmation, garbled and truncated logs); the offset row over 20 samples.
     - tests/offset.test: 70 pass; CI: 20 of 20 samples at tt measured and confirmed, worst 0.121 LSB (sample 17), row offset met; earlier, on the tree of 17:17, sample 9 stopped on timestep too small and the bench refused a figure, as it must
     - CI of commit 3995e79; design: signoff sim offset, tt, 20 samples, tree of 17:17
   * - R10
     - A step that waits for the output register costs a conversion more each step.
     - low
     - Each conversion's code is read in the same run, three conversions a sample.
     - The offset bench's CPU-s a sample, recorded in the README.
     - three conversions in one run a sample: 438 to 522 CPU-s a sample at tt in CI on the loaded 8-core machine (nine runs, about 25 min, before)
     - CI of commit 3995e79
   * - R11
     - CI meets 30 minutes only with perfect packing, with budgets for the schematic at one corner.
     - medium
     - 25 % headroom; each bench's measured CPU time at ss_cold in the README; the benches and faults at most 12,000 CPU-s.
     - README table of CPU-s at ss_cold; CI wall time from .ci/run.
     - not met for time: with the core's extraction in the converter's rows, the model bench (ten converter conversions a corner, again for its fault) and the flow, CI took 64.5 min and 11,701 CPU-s (.ci/run, 8 cores), within 12,000 CPU-s by 2.5 % and over 30 min (listed open as ci_time); before them 19.8 min and 6,975 CPU-s (CI of feccc78), 21.9 min and 8,433 CPU-s (b798c06), 36.5 min and 8,925 CPU-s (6a00a12), 57.5 min and 15,622 CPU-s (3995e79)
     - CI of commits 99d6eb1, feccc78 and b798c06
   * - R12
     - The whole-converter transient costs about 85 CPU-s a conversion at tt and stops on 'timestep too small' for inputs away from the code centres (6 of 9 runs over three corners).
     - high
     - The stops fell where a slow edge was squared by a high-gain stage inside one long time step: the comparators' own latch-clock delay (RC-loaded inverters). The comparators now redistribute on PH_B_N and fire on PH_A, with no delay of their own, and the configuration sets xtrtol 7 again (about half the Newton iterations). Before that, a tail bleeder in the comparator (the tail node floated in reset) and the bridges of the switch drivers confined by CK; the offset read from the residue in one run of three conversions. Until commit 18e1e1b one offset sample stopped in each CI run, at a clock corner in a quiet stretch; the event is read (doc/failures.md, Fourth attempt) and not removed.
     - dc_edges at three corners with no run stopping; CPU-s a conversion by rusage (doc/failures.md); the offset bench at three conversions a sample; CI wall time.
     - dc_codes 0 / 0 / 0 (tt / ss_cold / ff_hot) and dc_edges at the three corners with no stop; the two-conversion run at the four crossings with no stop; 19 of 20 offset samples, sample 14 stopped at 2.2 us in the CI runs of 6a00a12 and b798c06 and sample 9 at 11.0 us in those of c67ab6b and feccc78, each in the first step after a rising CLK edge (sample 14 -0.02848 LSB with a 2 ns step limit, outside CI); in the CI runs of 18e1e1b and 5857dd4 (the OTA's channel re-drawn) no run stopped and all 20 offset samples met, worst 0.2395 LSB, the event not removed (pending, converter_stop); dc_codes 151,825 Newton iterations at tt against 316,500 with trtol 1, 596 CPU-s in the CI of feccc78 (59.6 a conversion; aim 40, open)
     - CI of commits 6a00a12, b798c06, feccc78, 18e1e1b and 5857dd4; design: dc_edges and crossings on the circuit of 6a00a12, 2026-12-25. On the core's extraction (CI of 99d6eb1): dc_codes 0 / 0 / 1 LSB, no stop in dc_codes or the model bench's ten points at any corner, offset sample 5 stopped at 2.2 us; its event read through PSP103's evaluations (Newton iterates off the rails in the first step after a clock corner whose ramp end was no breakpoint; retries start from them); a bench clock from a bridge removed that stop but moved one into dc_codes at ss_cold, a delay-cell clock generator cost over 1.5 times the CPU (doc/failures.md, Fourth attempt); 99 CPU-s a conversion at tt with eight runs side by side, 50 with three
   * - R13
     - mdac_gain and loop fed the OTA an ideal 10 uA at every corner, where the bias block gives 6.9 uA at ss_cold and 15.2 uA at ff_hot.
     - high
     - Both decks take IBIAS from the converter's bias block and print the current (iota_ua).
     - mdac_gain and loop at tt, ss_cold and ff_hot on the bias block.
     - IOTA 10.20 / 6.91 / 15.19 uA from the bias block; mdac_gain, loop_pm and cm_loop_pm met at the three corners on it (R1, R6)
     - design: mdac_gain and loop, 2026-12-24 17:02 tree; CI of commit 3995e79
   * - R14
     - The loop bench left the unity-gain idle out of the judged worst.
     - medium
     - The idle counts in dm_pm_deg and cm_pm_deg.
     - loop prints the idle state's margins and judges them.
     - the idle is judged: on the core's extraction it is the worst differential margin at every corner (83.46 / 60.84 / 78.34 deg at tt / ss_cold / ff_hot); met
     - CI of commit 5857dd4; before: design loop, 2026-12-24 17:02 tree
   * - R15
     - The output PMOS at the fast, hot, low-supply crossing (ff, 85 C, 1.08 V) runs out of headroom: ota_gain 70.9 dB there against the 80 dB budget.
     - medium
     - The OTA's stage-1 loads and cascodes widened into weak inversion, the sink at L = 6 um, the driver 120u/0.5u, and VCMO 0.55 V so that driver and sink share the output headroom at 1.08 V; the loop bench holds its residues with a DC servo against hot switch leakage.
     - make crossings: ota_gain, mdac_gain, loop, comparator_levels, startup and a two-conversion converter run at the crossings (doc/crossings.md).
     - ota_gain 66.1 dB there on the bias block before the mend, 80.47 dB after; mdac_gain 0.0451 %, loop met, startup met at every crossing; with the comparators' delay chain gone (R12) the two-conversion converter run converts both inputs exactly at all four crossings, comparator levels within 0.75 mV of +-150 mV and level zero within 0.25 mV at each
     - crossings run A, 2026-12-24; run B, 2026-12-25 on commit 6a00a12's circuit (doc/crossings.md)
   * - R16
     - The capacitor array has 12 units at an edge and 4 inside: 0.05 to 0.2 % of systematic ratio error from the perimeter term.
     - high
     - A full ring of 20 dummy units around the 4 x 4 active core; each capacitor's two units point-symmetric about the centre and each summing node's four units in one class of core position (equal edge exposure); summing-node wires on TopMetal2 over the units' own plates, a VSS Metal3 line between the summing and OUT sides of the switches; the idle switches' own OUT-to-summing-node coupling (0.61 fF, -0.24 % gain) cancelled by two off switches drawn alike (layout/cap_array.tcl, layout/mdac_sw.tcl).
     - mdac_gain_drawn on the extracted core at three corners, each set's gain printed; the summing-node-to-OUT capacitance from the extraction (benches/sum_out_cap.tcl).
     - met: 0.06146 / 0.02549 / 0.05971 % (tt / ss_cold / ff_hot) on the merged extraction, every transfer fitted (C2); summing node to OUT 0.63 fF per idle switch and its cancelling twin, 0.06 fF from the array's top plates (cpar_sum_out_ff 2.56 fF in all)
     - CI of commit 5857dd4 (signoff run signoff/mdac_core.toml); since 3b8fc58 the converter's rows run on this extraction (dc_codes 0 / 0 / 1 LSB, mdac_gain 0.0644 / 0.0259 / 0.0630 %, offset within 0.2395 LSB over 20 samples, CI of 5857dd4)
   * - R17
     - The OTA's common-mode sense resistors are 1.9 mm rppd bars.
     - low
     - rhigh w 0.5 um, l 25.5 um, 12 bends (13 fingers, 1.004 MOhm) in a 12.3 x 26.8 um column; LVS of the drawn OTA and core.
     - loop at three corners on the schematic after the change, and on the extraction; LVS of the drawn core.
     - met on the schematic: loop_pm 87.30 / 65.66 / 82.60 deg, cm_loop_pm 73.58 / 68.67 / 71.22 deg (tt / ss_cold / ff_hot, estimated wire loads); on the extraction, with the loop bench's DC servo at a gain of 50 (its operating points had failed there): loop_pm 83.46 / 60.84 / 78.34 deg, cm_loop_pm 70.10 / 63.78 / 67.26 deg (after the OTA's VSS shield track, C2); LVS of the core passes
     - CI of commits feccc78 and 5857dd4
   * - R18
     - dc_codes converts code centres only, so a transition moved by up to 1.5 LSB still passes.
     - medium
     - A design bench dc_edges converts a quarter LSB either side of four transitions (63/64, 255/256, 319/320 at the first-cycle level, 447/448) and +-0.62 V, and prints each transition's shift from the residue readout (benches/edges_meas.tcl).
     - dc_edges at tt, ss_cold, ff_hot; tests/edges_meas.test.
     - no run stops at any corner; worst code error 0 at tt and ss_cold, 1 at ff_hot; shifts of 63/64 and 447/448: +0.163 / -0.161 (tt), +0.157 / -0.157 (ss_cold), +0.327 / -0.326 LSB (ff_hot); 255/256 within 0.0001 and 319/320 within 0.11 LSB everywhere. The ff_hot shifts over 0.25 LSB are a whole-converter gain error of 0.17 %, about twice the MDAC's gain error there plus about 0.07 % seen at every corner (doc/failures.md, dc_edges); no row takes inputs off the code centres
     - design: signoff sim dc_edges on commit 6a00a12's circuit, 2026-12-25
   * - R19
     - The review table lived in another file, without severity.
     - low
     - This table, with every finding of both readings.
     - This file.
     - doc/review.md removed; this table holds every finding
     - this file
   * - C1
     - A constant-gm bias whose starter reacts only to the supply edge can stay in its zero-current state on the 1 ms ramp; its leakage 'settles' at once and the start-up row passes a dead converter.
     - high
     - The start-up bench gives every bias current a window around its design value (IOTA 5.5 to 18 uA against 10 uA at tt) and prints settle_us only when each final current lies in it.
     - startup at every corner; the fault bias_no_startup (the starter's drain label slipped to VSS) must fail the row bias_startup.
     - settle_us 0.061 / 0.303 / 0 us at tt / ss_cold / ff_hot (limit 10), every current in its window; the planted fault bias_no_startup fails the row
     - design: signoff sim startup, 2026-12-24; CI of commit 3995e79
   * - C2
     - Straight transfers unfitted; set A's missed 0.1 % at ss_cold.
     - high
     - Bench fits them; VSS track shields the CMFB from PH_B.
     - mdac_gain, mdac_gain_drawn
     - 0.11545 % at ss_cold before; 0.0644 / 0.0259 / 0.0630 % after, crossings met
     - CI of commit 5857dd4
