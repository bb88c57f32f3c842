# Tolvern design failures

Each failure met while designing, its cause and its fix. Figures name the run that made
them (bench, corner, schematic unless said).

## Whole converter

- **Whole-converter transient six times slower than its budget.** The first one-conversion
  run (6.2 us, tt) took 6 min 18 s. Cause: ngspice lowers trtol from 7 to 1 as soon as an
  XSPICE device is in the circuit (the sequencer's d_cosim and its bridges), which
  tightens the truncation-error control of every analog node sevenfold. Fix: the
  configuration's start-up line `set xtrtol=7` restores the default; the same run then
  took about 1/6 of the time for 2.6 us (runs in /tmp while designing, not kept).
- **Transient stopped with 'timestep too small'** in one-conversion and ten-conversion runs
  at tt, ss_cold and ff_hot, with 'cause unrecorded' or 'trouble with node vdd'. Runs in
  /tmp while designing, not kept; what each showed:
  - The stops fell 3 to 14 ns after a clock edge, where the comparators' StrongARM latches
    fire or precharge (their clock CLKS follows LAT by about 3 ns). The latch's nodes had
    only device capacitance. A ten-conversion run at ss_cold that stopped at 4.614 us ran
    through with 2 fF on each internal node of the two comparators. Fix: estimated wire
    loads of 2 fF (about 10 um of metal with contacts) on the comparator's internal nodes,
    marked as estimates in the schematic.
  - Before that, simulator options only moved the stops (reltol, abstol, vntol, itl4,
    gmin, rshunt, pivtol, KLU, trap, trtol 1 to 30, the d_cosim output delay, the sequencer
    in XSPICE's own gates). cshunt = 0.1 fF at every node took two failing runs through
    and is kept in the configuration.
  - The first stops also fell where slow edges crossed an inverter's threshold: the
    comparator's delay stages with L = 3 um (which also overshot their supply; now L = 1 um
    loaded by 55 fF) and the kit's dlhq latches in the switch drivers (now NAND latches).
- **The operating point of the whole converter did not converge** (gmin and source
  stepping failed, every node NaN). Fix: the converter benches start from zero (uic) with
  the supply, references and input ramped over 200 ns, as at power-up, and reset held until
  the bias and the common-mode loops have settled.
- **The OTA locked in its idle at power-up.** In the one-conversion run at tt the OTA's
  outputs and inputs sat at 0.074 V for the first 2.3 us: in unity gain the NMOS input
  pair was off, X high, and the CMFB, which acts on the stage-1 loads, could not pull X
  down. The first conversion came out as code 78 for code 3. Fix: an anti-lock detector in
  the OTA (MSU, MSD) pulls both X nodes down (MSXP, MSXN) while the output common mode is
  below about 0.35 V.
- **Clock non-overlap 0.72 ns and early edge 0.21 ns at tt** with the kit's delay cells
  (dlygate4sd1 and dlygate4sd3), against >= 4 ns at ff_hot and 1 to 2 ns. Fix: RC delays of
  the kit's rppd and cap_cmim, each squared by a buf_1; one slow edge is also cheaper in
  the transient than a chain of fast ones.

- **The ten-input DC bench runs far over its budget**: 1167 s at tt (ten conversions,
  42.6 us of transient, trtol 1; run in /tmp while designing) against 3 minutes; a
  one-conversion run about 160 to 200 s. Cause: about 730 kit MOS at some 5 us a PSP
  evaluation (4.7 ms a Newton iteration), and about 300 time points a 400 ns cycle, most in
  the 10 ns after each clock edge, where the clock generator's staggered phases, the switch
  drivers, the comparators' delayed latch clock and their decisions each take their own
  steps; trtol 1 under XSPICE doubles the points again. Tried: a 10 ns maximum step instead
  of 2 ns (kept), reltol 1e-3 in the converter decks (kept), trtol 7 (stops, above), KLU
  (8% at best). Open: fewer edge events a cycle (the phases and the comparator clock on
  fewer distinct instants) and fewer transistors in the switch drivers, which are half of
  the macro's.

- **cshunt stopped the MDAC gain bench.** In the CI run of 17ad470, with cshunt = 0.1 fF
  in the configuration's options, mdac_gain stopped at 1.5 ns at all three corners
  (timestep too small, node bcin#branch, a behavioural source of the bench that steps);
  without cshunt the same bench gave 0.0091 % at tt. Fix: cshunt is set in the converter
  decks (dc_codes, the offset step, power) only; the CI run with this split is still to come.

- **The converter transient stopped on 'timestep too small' at the comparators' clock edge
  (design review R12; fixed, commit 6a00a12).** Runs of 2026-12-24 (signoff sim, schematic): dc_edges stopped
  at tt 2.207 us (a variant with xtrtol 7), ss_cold 3.814, 5.815, 7.014, 7.408, 15.42 and
  18.614 us, ff_hot 0.2075, 6.609 and 23.007 us, on successive working trees; dc_codes at
  ss_cold 5.016 us on the tree of this commit; one offset sample (seed 9, tt) at 7.010 us;
  the two-conversion crossing run at ff, 85 C, 1.08 V at 2.210 us. Every stop read node by
  node falls where both comparators' latch clock CLKS starts to rise (their delay chain
  switching), 7 to 14 ns after a rising CLK edge, latches not yet fired; with `set ngdebug`
  ngspice prints 'node vdd is nan' at each retry: a Newton iterate turns NaN, and every
  retry down to 1.25e-20 s fails alike, so no node is named. In one reproducer (ff_hot,
  207.5 ns) holding the sequencer's clock or its outputs from just before the edge removed
  the stop, so the stop needs the d_cosim sequencer's output change as well as the
  comparators' edge. What was tried and only moved the stop: xtrtol 7, the d_cosim delay
  0.3 to 1 ns, bands and delays on the input bridge, the sequencer clocked from PH_Ae, 1 ns
  output ramps, the comparator fired on PH_A with a 3 ns lead, the last delay inverter
  narrowed, the clock generator's non-overlap RC lengthened, reltol 1e-4, itl4 50, bypass 0.
  Where the NaN is born (runs of 2026-12-24, working tree of commit 4083397, schematic;
  diagnosis only, outside the project: ngspice under gdb with the floating-point trap on
  invalid operations switched on at the first model evaluation, and the stack searched for
  the device's name at the trap). In three stops, dc_codes at ss_cold (5.016 us), dc_edges
  at ff_hot (6.6085 us) and dc_codes at tt with xtrtol 7 and KLU (13.41 us), the first
  invalid operation is one and the same instruction of the kit's compiled PSP103 model
  (psp103.osdi), a square root of -7.8e-10, -2.1e-8 and -2.5e-9; by its constants and
  form it is the JUNCAP2 junction model's SRH term, wsrhstep = 1 - sqrt(1 - 2 psi* /
  (vbi - vjsrh)), whose argument is a cancellation that can round below zero. The
  transistors named at the traps were a kit cell's stack NMOS in the switch drivers
  (and2 x60, its stack node at -0.14 V at the last accepted point), a kit inverter's PMOS
  in the switch drivers and a comparator switch. The last accepted point before the stop
  is sane (every node within -0.3 to 1.7 V, steps of 0.2 ns), and the trap is the first
  invalid operation of the whole run, so the NaN is born in a Newton iterate; runs that stopped also
  print the kit resistor model's warning "V(i1,c) voltage is greater than specified by
  vmax" for the OTA's sense resistors, a sign of iterates far outside the supply. Why it
  never recovers (read in ngspice's public source, its OSDI load routine): the models are
  evaluated at the last Newton iterate also when a step is retried, so once an iterate is
  NaN every retry is NaN, down to 1.25e-20 s. What did not help: KLU (dc_edges ss_cold stopped at
  6.616 us), KLU with xtrtol 7 (stops in 4 of 6 runs: dc_codes tt 13.41 us and ss_cold
  9.016 us, dc_edges ss_cold 2.616 us and ff_hot 19.41 us), pivtol 1e-10 (the same stop
  to the last digit, so no small pivot), the kit resistors' thermal node grounded (the
  same stop), the induced gate noise off in every transistor (swign 0 by altermod, a
  wrong first suspect: stops at 3.416 and 6.211 us), cshunt 1 fF and a 1 ns step limit
  (dc_codes ss_cold stopped at 2.616 us with both), a 14 fF capacitor on the comparators'
  delay node D3 (stops at 8.616 and 13.016 us). Every stop of these runs falls at one
  instant of the cycle, the start of both comparators' CLKS rise: 16.0 ns after a rising
  CLK edge at ss_cold (2.616, 3.416, 5.016, 9.016 us), 10.6 ns at tt (6.211, 13.411 us),
  8.5 ns at ff_hot (6.6085 us); with the D3 capacitor the ss_cold stops moved to 16.4 ns,
  as the chain's delay did. A lead, not a finding: at the trap of the ff_hot stop one
  array of the solver's size held 5e40 and 1e55 at the positions that ngspice's node
  table gives the lower comparator's D3 and CLKS (the array's meaning was not read).
  The comparators' tail node SS floats in reset (the tail MT off, the pair off with SS
  above both gates: 0.745 V against gates of 0.70 and 0.58 V at the ff_hot stop's last
  point), and the stops fall at the tail's turn-on. Diagnosis runs with an ideal 1 MOhm
  from SS to VSS in both comparators: dc_codes at ss_cold, dc_edges at ss_cold and ff_hot
  all went past every stop seen before (run to 14.5 CPU-min), and the xtrtol 7 KLU run at
  tt went on to 39.01 us before stopping (13.41 us without). Fix in the circuit: a tail
  bleeder MB (0.15u/10u, always on, about 210 kOhm, at most 2.3 uA) holds SS in reset; a
  floating tail node also carried charge from one decision to the next. Its result at the
  three corners is the CI run's (README).
  With MB (commit 212a66c; runs of 2026-12-24, signoff sim, schematic) the stops moved but
  stayed: trtol 1, dc_codes at ss_cold ran through (max_err_lsb 0) and at tt stopped at
  42.404 us, dc_edges at ss_cold 41.016 us and ff_hot 37.0085 us; xtrtol 7, dc_codes at tt
  8.4045 us and ss_cold 9.2063 us. The tt xtrtol 7 stop, every node saved: both
  comparators' delay node D2 fell from 0.88 to 0.62 V in one step of 0.44 ns, through the
  threshold of the minimum-length inverter ID3, whose output D3 had just begun to rise (the
  reset edge, 4 ns after a falling CLK edge). A copy of that delay (rppd and cap_cmim RC,
  squared by a buf_1, then a buf_2) moved into the clock generator for both comparators
  moved the stop there (xtrtol 7, ss_cold, 2.2139 us: the RC node at 0.62 V, the buf_1's
  inner node from 1.04 to 0.74 V in one step of 0.41 ns). Cause: a slow edge squared by a
  high-gain stage inside one long step of the truncation-error control, whose Newton
  iterates then run off (the NaN above). The clock generator's own four RC edges are squared
  the same way and have stopped no recorded run; why is not known.
  Fix: no delay of the comparators' own, and no slow edge in its place. LAT is the
  complement of phase B (PH_B_N): the comparators redistribute their capacitors over the
  non-overlap gap, after the top plates opened on PH_Be, and fire on phase A (CLKS = PH_A),
  about 5 ns later; ID1 to ID4, CD1 and CD2 go (eight transistors and two capacitors a
  comparator). A first try, LAT on the early phase A (PH_Ae) and CLKS on PH_A, 0.54, 0.71
  and 0.87 ns later (ff_hot, tt, ss_cold; VDD/2 crossings in one-conversion runs): with
  xtrtol 7 dc_codes ran through at tt and ss_cold (max_err_lsb 0) and dc_edges at ss_cold
  and ff_hot, but comparator_levels with CLKS 0.5 ns after LAT put the upper level at ss_cold
  outside its search window (above 213 mV for 150 mV: the threshold capacitors had not
  settled), and the power bench stopped at 67.9 ns in the supply ramp ('trouble with node
  vdd'). With LAT = PH_B_N, comparator_levels: levels +-149.75 / +150.75, -150.25 /
  +-149.75 mV, level zero within 0.25 mV, t_decide 0.83 / 1.49 / 0.63 ns (tt / ss_cold /
  ff_hot).
- **One offset sample still stops (design review R12; open).** In the CI run of c67ab6b
  (the idle switches' off twins added) sample 14 ran (0.01987 LSB) and sample 9 stopped in
  the same way, at 11.0 us, the first step after a rising CLK edge. Before: In the CI run of 6a00a12,
  offset sample 14 (tt) stopped on 'timestep too small' at 2.2 us exactly: the last accepted
  point is the rising CLK edge at the start of cycle 2 of the first conversion, after steps
  of 10 ns with the circuit quiet (no node moving by more than 2 mV a step, none beyond
  -0.12 V or VDD), so the first step after that breakpoint fails, and with `set ngdebug`
  every retry reports 'node vdd is nan'. Runs of that sample's deck (2026-12-25, outside the
  project): it stops at the same instant with cshunt 1 fF, gmin 1e-10 or KLU, and runs on
  past it with the clock 13 ps later, a 0.6 ns clock edge, the d_cosim delay 0.31 ns instead
  of 0.3, a 2 ns step limit, or rshunt 1e15; none of these is a fix, and the cause is not
  found. A correction to the diagnosis above: with the floating-point trap on invalid
  operations held on through the run (the trapping instruction stepped over each time), the
  kit's PSP103 model executes the same invalid square root (the JUNCAP2 SRH term) many
  times in this run long before the stop (first at 1.39 us) while the run goes on, and the
  last trap before the stop lies in ngspice's own code, on a value already NaN. So a NaN in
  that square root is not by itself fatal, and where the fatal NaN first enters the circuit's
  equations is not known.
  Three recorded attempts on this stop, all on that sample's deck from the CI run (run
  folder outside the project, 2026-12-25): (1) options: cshunt 1 fF, gmin 1e-10 and KLU each
  stop at the same instant (above). (2) Where the NaN comes from: a census of invalid
  floating-point operations over the whole run (trap on each, the instruction stepped over,
  every new code address logged) counts 14.4 million before the stop, nearly all inside the
  kit's PSP103 evaluation, in every stretch of the run, so the model makes NaNs in its
  working routinely and the one that reaches the circuit's equations cannot be told from
  the rest by this means; valgrind's memcheck over the same run (it stops at the same
  instant) finds no uninitialised value in the analog path (two sites in the XSPICE digital
  code models at start-up, 186 times). (3) Deck variations, each of which changes the time
  steps before the edge: a 2 ns step limit runs through (e = -0.02848 LSB, 211 CPU-s,
  58,294 Newton iterations against about 48,000 for the other samples), as do the clock
  13 ps later, the d_cosim delay 0.31 ns and rshunt 1e15; pausing the run at 2.19 us and
  resuming also runs through. None of these removes a cause, and none is adopted: the row
  stays on the pending list with 19 samples met and this sample's figure from the 2 ns run.
- **Fourth attempt on the stops: the event found, no mend adopted (open).** In the CI run of
  9a755fc (the converter's rows on the core's extraction) offset sample 5 stopped at 2.2 us,
  again at a rising CLK corner. Read on a copy of a like case (the fault variant that
  stopped at 12.2 us at tt; every node of the failing step logged through a wrapper of the
  kit's compiled PSP103 that reports any evaluation outside +-3 V or with a NaN, diagnosis
  only): the last accepted point is the CLK corner itself, after 10 ns steps with the circuit
  quiet (no node moved more than 0.11 mV in the last step); the next step is 1 ns, 0.1 of the
  step before, and holds the whole 0.5 ns CLK ramp, whose end ngspice did not set as a
  breakpoint here (a six-element deck with an adc_bridge kept it; why the converter's deck
  loses it is not traced). Inside that one step the clock generator's input buffer, its
  inverter and NORs and the switch drivers' CK-gated NAND3 all switch in one solve; PSP103
  has no voltage limiting, and the Newton iterates left the rails (the input buffer's inner
  node at -4.5 V in the second iteration, VDD's iterate at -1.1e6 V after about 50), NaNs
  followed, and each retry at a smaller step started from the run-off iterate, so the run
  never recovered. Tried: (a) the benches' CLK made by a dac_bridge (0.5 ns ramps, timed by a
  square pulse through an adc_bridge), whose ramp ngspice brackets with breakpoints: sample
  5's deck from that CI run then ran through (e = +0.1164 LSB by the deck's arithmetic,
  confirming codes 256 and 255, 343 CPU-s on a loaded machine, 2026-12-25); but the ten-input
  run at ss_cold with it stopped at 8.408 us, where the buf_1 that squares the clock
  generator's non-overlap RC node had its output iterate at -3.5 V (the RC mechanism above).
  (b) with (a), the clock generator with twelve kit delay cells in place of each RC: no stop
  in the first 33 CPU-minutes of each of the three corners' ten-input runs, but none had
  finished by then, where the runs with the RCs on the same loaded machine (the CI run of
  9a755fc, side by side) took 21 to 23 CPU-minutes; they were stopped and not adopted.
  Neither is adopted: (a) alone moves a stop into the dc_codes row,
  (b) puts the CI beyond its CPU budget. The mend that follows from the reading is a clock
  generator whose non-overlap delay has neither slow ramps nor many stages, with the bench
  clock from a bridge; not made.
- **No stop in the CI run of 18e1e1b (the event not removed).** With the OTA's channel
  re-drawn (a VSS shield track; Drawn MDAC core, Core and extraction) every one of the 20
  offset samples ran through (worst 0.2395 LSB, sample 14; sample 5 +0.10895 LSB, against
  +0.1164 LSB with the bridge clock above), and signoff failed the pending row, under which
  nothing failed any more; the row left the pending list. Nothing was mended at the event: a
  changed netlist moved every run's time points, and the stop may come back with the next
  change of the circuit; the project keeps it open as its own item (converter_stop).
- **Power bench at reltol 1e-3: stopped in the supply ramp.** The power bench is the longest
  of CI (24 min at tt on the loaded machine, CI of 6a00a12); with the converter decks'
  reltol 1e-3 in place of the configuration's 1e-4 it stopped at 67.7 ns, 'trouble with node
  vdd' (signoff sim, 2026-12-25), as it had in the ramp before (Gate-level sequencer and
  power bench, below). Changing reltol from 1e-4 to 1e-3 at a pause after the ramp
  (`option reltol` and resume) changed nothing: the same 52,057 Newton iterations and
  1336 CPU-s as the unchanged deck (1338 CPU-s, 52,018), so ngspice keeps the tolerance it
  started with. Fix: the power deck starts from the operating point with the supply on and
  RST_N low (it converges with the gate-level sequencer; the bias block's start-up is the
  startup bench's), releases reset at 0.5 us instead of 1.7 us, and takes reltol 1e-3:
  0.254751 mW, code 300, 467 CPU-s and 18,040 Newton iterations, against 0.254685 mW,
  1075 CPU-s and 41,709 with reltol 1e-4 on the same deck (ngspice -b on the runs' decks,
  one run each, 2026-12-25).
- **Cost a conversion not halved (design review R12; open).** CPU-s of dc_codes (ten
  conversions, 42.6 us) at tt, ngspice's own analysis time on an 8-core machine carrying 4
  to 8 runs (3.5 to 3.9 ms a Newton iteration against 2.7 ms on an idle core):

  | change | run | CPU-s | CPU-s a conversion | Newton iterations |
  |---|---|---|---|---|
  | none (commit 61c129e, trtol 1 under XSPICE) | dc_codes tt | 1206 | 120.6 | 297,251 |
  | set xtrtol=7 (all nodes saved) | dc_codes tt, ngspice -b | 705 | 70.5 | 168,352 |
  | bridges confined by CK, xtrtol=7 | dc_codes tt, ngspice -b | 672 | 67.2 | 167,797 |
  | circuit of 2026-12-24 before the tail bleeder, trtol 1 | dc_codes tt | 1387 | 138.7 | 316,500 |
  | none (commit 61c129e) | dc_edges tt, ngspice -b | 1199 | 119.9 | 295,819 |
  | set xtrtol=7 | dc_edges tt, ngspice -b | 640 | 64.1 | 167,460 |
  | circuit of 2026-12-24 before the tail bleeder, trtol 1 | dc_edges tt | 1364 | 136.4 | 315,011 |
  | circuit of 2026-12-24 before the tail bleeder, trtol 1 | dc_codes ff_hot | 1282 | 128.2 | 312,036 |
  | commit 3995e79, trtol 1, in CI (8 runs at once) | dc_codes tt | 1815 | 181.5 | not read |
  | commit 3995e79, trtol 1, in CI (8 runs at once) | dc_codes ff_hot | 1765 | 176.5 | not read |
  | commit 6a00a12 (no comparator delay chain), xtrtol 7, 9 runs at once | dc_codes tt | 817 | 81.7 | 151,660 |
  | commit 6a00a12, xtrtol 7, 9 runs at once | dc_codes ss_cold | 777 | 77.7 | 140,173 |
  | commit 6a00a12, xtrtol 7, 9 runs at once | dc_codes ff_hot | 845 | 84.5 | 158,397 |
  | commit 6a00a12, xtrtol 7, in CI (8 runs at once) | dc_codes tt | 718 | 71.8 | 151,660 |
  | commit 6a00a12, xtrtol 7, in CI (8 runs at once) | dc_codes ss_cold / ff_hot | 632 / 728 | 63.2 / 72.8 | 140,173 / 158,397 |
  | commit 6a00a12, xtrtol 7, no other run of the project on the machine | dc_codes tt | 859 | 85.9 | 151,660 |
  | commit b798c06 (the same circuit), in CI (8 runs at once) | dc_codes tt / ss_cold / ff_hot | 773 / 699 / 818 | 77.3 / 69.9 / 81.8 | 151,660 / 140,173 / 158,397 |
  | commit feccc78 (rhigh, the idle switches' off twins), in CI (8 runs at once) | dc_codes tt / ss_cold / ff_hot | 596 / 549 / 615 | 59.6 / 54.9 / 61.5 | 151,825 / 140,406 / 158,441 |
  | the drawn core's merged extraction in place of its schematic, signoff sim (3 runs at once) | dc_codes tt / ff_hot | 569 / 582 | 56.9 / 58.2 | 146,584 / 150,434 |
  | commit 3b8fc58 (the extraction in the converter's rows, the clock generator's NORs buffered), signoff sim (3 runs at once; ngspice's elapsed time) | dc_codes tt / ss_cold / ff_hot | 502 / 469 / 516 | 50.2 / 46.9 / 51.6 | 156,860 / 147,007 / 159,876 |
  | commit 9a755fc, in CI with other simulations on the machine (up to 27 ngspice runs on 8 cores) | dc_codes tt / ss_cold / ff_hot | 1355 / 1284 / 1367 | 135.5 / 128.4 / 136.7 | 156,860 / 147,007 / 159,876 |
  | commit 99d6eb1 (the same circuit), in CI (8 runs at once, nothing else) | dc_codes tt / ss_cold / ff_hot | 989 / 913 / 1012 | 98.9 / 91.3 / 101.2 | 156,860 / 147,007 / 159,876 |
  | commit 18e1e1b (the OTA's VSS shield track), in CI (8 runs at once, nothing else) | dc_codes tt / ss_cold / ff_hot | 758 / 687 / 785 | 75.8 / 68.7 / 78.5 | 156,205 / 148,592 / 163,491 |
  | commit 5857dd4 (the same circuit), in CI (8 runs at once, nothing else) | dc_codes tt / ss_cold / ff_hot | 655 / 625 / 681 | 65.5 / 62.5 / 68.1 | 156,205 / 148,592 / 163,491 |

  xtrtol 7 is the one large lever: with the comparators' delay chain gone (above) the
  converter runs take it without stopping, and a ten-conversion run needs 2.09 times fewer
  Newton iterations than with trtol 1 (151,660 against 316,500 at tt). The time an iteration
  did not follow the load: 4.7 ms in CI with 8 runs at once, 5.4 ms with 9 design runs, and
  5.7 ms in the last row with no other run of the project (2026-12-25 01:31 to 01:45 UTC),
  against 2.7 ms measured on an idle core on 2026-12-24; so the machine's own speed varied,
  and the aim of 40 CPU-s a conversion is met by none of these figures (71.8 to 85.9). The
  iteration count, which does not depend on the machine, halved. Not yet tried: the DAC digits stored in the sequencer instead
  of the switch drivers (about 15 % fewer devices), KLU on this circuit.
- **Switch-driver bridges closed a set's loop before phase B.** Read in a dc_codes run at
  tt (commit 61c129e's circuit): set B's bottom plates left OUT (B_BSO) 1.63 ns after the
  CLK edge that ends 6A, and B_CONN, then B_DZ, closed at 2.22 and 2.51 ns, 4 ns before
  PH_B. Cause: the bridge term (hold AND amp) of A_CONN, B_CONN and LZ, meant for the gap
  after amplify, is also true in the gap before phase B, because the hold control is
  registered at the end of the phase A before amplify; the sampling and DAC switches were
  then 0.6 to 0.9 ns apart (the d_cosim delay) against the plan's 4 ns. Fix: the bridge is
  (hold AND amp AND CK), CK the buffered CLK from clkgen (high over the B-to-A gap only);
  the idle keeps its bridge. Codes and cost unchanged (dc_codes tt). Open: the MDAC gain
  bench drives its switches from its own copy of the driver logic, which does not have the
  CK term yet.
- **dc_edges: transitions 63/64 and 447/448 shifted by a third of an LSB at ff_hot.** In
  dc_edges (signoff sim, commit 6a00a12's circuit, 2026-12-25) the shifts read from the
  residues at ff_hot were +0.327 LSB (63/64), -0.326 (447/448), -0.106 (319/320) and 0.000
  (255/256), so the inputs a quarter LSB inside 64 and 447 came out one code off
  (max_err_lsb 1); at tt +0.163 and -0.161, at ss_cold +0.157 and -0.157 (max_err_lsb 0).
  Cause: a gain error of the whole converter, the shift growing with the distance from
  mid-scale (192 LSB here): 0.084 % at tt, 0.082 % at ss_cold, 0.170 % at ff_hot. The part
  that follows the MDAC's own gain error (mdac_gain 0.0087 / 0.0119 / 0.0554 % in the CI run of 3995e79, the OTA's
  gain lowest at ff_hot) fits about twice it, as the first cycles' weights carry the error
  of every cycle after them. The rest, about 0.07 % at every corner, is not traced; the
  reference currents (30.3 and -30.1 uA at tt in the power bench) through the bench's 10 ohm
  reference sources drop 0.6 mV of the 0.6 V reference, 0.1 %, the same size, but no run
  with other source resistances was made. No row is at stake: the specification's rows take
  the ten code centres (half an LSB either side), and 0.17 % is 0.45 LSB at full scale.
  Fix: none; the OTA's gain at ff_hot is the lever if a row ever needs it.
- **Clock non-overlap 3.26 ns at ff_hot** (PH_B fall to PH_Ae rise; PH_A fall to PH_Be
  alike), under the plan's 4 ns; 4.34 ns at tt (dc_edges, first cycles, ff_hot). Cause: the
  non-overlap RC (rppd 75u, 200 fF) was sized for about 6 ns at tt. Fix: rppd 110u: 4.40
  and 4.42 ns at ff_hot (first two cycles; tt and ss_cold not read).

- **CI ran the benches one at a time.** A CI run started from a shell with
  OMP_NUM_THREADS=1 (2026-12-25) had run dc_codes at tt and ss_cold one after the other and
  nothing else after 17 minutes. Cause: the Makefile took signoff's job count from `nproc`,
  which follows OMP_NUM_THREADS. Fix: the count from `nproc` with OMP_NUM_THREADS and
  OMP_THREAD_LIMIT removed from its environment (the cores the process may use); the CI run
  of b798c06 from the same shell took 21.9 min.

## OTA

- MOS pseudo-resistors from the outputs to the CMFB sense node (its DC path for the
  operating point) lost to the CMFB gate leakage at ss_cold; 1 MOhm rppd resistors are
  used, at about 0.3 dB of gain.

- **OTA gain short hot on the bias block's current (design review R13, R15).** With the
  bias block instead of an ideal 10 uA, ota_gain read 77.5 dB at ff_hot and 66.1 dB over
  +-0.32 V a side at ff, 85 C, 1.08 V (71.6 dB at ss, 85 C, 1.08 V), budget 80 dB. Cause
  (operating point of every device): the stage-1 PMOS loads (M3 with cascode M4) have only
  the driver M5's Vsg as headroom (0.37 V hot), whatever the supply, and both sat at their
  saturation edge (M4 in triode at ff_hot); at +0.32 V a side M5 kept 0.147 V against a
  Vdsat of 0.169 V. Fix: loads and cascodes widened into weak inversion, the cascode bias
  re-split, the sink at L = 6 um, M5 120u/0.5u, and VCMO 0.55 V (cmref 7:5) so that driver
  and sink share the output headroom at 1.08 V: 80.47 dB at ff, 85 C, 1.08 V, 83.66 dB at
  ff_hot, 86.9 dB at tt and ss_cold (doc/crossings.md). At VCMO 0.6 V the same sizes read
  about 77.8 dB hot and low.
- **Output common mode 11.8 mV above VCMO at ss, 85 C, 1.08 V** (loop, every state but the
  idle; the loop bench refuses an operating point more than 10 mV off). Cause: the CMFB's
  systematic error hot. Fix: MDL/MDL2 38u to 37u, which centres the spread over states and
  corners (0.545 to 0.557 V).

## Bias

- A constant-gm bias whose starter reacts to the supply edge passes a settling-time test
  while it never starts on a slow ramp: its final currents are leakage and settled on
  themselves. The start-up bench prints settle_us only when every final current lies in
  its stated window (bias_final_ok), and the planted fault that ties the starter's drain
  to ground (tests/faults/bias_no_startup.patch) fails it at tt.

## Switch drivers

- **Set B's crossed sampling shorted the OTA's outputs.** In the one-conversion run at tt
  (input at code 3) the output collapsed from -0.584 V to -0.011 V differential, common
  mode 1.16 V, in cycle 2A, and the code came out 95. Cause: B_BFO (Cf_B's bottom plate to
  its own side of OUT) was the OR of B_CONN, B_BSO and B_BSX, so in the crossed sampling
  Cf_B's bottom plate reached OUTP through B_BFO and OUTN through B_BSX. Fix: B_BFO is
  B_CONN or B_BSO only.
- **The kit's dlhq latches stalled Newton's iteration** ('timestep too small', cause
  unrecorded) in the converter transient, during the supply ramp or at clock edges; with
  the four digit latches removed the same run passed, with any other block removed it did
  not. Fix: NAND gated latches (four nand2 a digit) of the kit's cells.

## MDAC benches (mdac_gain, loop)

The gain bench found the short of set B's crossed sampling (above) on its own: 0.011 V
held where 0.584 V was left, gain error 97 % at tt, before it was fixed.

### Gain bench: DAC gates opened before the in-loop switch
- What failed: the first cut's residues carried an error of about -2.8 mV times the digit
  of the amplification before (every cycle that samples OUT); set A's later cycles fitted
  a gain of 1.9896 at tt.
- Cause: the bench drove the DAC gates from the phase logic through their own inverters,
  in parallel with CONN. At the end of a hold the DAC switch (a single device) opened
  before CONN and its charge reached the summing nodes, which kept about 6 mV differential
  into the next amplification.
- Fix: the bench makes the DAC, Cs-to-VCM and Cf-to-OUT gates from the driven CONN rails
  with the kit cells the switch driver uses (and2, nor2, a22oi), so they open after CONN
  as in the converter. The error went below 0.2 mV.

### Gain bench: transient stopped at ss_cold (timestep too small)
- What failed: the transient stopped at 4.29 us, then at 3.09 us, always a few ns before a
  control changed.
- Cause: the sequencer's controls are B-sources that step with time; the step fell between
  time points, with no breakpoint, and some of them (the reset controls, the digit
  levels) drove kit-cell inputs directly.
- Fix: the controls change at the corners of the PH_A source (where the sequencer, clocked
  by PH_A, changes them), and every level that steps reaches a cell input through 1 kOhm.

### Gain and loop benches: slow operating point
- What failed: the operating point took about 8000 iterations (9 s) at tt, gmin and
  source stepping both failed and ngspice fell back to a transient operating point; at
  ss_cold every one of the loop bench's 80 operating points needed gmin stepping.
- Cause: the OTA in unity gain (the idle) or in feedback from no starting guess; typical
  guesses are too far at ss_cold.
- Fix: .nodeset on the OTA's nodes, those on the PMOS side relative to VDD; 26 iterations
  at tt, no stepping at any corner.

### Gain fit: the straight transfers' spread check failed a test
- **The known-answer test with set B's hold slope at 0.9985 printed no gain.** The gain fit
  requires each fit's ideal outputs to spread over more than 0.2 V rms; the straight
  transfers' outputs, most of them digit-0 samples near zero, spread over about 0.23 V rms
  in the ideal chain, and a 0.15 % slope, doubled each cycle, moved enough late samples to
  take set B's straight fit under 0.2 V (tests/gain_fit.test, 2026-12-25). Cause: a spread
  sized for the cycle-1 and cycle-2 fits, whose inputs span the full range. Fix: the
  straight fits need 0.1 V rms (and at least 3 points); the cycle-1 and cycle-2 fits keep
  0.2 V. At 0.1 V rms a 0.1 mV reading error moves a nine-point fit's gain by about 0.03 %.

### Gain bench: controls off at the operating point
- What failed: at the operating point every control of cycle 9B read 0.
- Cause: the controls compared node values with ==; a node value is solved to a tolerance.
- Fix: every comparison of a node value has a 0.5 margin.

### Gain bench: run time
- What failed: eight conversions of ten cycles took about 200 s at one corner.
- Cause: the clock edges set the time step: about 90 % of the time points lie in the 10 ns
  after each edge, some 450 points a cycle.
- Fix: three short conversions (cycles 9B to 3A: the gain points) and one full one (to
  8A: the cycles the cycle-1 offset is judged against), 21 cycles in all; the early
  phases rise with the main ones (they lead only where a phase ends); 20 ns maximum step
  (results within 0.002 % of a 5 ns run). About 1 minute at one corner.

### Loop bench: common-mode margin not found
- What failed: the CMFB loop, broken at CMS/CMC, read 180 degrees at 1 Hz in every state,
  and the first cut of the measurement, which required about 0 degrees there, gave no
  margin.
- Cause: with the CMFB broken, the common-mode path through the summing nodes (Cf, the
  OTA's input pair, its tail, stage 1) is regenerative on its own at low frequency, so the
  return ratio at CMS/CMC is negative there; at the crossover (7 MHz) that path has rolled
  off and the CMFB loop's margin is read as usual.
- Fix: the margin is 180 degrees plus the phase at the crossover taken in (-360, 0]; the
  phase at the first frequency is printed beside it. An inverted loop so reads a negative
  margin (tested).

### Loop measurement: a preset printed as a figure
- What failed: with no state judged, dm_pm_deg printed its preset, 1e9.
- Cause: the worst figures were gated on missing measures only.
- Fix: at least one judged state must have given its margins (tested); the judged flags are
  a list variable (ngspice's compose of one value gives a vector that cannot be indexed).

### Loop bench: no figure at ff, 85 C, 1.08 V

The held +-0.6 V residues read 0.5825 V, beyond the bench's 10 mV operating-point check. A
run with 100 MOhm DC paths in place of 1 GOhm left 2.2 mV, an eighth: the off switches leak
(about 30 GOhm) against the bench's paths, not the OTA. Fix (bench): a DC servo on the
held-residue sources (an integrator on 1e9 F, still at every ac frequency, limited to about
0.1 V); the 1 GOhm paths and the 10 mV check stay (design review R8).

### Loop bench: held residues wrong at ff_hot after the idle switches' off twins
- What failed: in the CI run of c67ab6b the loop bench at ff_hot printed no worst margin:
  the held residues' operating points came out up to 1.1 V from 0.6 V (amp_a_pos_vod
  -0.547 V, hold_a_x_pos_vod -1.138 V), with singular-matrix warnings at the Miller nodes.
- Cause: the off twins of the idle switches (from OUT to the other side's summing node)
  leak at ff, 85 C against the bench's 1 GOhm DC paths; with the four twins removed from the
  same run's netlist the bench gave 82.92 / 71.29 deg as before.
- Fix: the DC paths 100 MOhm (corner 6.4 kHz, far below the crossovers): 87.30 / 65.66 /
  82.60 deg and 73.58 / 68.67 / 71.22 deg at tt / ss_cold / ff_hot on the schematic
  (signoff sim, 2026-12-25). 10 MOhm made more operating points fall back to transient ones
  (the held residue 0.567 V at ss_cold).

## Gate-level sequencer and power bench

### Synthesis: every output "used but has no driver"
- What failed: `check -assert` after mapping stopped on 30 problems, one for each output of
  the sequencer.
- Cause: the mapped cells were unknown modules to Yosys, without pin directions, so no
  cell output counted as a driver.
- Fix: the script reads the kit's Liberty as black boxes (`read_liberty -lib`) before the
  RTL; the check then passes.

### Synthesis: the same GL module name as the RTL
- What failed: the equivalence check could not load the gate-level netlist beside the RTL:
  both were module tolvern_seq.
- Cause: Yosys keeps the top module's name.
- Fix: the script renames the mapped module tolvern_seq_gl; the SPICE view is subcircuit
  tolvern_seq again, with the d_cosim view's ports.

### Equivalence check: Icarus writes no image from the kit's cell models
- What failed: iverilog printed "sorry: ifnone with an edge-sensitive path is not
  supported" for every flip-flop model and wrote no image.
- Cause: the models' specify blocks carry edge-sensitive ifnone paths, which Icarus does
  not take.
- Fix: `-gno-specify`: the cells run with zero delay, and the $setuphold delayed nets of
  the flip-flop models still follow their inputs (the check passes, and fails at once when
  one NAND of the netlist is made a NOR or one OAI an AOI).

### Power bench: timestep too small in the supply ramp
- What failed: the first run of the power deck (the dc_codes stimulus, tran to 13.85 us)
  stopped at 122 ns, 'timestep too small', trouble with node vdd, with the supply at 0.73 V.
- Cause: not found. The same netlist with a 0.6 us stop time passed the ramp, so the
  start-up is near the edge of convergence while the kit flip-flops of the sequencer
  resolve from 0 V; the run with the d_cosim sequencer passes it.
- Fix: none needed so far: the deck with its 6.15 us stop time passes the ramp. Since
  2026-12-25 the deck starts from the operating point with no ramp (Power bench at reltol
  1e-3, above).

### Power bench: the run time is over budget
- What failed: the whole converter with its gate-level sequencer runs at about 250 s of
  CPU a simulated us at tt (265 s over 2.0 to 2.5 us), against 10 to 25 s with the d_cosim
  view; the first deck, two conversions after the dc_codes start-up (13.85 us), would take
  about an hour, beyond the bench's budget of 10 minutes and the sign-off's 30.
- Cause: the sequencer is 49 kit flip-flops (32 MOS each) and 274 gates, 2994 of the
  macro's 3668 transistors, at about 7 us a PSP evaluation; and its gates' edges add time
  steps: alone, with ideal inputs, the sequencer takes about 3400 Newton iterations a us.
- Fix (part): one conversion averaged, right after the start-up (tran 6.15 us); KLU; the
  mapping for transistors (inverting gates only: 2994 against 3222). The bench takes 23
  minutes at tt: over budget. Then (2026-12-25) the start from the operating point and
  reltol 1e-3 (Power bench at reltol 1e-3, above): 467 CPU-s alone on the machine.
  Not done: a smaller sequencer RTL, with the digits in two shift registers and the code from
  one 9-bit subtraction (a prototype maps to 2098 transistors, passes the equivalence
  check against this RTL, and simulates alone in 85 s against 138 s over 1.5 us).

### Power measurement: ngspice clips a window outside the transient
- What failed: with the transient stopped early, `meas tran ... avg ... from= to=` still
  gave values (0, or the average of the part that existed), with no error.
- Cause: ngspice clips the window to the transient.
- Fix: benches/power_meas.ctl compares the window and its last reading with the
  transient's last time point, measures nothing when they are outside it, and prints no
  power_mw; tests/power_meas.test holds a transient that ends inside the window.

### Tests: the project root gone in the second test file
- What failed: tests/power_meas.test stopped on `can't read "::env(TOLVERN_ROOT)"`, and
  tests/all.tcl still exited 0 ("Test files exiting with errors" listed it).
- Cause: tcltest's cleanupTests restores the environment after each file, which removes
  the variable that tests/all.tcl set before the first.
- Fix: the power and netlist tests take the root from their own file's place. tests/all.tcl
  still counts neither a lost variable nor a file that fails to load: open.

## Offset bench

- **Steps of the offset search stopped with 'timestep too small'** under the configuration
  of the time (start-up line `set xtrtol=7`, no cshunt). At tt, schematic, one conversion a
  run: without mismatch the step at +1 LSB stopped at 4.80 us (cycle 8, about 4 ns after its
  phase-B edge), twice (by hand and under signoff); 0 LSB stopped at 2.00 us with reset at
  1.7 us and at 2.61 us with reset at 0.9 us; sample 1 stopped in its sixth step
  (-0.125 LSB) at 0.21 us, 9 ns after the first clock edge; sample 3 in its second (+1 LSB)
  at 2.21 us, 10 ns into cycle 2; sample 4 in its fifth (+0.25 LSB) at 4.80 us, the same
  cycle-8 phase-B edge as the step without mismatch. Each stop lay 4 to 10 ns after a phase
  edge; about one run in seven stopped. The order of the cells in the netlist did not move
  the stops. Cause: the converter's transient convergence, which the ten-input deck met too;
  not the bench. The bench fails such a sample and names the step, its input and its log; it
  neither retries nor changes options. With the configuration's 0.1 fF cshunt and trtol
  back at 1, the 36 runs of samples 1 to 4 all passed, among them the steps of samples 1 and
  4 that had stopped; the step without mismatch at +1 LSB was not rerun.
- **One sample's steps ran under two configurations.** The bench read the configuration's
  start-up lines at every step; the configuration changed during a sample by hand (seed 5),
  so steps 1 to 6 ran with trtol 7 and steps 7 to 9 with trtol 1 (91 to 110 s against 176 to
  215 s a run). The first point still repeated (code 255), so nothing caught it. Fix: the
  template, the start-up lines and the sequencer's view are read once, before the first run
  of a sample.
- **VALID's edges counted but never timed.** The deck counts VALID's rising and falling
  edges as mean(edge) times the number of points; the count printed as 1 but was not exactly
  1, so `if nrise = 1` was false, the edge times were not measured and kept their preset -1
  (a run at -1 LSB, tt). The search refuses a preset, so the step failed rather than passed.
  Fix: the counts are rounded (floor of count + 0.5).
- **An ngspice error line passed the log check.** The check used `\b` for a word boundary,
  which in a Tcl regular expression is a backspace; a log with "Error: measure ... out of
  interval" gave a code. Caught by the test with a planted error line. Fix: `\y`.
- **'nan' passed as a number.** Tcl's `string is double` takes nan and inf, so a log value
  of nan would have reached the checks. Fix: each value must be a finite decimal number
  (test with a planted nan).
- **The offset deck read conversion 1's code 2 LSB low** (on a stand-in converter of fixed
  levels, before any transistor run). Cause: the control block summed the code into a vector
  named `code1`, which shadows the node code1, so `v(code1)` failed and kept its preset.
  Fix: the sum is `cd1`; the bench reads the pins itself and must agree with the deck's
  estimate to 1e-6 LSB.
- **Values lost digits on the way out and in.** `echo $&x` prints 6 decimals whatever numdgt
  says, so the altered input levels and the printed residues were rounded to 1 uV
  (0.0004 LSB); `meas` results carry 7 significant digits. Fix: values go out by `print`
  (10 digits), and the altered input goes in on a node in LSB (vid, 1 V = 1 LSB), split
  about 0.6 V by behavioural sources behind the 100 ohm, as in the ten-input deck.
- **Six samples of a batch failed on a netlist changed under them** ("Too many parameters
  for subcircuit type clkgen"): the bench reads spice/tolvern_adc.spice at each sample's
  start, while signoff copies the leaf cells once at the batch's start, and the top level
  changed (clkgen and swdrv got a port) during the batch. The bench failed those samples
  with no figure, as it must; no one edits spice/ while a batch runs.

## Real-number model and its bench (model/)

- **The gain deck's own fit has a DAC step of g/2, the model's first equation g - 1.**
  mdac_gain's fit (benches/gain_fit.ctl) reads OUT = g vin - (g/2) d Vref + o; fitted again
  in the form g vin - (g - 1) d Vref + off, set A's gain at tt read 1.99972 against the
  deck's 2.00017, and neither form can tell which is right. Cause: the OTA's finite gain
  scales the input and DAC terms alike (k = g/2), a capacitor ratio error moves them
  together (k = g - 1), and the readings hold both. Fix: the DAC step of each set (dac_a,
  dac_b) is a parameter of the model, fitted with the gain and the offset (three unknowns,
  model/blocks.tcl; its test plants a DAC step of g/2 and reads it back): at tt on the
  extraction gain_a 1.99988 with dac_a 0.99978, gain_b 2.00003 with dac_b 1.00001 (model
  bench, signoff sim, 2026-12-25).
- **A threshold capacitor of 2 um x 3 um gave a level outside the comparator bench's
  search window.** The window was 86 to 214 mV; the planted fault's level is 222.75 mV, so
  the bench would have failed instead of measuring it. Fix: the window of the upper and
  lower levels is 22 to 278 mV (9 halvings, still 0.5 mV), which holds any level inside the
  redundancy's 0 to 300 mV beyond the row's 100 mV moves.
- **The planted fault's ten-point converter run stopped** (threshold capacitors 2 um x 3 um,
  model bench at tt, 2026-12-25): 'timestep too small' at 12.2064 us, 6.4 ns after a rising
  CLK edge. The model part had read 29 missing codes with the upper level moved 100 mV up,
  but a bench whose simulation stops gives no figure, so the fault was not caught. The same
  slip in other sizes stopped the ten-input run as well: 2 um x 2.9 um at tt (12.2 us),
  2 um x 3.2 um at ss_cold (39.2 us), each running at the two other corners. A clock
  generator with twelve kit delay cells (dlygate4sd3_1) in place of each non-overlap RC,
  tried on a copy, stopped the product's ten-input run at ss_cold at 9.4 us, at a rising
  CLK edge itself: the RC is not the only trigger of these stops, and the delay cells were
  not kept. Fix of the fault (not of the stops): the slip the other way, threshold
  capacitors of 2 um x 1 um (levels +-77 mV, below the redundancy's 0 once moved 100 mV
  down; 33 missing codes in the model), whose ten-input runs went through at all three
  corners (signoff sim on a patched copy, 2026-12-25).

- **A schematic fault with the core drawn: no catch, an error.** In the CI run of 9a755fc
  the fault crossed_sampling_straight (set B's crossed sampling switches typed out straight
  in the schematic) gave no figure: with the converter's rows on the core's extraction,
  signoff found the extraction no longer an extraction of the patched schematic and ran no
  mdac_gain, so nothing went from pass to fail. The same slip patched into the layout
  script as well (the switch table of layout/mdac_sw.tcl) left the four switches' outputs
  open, since OUTP's bus segment does not reach those columns (LVS failed). Fix: the fault
  moves to the drawn core's configuration (signoff/mdac_core.toml) as the schematic slip it
  is, caught by LVS; the two circuit faults of the converter are bias_no_startup and
  threshold_cap_short.

## Drawn MDAC core (layout/)

Runs of 2026-12-25 (`signoff run --only drc,lvs`, `signoff extract`, `signoff sim` on the
extraction, one bench at one corner unless stated).

### OTA
- **rhigh snake broken at its ends.** The kit's Magic generator left a 0.13 um gap between
  the body and each end contact: the device extracted with both ends on one net and
  l = 0.67 mm. Fix: poly fill in the resistor's own cell, flattened before the GDS (the
  salicide block otherwise touched the top contact, Rhi.d/Sal.e).
- **Resistors not recognised by LVS.** Magic writes rhigh and rppd without EXTBlock (111/0)
  and rhigh without nSD (7/0). Fix: each resistor is a generated cell of its own, KLayout
  copies its pSD shape to those layers, and the cell is read back read-only (ota_rcm,
  ota_rz).
- **A second generated cell of the same parameters drawn displaced**, and **paint in the
  wrong cell** (`cellname list self` returns the last generated cell in batch). Fix: a tag
  parameter per resistor and capacitor, and explicit cell names.
- **First DRC**: V1.c (Metal1 straps 0.2 um tall; now 0.21 um), V1.b (diode vias beside the
  generator's vias; now Metal1 bridges), M1.d (gate pads of the short devices; Metal1
  added), M2.b at the INN via (moved), M3.d (OUT buses short of the column vias; extended).
  **First LVS**: MB's source had no via to TAIL; added.

### Capacitor array and switches
- **nBuLay errors (NBL.e, 38) in mdac_sw.** Magic's `ntap` type turns an N-well holding it
  into nBuLay, and `ptap` is an isolated-substrate tie. Fix: nsd/nsc and psd/psc ties, as the
  kit's guard rings have them.
- **LVS short B_DP to B_DN_N**: two controls' pin risers shared one x; now a column each.
- **DRC in mdac_sw** (M2.d x76, Metal4/5 end caps, M4.b): gate pads too small and bus vias
  beyond the track ends. Fix: larger pads, tracks to the edge. **TV1.d x20 in cap_array**:
  TopMetal1 around the dummies' TopVia1 0.40 um; the via moved inward.
- **Cs/Cf skew of 0.07 fF (0.028 %)**: summing lines crossed some units fully and others
  halfway, and bottom-plate Metal4 ran under summing lines. Fix: lines cross every unit
  fully, Metal4 at the column centre; 0.006 fF or less. **Coupling to the other set's bottom
  plates** (0.06 to 0.40 fF in trial placements): set A and set B in separate columns, the
  channels between them widened to 3.4 um with TopMetal1 VSS lines, a VSS strip and a wider
  Metal5 shield under the foot. **TBN to BSAP 0.21 fF in mdac_sw**: a VSS Metal3 line
  between the summing and OUT sides; 0.046 fF.
- **The drawn core missed its gain row: 0.470 % at tt** (gain_a 1.9954, gain_b 1.9906, row
  mdac_gain_drawn at most 0.1 %). Cause: the wiring capacitance across the unity-gain idle
  switches, SUMP-OUTP 0.606 fF and SUMN-OUTN 0.627 fF, extra feedback capacitance that the
  schematic's transistors do not have; with those caps (and four of 0.05 fF in all) taken
  out of the extracted netlist by hand the same bench gave 0.028 %. Fix: two transmission
  gates held off, the idle switch's size, from OUTN to SUMP and from OUTP to SUMN, drawn as
  the idle switches (mirrored beside them, the same contact coverage and OUT line length):
  SUMP-OUTP 0.6294 against SUMP-OUTN 0.6316 fF, SUMN-OUTN 0.6292 against SUMN-OUTP 0.6104 fF;
  0.0176 / 0.0090 / 0.0383 % at tt / ss_cold / ff_hot on Magic's extraction. A first cut of
  the copies differed by 0.026 and 0.043 fF (each joined a different OUT bus slot); all four
  OUT lines now reach the top slot.

### Core and extraction
- **Paint of the top cell went into mdac_sw.** Reading a cell's pins with `load` makes that
  cell the one painted; the VDD pin was read after placement. Fix: every pin is read before
  placement, and the script says so. A path given to `save` became the cell's name; the cell
  is saved from its folder, the GDS written from the project's root.
- **Magic's extraction splits every finger into a device** (459 MOS against the schematic's
  133, with the four off switches 137): about 40 % more PSP devices in a converter run than
  the schematic, against the budget of 20 % more time. Fix: layout/merge_fingers.tcl merges
  fingers of one model, gate, bulk and length between the same two nets (w, ng, areas and
  perimeters added) into 134 devices; every extracted capacitor stays. The configurations
  simulate that netlist (`extracted`).
- **The drawn core's gain row judged "met on the schematic".** With the bias block and cmref
  listed as cells without layout in signoff/mdac_core.toml, `signoff run` failed the row
  mdac_gain_drawn although the core was extracted ("cmref, bias has no layout yet"). Cause:
  a row counts as drawn only when every listed cell in its bench is laid out. Fix: the
  configuration lists the core alone, and its deck (benches/mdac_gain_drawn.sp) includes the
  bias block's and cmref's schematics itself, as the bench's fixture; the row then passed
  at three corners.
- **The converter on the extraction stopped at ss_cold.** dc_codes on the merged
  extraction (signoff sim, 2026-12-25) gave 0 LSB at tt and 1 LSB at ff_hot (code 508's
  centre read 509) and stopped at ss_cold on 'timestep too small' at 28.8107 us, 10.7 ns
  after a falling CLK edge. Read node by node (every node saved from 28.6 us, the same stop):
  in the last three steps (0.4 to 0.6 ns each) the clock generator's B-side edge was
  squared mid-swing: the NOR output BER from 0.38 to 0.68 V, its RC node BERC from 0.22 to
  0.55 V, the buf_4 of PH_Be with its inner node from 1.08 to 0.54 V and the buf_1 after
  BERC beginning to switch. This is the mechanism of the comparators' delay chain (above):
  a slow edge squared by a high-gain stage inside one long step. The NOR2_1 drove the
  5 kOhm / 200 fF RC, the buf_4 and the inv_2 itself, so its own edge was slow. Fix: a
  buf_2 after each NOR, which alone drives those three; the NOR sees one gate. With it the
  ten inputs ran at all three corners on the extraction (signoff sim, 2026-12-25): 0 LSB at
  ss_cold and tt, 1 LSB at ff_hot (code 508's centre read 509, the whole-converter gain
  error of dc_edges above, 0.45 LSB at full scale on the schematic), 469 / 502 / 516 s of
  ngspice time with three runs side by side (147,007 / 156,860 / 159,876 Newton iterations).
- **Clock non-overlap under the plan's 4 ns at ff_hot on the extraction** (open). With the
  extracted core's heavier phase loads and the buffered NORs the gaps read 3.86 ns (PH_B
  fall to PH_Ae rise) and 3.84 ns (PH_A fall to PH_Be rise) at ff_hot, 4.82 / 4.78 ns at
  tt, 6.66 / 6.69 ns at ss_cold (fourth cycle of a converter run, the rppd 110u RC). A
  longer RC gave 4.27 ns (125u) and 4.86 ns (140u), but with 140u the ten-input run stopped
  on 'timestep too small' at all three corners (2.208 us at ss_cold, 3.406 us at tt,
  4.005 us at ff_hot), each a fraction of a nanosecond before the phase edge that this RC
  times, while its buf_1 squared the ramp. The RC stays at 110u; the converter's codes are
  right with it at every corner. A clock generator without slow RC edges (a chain of fast
  stages) is the mend not yet made; the 125u point was not run through the converter.
- **The MDAC gain missed 0.1 % at ss_cold in the transfers that sample OUT straight.** A
  whole-converter run at ss_cold on the extraction (ten code centres, two conversions each;
  made outside this project's records and not repeated here) fitted set A in cycles 3, 5, 7 at 0.130 % (gain 1.99740) and set B in 4, 6, 8 at 0.053 %,
  while the gain bench, which fitted only cycle 1 (from VIN) and the crossed cycle 2, read
  0.0067 %. The gain bench now fits both sets' straight transfers too (benches/gain_fit.ctl,
  three full conversions to cycle 8) and read 0.11545 % at ss_cold on this circuit (set A
  straight, end reading, gain 1.9977; mdac_gain_drawn 0.11515 %; signoff sim, commit 0efc597's
  bench). An input set whose straight samples spread evenly over the range read 0.064 %:
  the error is a step at zero residue, so the fit shows it as much as the samples crowd about
  zero, as the converter's code-centre residues do.
  Cause, read node by node in the gain bench at ss_cold (each bottom plate, OUT, CMS, the
  switched-capacitor CMFB's plates and the phases saved): at the end of phase A the sampling
  set's bottom plates sat 0.2 to 0.6 mV above OUT, the lag of an RC behind a moving node:
  OUT's common mode fell at about 0.14 mV/ns (0.592 V at 80 ns to 0.575 V at 200 ns into the
  phase), and the plate on the side nearer 0.54 V, where the sampling TG's on-resistance
  peaks (16.2 kOhm for the 4u/8u TG at ss_cold, 0.7 kOhm at 0.3 V; DC sweep of the TG), lagged most, so the
  common-mode slew became a differential error of the residue's sign. The common mode moved
  because of a kick the SC-CMFB took in every phase A: in the drawn OTA the CMS-side plate of
  the switched set SA (xota_sa2) ran beside the PH_B track over 108 um (10.4 fF); each PH_B fall,
  after SA's reset switches opened and before SA joined CMS, pulled that plate from 0.55 V to
  0.37 V (about 11 fC), which SA then put on CMS; the CM loop answered by moving OUT's common
  mode by some 30 mV, which relaxed only through the 1 MOhm sense resistors and the next
  switched-capacitor refresh: OUT's common mode less CMS was 32 mV at 80 ns and still 16 mV
  at the sampling edge. On
  the schematic the plate moved +72 mV and OUT's common mode stayed within 0.4 mV over the
  last 120 ns of phase A, with no plate lag (straight transfers 0.036 %). Tried in the bench copy: the coupling moved to VSS in the extracted
  netlist (straight transfers 0.022 %); sense resistors of 250 kOhm (0.031 %; by estimate, not run,
  about 0.8 dB of OTA gain at the fast, hot, low-supply crossing, where ota_gain keeps
  0.47 dB over its 80 dB budget), and of 4 and 10 MOhm (0.061 and 0.040 %, with OUT's common mode 50 to 60 mV
  above VCMO). Fix: in the OTA's channel a VSS track between the phase lines and the
  switched-capacitor nodes (12 tracks at a 0.72 um pitch in place of 11 at 0.8 um, the cell's
  size unchanged; layout/ota.tcl): SA2 to PH_B 0.165 fF; DRC and LVS of the core pass. On the
  re-extracted core (signoff sim, 2026-12-25) mdac_gain reads 0.0259 / 0.0644 / 0.0630 % at
  ss_cold / tt / ff_hot and 0.0259, 0.0447, 0.0257, 0.0591, 0.0700 % at the crossings
  slow_cold, fast_hot_low, slow_hot_low, tt_pass_wcs, tt_pass_bcs; loop_pm 83.46 / 60.84 /
  78.34 deg and cm_loop_pm 70.10 / 63.78 / 67.26 deg.
  Left: at tt and ff_hot set A's straight transfer reads gain 2.0012 to 2.0013 (0.064 %),
  with an error of the sample's sign of about 0.3 mV at the output that is not a settling
  error (extraction: the plates within 4 uV of OUT at the sampling edge; schematic: OUT
  within 1 uV over the last 20 ns of amplify). On the
  schematic at tt the same transfer reads 2.00215 (0.108 %); with the top-plate switches
  ideal it reads 2.00113, with the OUT-side sampling switches ideal 2.00083, with ideal
  references or without the comparators' load unchanged (bench copies, 2026-12-25): the
  sampling switches take part (their charge injection or their signal-dependent resistance);
  not traced further and not mended. On the extraction it is about 0.6 of the schematic's.
- **The loop bench's operating point failed on the extraction at ss_cold** (amp_b_neg: gmin
  and source stepping failed, the transient operating point held 0.246 V for -0.6 V; CI-like
  run, 2026-12-25). Cause: the bench's DC servo of the held residue had a DC gain of 5e5
  (1e-6 A/V into 1 TOhm, through tanh(v/0.1) x 0.05 V), a comparator-like loop that
  Newton's homotopies could not pass. 1 TOhm from every node to ground (rshunt) mended
  ss_cold but broke ff_hot's amp_a_neg. Fix: the servo's resistor 100 MOhm (a DC gain of
  50, 0.04 mV left of the 2.2 mV it corrects): every state's operating point converged at
  tt, ss_cold and ff_hot, loop_pm 83.48 / 60.86 / 78.36 deg and cm 70.40 / 64.01 / 67.63
  deg on the extraction (signoff sim, 2026-12-25).
- **The loop bench's operating points failed at ss_cold on the split extraction** (dynamic
  and true gmin stepping and source stepping failed; the run passed its 3 minutes). With
  the extracted OTA alone in the schematic, source stepping still converged; with the
  fingers merged the bench ran through at ss_cold in 2.4 min (loop_pm 60.84 deg, cm 64.00
  deg). The bench's limit is now 6 minutes.
