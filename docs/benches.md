# Benches: figures and run times

Unless a line says otherwise, every figure here is from the CI run of 2026-12-27 on a clean clone
of commit e109437 (`.ci/run`, 03:12 UTC, exit 0 after 98.5 minutes; this machine: 8 cores,
ngspice 45, one thread a run, `signoff run` three jobs at a time): `signoff run
signoff/cdac.toml` (SIGNOFF PASS) and `signoff run signoff/elmtap.toml` (SIGNOFF PASS: every row
met, its three planted faults caught), tables in build/signoff/NAME/spec/. In the models
configuration the capacitor array is the extracted layout (Magic, capacitance only) and every
other block its schematic with the kit's cparasitic wire estimates: "extracted array" below. The
array's own configuration simulates the extracted array alone; figures from earlier runs name
their run.

## Figures

| bench | corner | figures | row |
|---|---|---|---|
| comparator | ss_cold | delay_ns 7.68 (CM 0.72 V, 0.5 LSB, both signs) | comparator_delay, at most 8 ns: met |
| comparator_cold | ss_cold | cold_delay_ns 7.23 (well bias from vdd, decision at 1 us) | cold_delay, at most 8 ns: met |
| comparator_offset | tt, 10 samples | offset_change_lsb 0.003 to 0.186 | offset_change, at most 0.2 LSB: met |
| convert | tt | three runs of two conversions, each from a cold start: fit_error_lsb 0.61, cm_swing_mv 207.4, cm_max_v 0.682, rail_excursion_mv 2.2 (top plates -0.002 to 0.910 V, LSB nodes 0.065 to 0.937 V), endpoint gain 1.1063; codes 706, 8, 505, 1015, 933, 71 for +0.31, -0.80, -0.01, +0.80, +0.67, -0.70 V (as in one run of six from one cold start, CI run of bfa4f05); Vref 0.258 to 0.273 uA, Vref/2 -0.251 to -0.063 uA (each run's first period) | function_corners, cm_swing, cm_max (0.70 V), rail_excursion (50 mV): met |
| convert | ss_cold | fit_error_lsb 0.47, cm_swing_mv 208.5, cm_max_v 0.682, rail_excursion_mv 6.1, endpoint gain 1.0975; codes 705, 12, 505, 1011, 930, 74; Vref 0.268 to 0.284 uA, Vref/2 -0.260 to -0.063 uA | as at tt |
| convert | ff_hot | fit_error_lsb 0.33, cm_swing_mv 203.3, cm_max_v 0.682, rail_excursion_mv 2.6, endpoint gain 1.1129; codes 708, 5, 505, 1018, 936, 68; Vref 0.248 to 0.268 uA, Vref/2 -0.219 to -0.018 uA | as at tt |
| sine | tt, parts 1 / 2 | each part two runs of two samples, each from a cold start: fit_error_lsb 0.66 / 0.83 (0.28 / 0.84 with one run of four a part, CI run of bfa4f05) | function_typical, at most 2 LSB: met |
| carry | tt / ss_cold / ff_hot | carry_error_lsb 0.009 / 0.125 / 0.211 (closed loop, below); kick_lsb 0.0008 / 0.0009 / 0.0073; edge_bracket_lsb at most 0.037; at tt the trim procedure: code 8, code_change 0 | carry, at most 0.5 LSB: met; carry_kick (0.1), carry_resolution (0.05), trim_code_change (0): met; design target 0.2 LSB missed at ff_hot |
| thresholds | tt | widths of 255, 256, 767, 768: 1.061, 1.109, 1.063, 1.105 LSB; d8_width_error_lsb 0.109; kick_lsb 0.0005; edge_bracket_lsb 0.039 | d8_width (0.3), kick (0.1), thresholds_resolution (0.05): met |
| cdac_carry (array alone, signoff/cdac.toml) | tt / ss_cold / ff_hot | carry error at code 8 (P / N) -0.014 / -0.015, -0.128 / -0.129, +0.126 / +0.125 LSB | cdac_carry, at most 0.2 LSB: met |
| weights | tt, 10 samples | needed codes 7.29 to 10.09 over both sides; weights_drawn 0.089 LSB | trim_room_low (>= 2), trim_room_high (<= 13), weights_drawn (>= 0.01): met |
| sampler_stress | tt / ss_cold / ff_hot; ss_cold at 1.32 V | max_pair_v 1.350 / 1.360 / 1.390; 1.434 | sampler_stress, sampler_stress_ss_hv, at most 1.5 V: met |
| sampler_droop | tt / ss_cold / ff_hot | droop_lsb at most 0.083 (ff_hot, the shifted side at the low input); 0.0037 tt, 0.0032 ss_cold | sampler_droop, at most 0.25 LSB: met |
| agree | tt, parts 1..4 | each part two runs of two inputs, each from a cold start: code_diff_lsb 1 / 1 / 1 / 1 (transistor against model codes; docs/model.md); input 3 (-0.10 V), now a cold start, 449 against the model's 448 (448 in one run of four) | model_agreement, at most 1 LSB: met |
| model | tt / ss_cold / ff_hot, code 8 held | sndr_db 59.50 / 59.76 / 57.84; dnl_lsb 0.364 / 0.330 / 1.013; inl_lsb 0.329 / 0.344 / 0.661; largest threshold shift 0.009 LSB | sndr (56 dB): met; sndr_stretch (58 dB): missed at ff_hot |
| model | tt, 10 samples, each trimmed | sndr_db 58.54 to 59.92; dnl_lsb 0.119 to 0.316; inl_lsb 0.149 to 0.398; at vrefh -0.25 / +0.25 mV DNL at most 0.386 / 0.382, INL 0.398 / 0.398; trim codes 6 to 9 | dnl (0.8), inl (1.0), dnl_vrefh_lo/hi, inl_vrefh_lo/hi: met |
| logic | no corner | conversions 2069, failures 0, unknown_outputs 0 | logic_bench, logic_reset: met |
| flow | no corner (its own slow and fast) | route_violations 0; setup slack 2.86 ns slow / 4.04 fast; hold 0.37 / 0.09 ns (5 % derate) | flow_route, flow_setup, flow_hold: met |
| power | tt | power_uw 8.11: vdd core 3.041, vref 0.255, vrefh 0.110, the logic with its 29 output buffers 4.705 (58 %) | power (20 uW), power_stretch (10 uW): met |

Planted faults, every one caught in that run: tests/faults/comparator_tail.patch (comparator_delay),
tests/faults/logic_trim_late.patch (logic_bench), tests/faults/bridge_unit.patch (sndr at every
corner), and in the array's configuration tests/faults/cdac_shield.patch (cdac_carry).

The weights bench holds each LSB node at vref/2 by a transmission gate of the kit's devices until
4 ns (as the sampler does in tracking, and as cdac_carry does), feeds vdd through 50 Ohm and the
trim gates through 1 kOhm, reads each plate move 10 ns after its edge (moves at 10, 25, 40 and
55 ns: reads at 5, 10 and 25 ns after the edges agreed to 1e-4 LSB, tt, no mismatch) and sets
`.option itl1=500` (at code 0 the operating point needs 109 Newton iterations; with the default
100 it fell to a transient operating point of 90 s). It takes a side's needed code where the
carry error crosses zero on the line through the committed code and the code on the other side
(the bank's smallest shunt's step is 13 % short of a straight line through codes 0 and 15).
Without mismatch (`make trim-sweep`, 2026-12-25) it reads -0.826 / -0.827, +0.004 / +0.002 and
+0.660 / +0.659 LSB at codes 0, 8 and 15: cdac_carry's figures at tt to 1e-4. How its LSB nodes
once floated: docs/failures.md.

The sampling rows with samples = 10 run at the typical corner only (signoff draws mismatch there).
The comparator's offset change at the other corners was run while designing: `signoff sim
signoff/elmtap.toml comparator_offset --corner ss_cold` and `--corner ff_hot`, `--samples 10 -j 2`,
2026-12-25: 0.008 to 0.206 LSB at ss_cold and 0.029 to 0.206 LSB at ff_hot with the present
comparator (one sample of ten over 0.2 at each; signoff/pending: budget_offset_change), 0.015 to
0.178 and 0.012 to 0.109 LSB with the one before its delayed reset and kick-cancelling capacitors.

The endpoint gain is above 1 because the array's top-plate parasitic scales every DAC step by
alpha and not the sampled input: a code step is alpha*LSB of input, and the converter's own full
scale is +-alpha*Vref (R2): alpha = 1/1.104 = 0.906 at tt on the extracted array (0.918 before
the comparator's kick-cancelling capacitors).

Crossings: docs/crossings.md. Block figures from the runs made while designing are in each
block's note (docs/sampler.md, docs/comparator.md, docs/driver.md, docs/cdac.md, docs/layout.md).

## Power

power_uw 8.11 at tt, one whole conversion at +0.30 V: vdd core 3.041, vref 0.255, vrefh 0.110,
the logic with its 29 output buffers 4.705 uW (58 %; 9.22 uW before the logic's clocking was
reworked, docs/logic.md). The core drew 2.226 uW before the comparator's delayed start of stage 1
(CI run of adcb467); the comparator is the one block changed since (7a048ac), and where in it the
0.8 uW goes was not measured. Rows power (at most 20 uW) and power_stretch (10 uW): met. The deck puts
1 fF from every node to ground (cshunt): without it an earlier run stopped with 'timestep too
small' at node vref; the 1 fF adds to the logic's switching power, whose netlist has no wire loads
of its own, so the figure errs high (docs/failures.md). The power by supply is plotted in
docs/plots/power.png (benches/datasheet_plots.py, from this run).

## Run times (R11)

From the same CI run: each run folder's first file to its last write, in minutes; a bench that
runs several ngspice runs at once (one thread each) counts that many cores while they run.

| bench | runs (corners x parts or samples) | ngspice runs at once | wall minutes a run |
|---|---|---|---|
| model | 3 corners + 10 samples (tt) | 3 (two threshold sessions beside the offsets run) | 2.5 to 3.3 |
| carry (at tt the weights session beside its parts) | 3 | 3 | 21.0 to 22.4 |
| convert | 3 | 3 (runs of two conversions) | 9.1 to 9.2 |
| comparator, comparator_cold | 1 + 1 (ss_cold) | 1 | 0.1, 0.5 |
| power | 1 | 1 | 18.3 |
| agree | 1 x 4 | 2, then the model's 3 | 11.0 to 11.7 |
| sine | 1 x 2 | 2 | 9.8 to 10.0 |
| logic, flow | 1 + 1 | 1 (the flow two threads) | 0.03, 1.6 |
| thresholds | 1 (tt) | 3 | 22.2 |
| sampler_stress, sampler_droop | 4 + 3 | 1 | 1.3 to 1.5, 0.3 to 0.5 |
| weights | 10 samples (tt) | 1 | 0.3 |
| comparator_offset | 10 samples (tt) | 1 | 1.0 to 1.1 |

The rows ran from 03:12:43 to 04:43:08 (90.4 minutes), the planted faults for 7.7 more (the
bridge fault's model at its three corners one after another), the whole `.ci/run` 98.5 minutes
with 560 minutes of CPU time (`time`'s user figure). Limits and aims: no run over 25 minutes:
met (carry at tt 22.4, thresholds 22.2); 45 minutes and 300 core minutes for the whole CI: not met
(signoff/pending: ci_time). The run's order is signoff's, the rows' order: the model's 13 runs,
then the three carry benches (nine ngspice runs on the eight cores for 22 minutes), convert,
comparator, power, agree, sine, logic, flow, the thresholds bench, then the short benches beside
it. signoff counts a job as one core, so `signoff run` takes three jobs at a time (Makefile,
SIGNOFF_JOBS): a fourth job beside the carry benches would put ten or more runs on the cores,
where a conversion took 4 minutes of a core instead of 3 (CI run of 3b5dcce). The long runs that
were single (the model, convert, agree, sine) are split into runs side by side inside their
benches, so that the three jobs fill the cores; the CI run of bfa4f05, with them single, took
106 minutes for its rows and 18 more for its faults (docs/failures.md). Against that run, the
same machine ran a conversion about a fifth slower on this day (carry 21.0 to 22.4 minutes
against 17.5 to 18.3 with the same nine runs on the cores).

## Where a run's time goes, and the simulator's settings

A conversion of the whole converter is the unit of CI's time. The convert deck at tt cut to its
first two conversions (4.6 us; a copy of the CI run's deck of bfa4f05 with `rusage all`, this
machine, 2026-12-27, two runs on the cores): 398 s, 335 s of it evaluating the devices (1116 MOS
transistors: 756 in the 18 drivers, 256 in the logic's interface cells), 47819 Newton iterations
over 13395 time points; the comparator before its delayed start of stage 1 took 338 s and 42479
iterations on the same deck. Most time points lie within 10 ns of a clock edge: a largest step
of 5 ns in place of 1 took 382 s against 388 (a second run of the same deck).

- `set xtrtol=7` (convert, sine, agree, carry, thresholds decks): ngspice lowers the truncation
  error tolerance from 7 to 1 for the whole circuit when it holds XSPICE devices (the logic's
  bridges); at 7 the cut deck took 40 % less time with the same codes and the decisions' common
  modes within 0.15 mV (2026-12-25).
- Sparse 1.3, not KLU: KLU took 10 % less time, but in the CI run of 4dec3fa the convert deck's
  operating point at ss_cold failed under it (docs/failures.md).
- Largest step: 1 ns in the converter decks (4 ns saved nothing, 2026-12-25), 5 ns in the code-edge
  decks (below); 1 ns in place of 0.5 on the former forced-path carry deck moved its widths by up
  to 0.005 LSB.
- Not kept (the cut deck, 2026-12-27): trapezoidal integration, 379 s against 400 (on an earlier
  carry deck at ff_hot valid never rose in the second conversion: docs/failures.md); reltol 2e-4, 397 s; reltol 1e-3, 145 s, but the
  logic never raised valid.
- Runs side by side: eleven copies of the cut deck at once took 670 to 711 s each, against 400 s
  for two (2026-12-27): past the eight cores the machine loses more than their share. Hence three
  jobs at a time (Run times, above).

## Code edges where the decisions flip: carry and thresholds (R38, R39)

A decision's threshold is the input at which the running converter's decision flips. Two benches
find such edges closed loop, on the whole converter: benches/converter_harness.sp's circuit
(elmtap_core on transistors with the extracted array, the synthesised logic in d_cosim through the
kit's cells, the committed trim code held, vref and vrefh through 50 Ohm, each input through
1 kOhm at 0.45 V common mode, the 8 MHz clock), converting DC inputs back to back from the cold
start.

- `carry` (benches/carry.sp): edges 62/63, 63/64, 64/65 (the P side's carry decision D6 and the
  D0 edges beside it) and 958/959, 959/960, 960/961 (the N side's). carry_error_lsb = max
  |width - 1| over codes 63, 64, 959, 960, widths in the converter's mean step LSB_conv =
  (e(959/960) - e(63/64)) / 896. Rows carry (locked, 0.5 LSB, every corner), and the project's
  carry_kick (0.1 LSB) and carry_resolution (0.05 LSB). At tt the bench also runs the trim
  procedure (docs/trim.md): row trim_code_change.
- `thresholds` (benches/thresholds.sp): D8 after each D9 outcome (255/256, 767/768) and the D0
  edges beside them (254/255, 256/257, 766/767, 768/769). d8_width_error_lsb = max |width - 1|
  over codes 255, 256, 767, 768 (LSB_conv = (e(767/768) - e(255/256)) / 512): row d8_width (the
  architecture's 0.3 LSB); kick_lsb: row kick (0.1 LSB); thresholds_resolution (0.05 LSB). These
  rows hold at tt in CI (the reason is in signoff/elmtap.toml: CI's time); `make
  thresholds-corners` runs ss_cold and ff_hot, and `make crossings-edges` both benches at two
  crossings (docs/crossings.md).

Both print, for every edge, its place (V), its final bracket (LSB) and its threshold shift: the
edge minus the input at which that decision's settled residue (topp - topn 1 ns before the rise of
its comparator clock) is zero, from a straight line through the readings of the conversions on the
edge's path, in LSB_conv; kick_lsb is the largest |shift| and edge_bracket_lsb the widest bracket.

**The thresholds bench at ss_cold and ff_hot** (`make thresholds-corners`, 2026-12-27 from 04:51
UTC, commit bc9db7b, beside the code-edge benches at the crossings: nine ngspice runs on the
cores; extracted array, no mismatch):

| corner | widths of 255, 256, 767, 768 (LSB) | d8_width_error_lsb (0.3) | kick_lsb (0.1) | edge_bracket_lsb (0.05) | LSB_conv | conversions | wall minutes |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.984, 1.032, 0.989, 1.024 | 0.032 | 0.0019 (254/255) | 0.040 | 1.600 mV | 18 | 23.4 |
| ff_hot | 1.082, 1.248, 1.199, 1.130 | 0.248 | 0.0028 (255/256) | 0.041 | 1.578 mV | 16 | 22.4 |

Every row met at both. At ff_hot all four of D8's codes are wide, as the carry codes are there
(the array's own error at that corner and the trim switches' leakage, below), and 256 is 0.25 LSB
wide of a step, within 0.052 LSB of the architecture's 0.3; at ss_cold all four lie within 0.032.
Every threshold lies within 0.003 LSB of its settled residue's zero.

**Parts.** Each bench's six edges are searched in three ngspice runs side by side, two edges a
run (the deck's parameter part): a decision's edge and the D0 edge beside it (63/64 and 62/63,
959/960 and 960/961; 255/256 and 254/255, 767/768 and 768/769), and the two other D0 edges, each
the other's mirror (upper codes T and 1024 - T: 64/65 and 958/959; 256/257 and 766/767).
benches/edge_bench.py writes the three decks into part1/ to part3/ of the run folder, runs them at
once (one thread each) and prints the figures of the three records merged (benches/edges.py,
merge): LSB_conv spans the parts, every edge is bracketed over all the runs' conversions, each
run's first conversion is left out. The locked carry row has no parts, so the runs sit inside one
bench, which signoff counts as one core: the Makefile runs `signoff run` three jobs at a time, so
that the three carry benches keep nine ngspice runs on the eight cores.

A part takes about six conversions, 3 to 3.7 minutes of a core each with nine runs on the cores
(CI runs of bfa4f05 and e109437), so a part of three edges (eight conversions) or four jobs at a
time (ten runs, four minutes a conversion) put the carry benches past their 25 minutes (CI runs
of 3b5dcce and 30deb36, 2026-12-26). The searches are bounded by count (ncap conversions a
part); signoff's time-out on the two benches is its longest, 30 minutes, so that a slower
machine misses the 25-minute aim on the record rather than the carry row's figure.

**How the search runs** (benches/edges.ctl). The transient stops after each conversion at the
clock's breakpoint 2500 + 2000 (n - 1) ns (valid has risen, the next track begins 62.5 ns later),
reads the code, the input at the sampling instant (2 ns before sample falls) and the ten settled
residues, writes the conversion to edges.txt, picks the next input and sets it with `alter`, then
resumes. Each edge in turn: the next input lies 0.4 w either side of the predicted flip (the
settled residue's zero on the line through the path's readings, or with the nominal slope
0.998 V/V through one; without a reading on the path, the mirror edge negated when it is done),
stepping out by doubling where the prediction hugs a bound, bisecting after three tries, until
the bracket is w = 0.045 LSB (nominal step) or less; every conversion updates every edge's
bracket. A part takes the cold start, three conversions for its first edge (the cold start's
readings predict it only to 0.15 to 0.3 LSB) and two for its second: six conversions, five where
an aim falls within the bracket at once; ncap 8. A line through two path readings is used only
where they lie either side of zero or 0.2 LSB apart: at ff_hot two readings 24 uV apart gave a
slope of 0.89 against the nominal 0.998, and carried 2 mV out it put 62/63 0.13 LSB off. The figures scripts
(benches/carry_figures.py, benches/thresholds_figures.py, with benches/edges.py) recompute the
brackets, edges, widths and shifts from the records alone and refuse a missing, garbled,
cut-short or non-monotonic record, or an edge not bracketed to 0.05 LSB_conv: an undecided search
prints no figure. The first conversion after reset (cold start: the bootstrap capacitors empty,
the comparator's well bias at vdd) steers the search but is left out of every bracket and fit;
reset is not lengthened. Setting the bootstrap capacitors charged at the start (a work copy,
tt) left the first conversion's prediction 0.3 LSB off: its error is not the bootstrap's alone.

**Stopping and resuming.** ngspice's `stop when time > T` / `resume` with `alter` between, checked
against uninterrupted runs (work copies of the harness, tt, extracted array, three conversions of
one DC input, vd = -0.7153 V, largest step 1 ns; 2026-12-26):
- stopped at 2.46 and 4.46 us (not breakpoints): the time points differ from the stop on; the top
  plates differ by up to 11.8 uV at the residue readings (1 ns before each comparator clock) and
  12 uV anywhere 20 ns or more after a clock edge; the residues by up to 6.2 uV; ngspice prints
  "doAnalyses: Too many iterations without convergence" at each stop;
- stopped at 2.5 and 4.5 us, breakpoints of the clock's source, as the benches do: the time points
  are those of the uninterrupted run until 0.6 ns after the stop, then 1e-19 s apart (the resumed
  time's rounding), and drift apart from there; the top plates differ by up to 4.6 uV at the
  residue readings and 5.5 uV anywhere settled, the residues by up to 4.2 uV (0.003 LSB); ngspice
  prints "doAnalyses: pause requested"; the codes are the same.
The 1e-6 V aimed at is not met: a stop moves the time grid at the 1e-19 s level and the step
control carries that to a few microvolts, as any other change of the time grid does (the 1 and
5 ns steps below differ by as much). It is 0.003 LSB, under a tenth of the 0.05 LSB to which the
edges are bracketed, and the codes do not move.

**Largest step 5 ns** (in place of the converter decks' 1 ns). The carry deck at tt, both ways,
side by side (signoff sim ... carry --corner tt, 2026-12-26, work copies between 64aace7 and
d632f0c, the search then aimed 0.4 w either side without the later steering changes), over the
five conversions both made: conversion 1 (same input) the same code and residues within 1.0 uV;
conversions 2 to 4 (inputs up to 39 uV apart, each run steering by its own readings) the same
codes and residues within 7.8 uV once 0.998 times the inputs' difference is taken off; the 63/64
edge bracketed within [-713.636, -713.588] mV at 1 ns and [-713.638, -713.572] mV at 5 ns. The
5 ns run made six conversions in the time the 1 ns run made five. Kept.

**Runs.** The CI run of e109437 (2026-12-27, three jobs at a time; the carry benches side by side,
nine ngspice runs on the eight cores); extracted array, every other block its schematic,
transistors, no mismatch; wall minutes from the run folder's first file to its figures. Every
edge, width and shift is the CI run of bfa4f05's to the last digit printed (its wall minutes: carry
18.0, 18.3, 17.5; thresholds 22.5):

| bench | corner | figures | conversions (parts) | wall minutes |
|---|---|---|---|---|
| carry | tt | widths of 63, 64, 959, 960: 0.991, 1.008, 0.994, 1.005 LSB; carry_error_lsb 0.009; shifts 62/63 +0.0005, 63/64 +0.0001, 64/65 +0.0003, 958/959 +0.0008, 959/960 +0.0000, 960/961 +0.0005: kick_lsb 0.0008; edge_bracket_lsb 0.036; LSB_conv 1.5904 mV; e(63/64) -712.510 mV, e(959/960) +712.486 mV; trim: code 8, code_change 0 (docs/trim.md) | 18 (6, 6, 6) | 22.4 |
| carry | ss_cold | widths 0.875, 0.895, 0.881, 0.890; carry_error_lsb 0.125; largest shift +0.0009; edge_bracket_lsb 0.037; LSB_conv 1.6005 mV | 18 (6, 6, 6) | 21.9 |
| carry | ff_hot | widths 1.102, 1.211, 1.191, 1.124; carry_error_lsb 0.211; largest shift -0.0073 (959/960); edge_bracket_lsb 0.037; LSB_conv 1.5793 mV | 17 (6, 5, 6) | 21.0 |
| thresholds | tt | widths of 255, 256, 767, 768: 1.061, 1.109, 1.063, 1.105 LSB; d8_width_error_lsb 0.109; kick_lsb 0.0005; edge_bracket_lsb 0.039; LSB_conv 1.5895 mV | 18 (6, 6, 6) | 22.2 |

Rows: carry (0.5 LSB) met at every corner; carry_kick (0.1) and carry_resolution (0.05) met;
the design target of 0.2 LSB missed at ff_hot by 0.011 (signoff/pending: carry_target_ff_hot),
where all four codes are wide: the array's own carry error there (+0.126, cdac_carry) and the
trim switches' leakage, no longer the comparator. At ss_cold all four are narrow (the array's
-0.128). Every threshold lies within 0.0073 LSB of its settled residue's zero. D8's codes are 6 to 11 % wide of a step: the extracted array's b7 and b6 against b5 and the LSB sub-array (docs/model.md), no longer the comparator; d8_width (0.3), kick (0.1) and thresholds_resolution (0.05) met.
