# Design failures

Each failure met while designing Elmtap: what failed, its cause, its fix. Figures are from
schematic simulations in the work folders made while designing unless a bench is named.

## Driver (spice/driver.sp)
- **Unequal hold resistance (R23).** The vss NMOS (1 um) held its plate through half the vref
  PMOS's resistance at tt and ss_cold, so the comparator's kick returned unequally through the two
  plates of a pair split by a decision. Fix: 0.55 um (-3..+19 % of the PMOS at the three corners;
  docs/driver.md).
- **Too slow at ss_cold.** The first cut (vrefh transmission gate NMOS 2 um, vref PMOS 1 um, vss
  NMOS 0.5 um) took 56 / 34 / 16 ns to settle a 16 Cu plate to 0.1 LSB (vref->vrefh, vrefh->vref,
  vrefh->0) and 33.5 ns for 0->vrefh, against 30 ns. Cause: at ss_cold the transmission gate's
  NMOS alone carries 0.45 V (15.6 kOhm*um), its PMOS being off there. Fix: 5 um, 2.5 um and 1 um:
  19.5 / 14.9 / 8.2 ns.
- **Energy over its budget (open).** Drivers and array take 1.10 to 1.23 pJ a conversion at tt,
  0.55 to 0.62 uW at 500 kS/s, against 0.5 uW. Cause: the interlock gates' and the switches' gate
  charge (about 55 fC a driver a cycle). Narrower switches (TG NMOS 4 um, PMOS 1 um) saved only
  10 % and took 26 ns at ss_cold; not adopted. The whole converter's power row has margin
  (see docs/benches.md).

## Sampler (spice/sampler.sp)
- **Leakage.** A single 0.5 um switch leaked 1.2 nA at ff_hot with the top or the input at 0 V
  (2.2 mV of droop in the stress bench), against 0.15 nA. Cause: subthreshold current at
  Vgs = 0 at 105 C; a longer device leaks more in sg13_lv. Fix: three minimum devices in series
  with their inner nodes held by 100 fF each (since replaced by the T-switch: see below).
- **Floating stack.** A stack of 4 or 5 devices without inner capacitors drooped 0.45 to 0.51 mV.
  Cause: the gate's fall kicks the inner nodes to about -0.25 V, and they recover from the top
  plate over microseconds. Fix: 100 fF on each inner node (20 fF still gave -0.66 mV).
- **Cascode stress.** The gate-discharge cascode reached 1.49 V drain-source at tt. Cause: the
  switch below it pulled its midpoint down faster than the gate fell. Fix: cascode 1 um, switch
  0.2 um.
- **Undershoot at track start.** Charging the gate from the bootstrap capacitor pulled its bottom
  plate to -0.15 V, putting 1.45 V on devices at ff_hot. Fix: 96 fF on that node.
- **Track-end stress.** With a 0.3 um pull-down on the bootstrap capacitor's bottom plate, its top
  plate lagged the gate: 1.47 V at ff_hot. Fix: 1 um.
- **A delay stage removed.** An inverter pair with a weak long NMOS, meant to delay that
  pull-down, bounced to -0.34 V (1.66 V across its PMOS). It was removed.
- **Hold droop on the shifted side (R14).** With the three-device stack, a 5 mV input drooped
  1.80 mV (1.09 LSB) after the level shift at ff_hot (sampler_droop bench, lo_sh). Cause: the shift
  lifts the top about 0.42 V above the stack's inner node, which still holds the input, so the
  top-side device has its source at 5 mV, Vgs about 0 and 0.42 V across it. Fix: a T-switch, two
  devices with the middle node clamped to vrefh in hold; after the shift every top is at or above
  about 0.42 V, so the top-side device's gate is 0.42 V or more under its source: 0.083 LSB, nearly
  all of it in the 125 ns before the shift (docs/sampler.md).
- **Clamp gate pushed over the limit.** The clamp's gate, pulled up by a 0.15/1 um PMOS with 1 fF
  on it, took the sample edge's feedthrough: 1.51 V gate-bulk on the clamp at ff_hot, -0.19 V on
  the gate (stress bench). Fix: 10 fF on the gate node (1.39 V, the bench's worst elsewhere).
- **Stress bench in the wrong order (R17).** The bench drove sample_b ahead of sample, the reverse
  of the logic, and read 1.458 V at ss, 1.32 V, 0 C (work run). Fix: sample and sample_b from the
  logic's register through the cells spice/elmtap.sp uses; the crossing is a row (1.434 V).
- **Droop bench: one case kicked another.** With one vref and vrefh for all six cases, the three
  shifted cases' level shift dipped vrefh by 0.1 V and the unshifted tops by up to 6.4 mV through
  their drivers. Fix: each case its own vref and vrefh through 50 Ohm.
- **Droop bench: no operating point at tt.** The six-case deck's operating point ended in NaN at tt
  (gmin and source stepping failed), each case alone converged. Fix: more DC iterations
  (itl1=500, itl6=200).
- **Carry over its design target at ff_hot (R15), partly open.** 0.239 LSB at trim code 8 against
  0.2. Cause: mostly the R14 mechanism (the carry bench's 78 mV input under a shifted top); the
  T-switch brings it to 0.134. The remaining 0.10 LSB between code pairs is the LSB nodes'
  leakage to the cdac's trim switches, 3.3 nA at the shifted side's LSB node (0.88 V) against 0.6
  to 2.3 nA on the other side (docs/sampler.md); not the sampler's.

## Comparator (spice/comparator.sp)
- **Decided from the clock edge.** The first cut (0.5 um hold devices, 2 um latch tail) decided
  from the clock-edge kick and the SR latch's unequal load: wrong at 0.88 mV. Fix: equal inverters
  between the latch and the SR latch, and hold devices strong enough to wait for stage 1.
- **Offset change with common mode.** The change of input offset between the decisions'
  common modes (0.45 V and 0.70 V), 3 x root-sum-square of 1-sigma threshold and current-factor
  steps on every matched pair, is over its 0.35 mV budget at every corner: see
  docs/comparator-attempts.md for the recorded attempts. Cause: at ss_cold, 0.70 V common mode
  and 1.08 V the PMOS pair has 0.36 V of |Vgs| and about 25 nA/um; its integrating nodes rise at
  tens of mV/ns, so within 8 ns the latch must take over with little stage-1 gain, and later-stage
  mismatch divided by a gain that moves with common mode dominates. A first measurement with a
  +-20 mV search span clipped the latch's steps and read 3.1 mV where the true figure was over
  26 mV. Fixed in the third attempt (self-timed latch, forward body bias on the pair): 0.24 to
  0.29 mV.
- **Input-capacitance step.** A keeper on the stage-1 tail node held the pair conducting in reset
  and put a 6 fF step into the input capacitance where inp crosses inn. Removed.
- **Model range.** The well-bias sink was drawn as 0.15/20 um devices, beyond the model's 10 um
  length. Fix: eight 0.15/10 um in series (the same total length).
- **Code-dependent kick (R23).** At each clock rise the comparator put 7 to 12 mV of common
  mode onto the top plates; plates held through unequal resistance (vref PMOS, vrefh TG, vss NMOS)
  turned it into 0.3 to 0.6 LSB of offset near the ends of the range (kick bench, tt). Cause: the
  pair's gate charge follows its tail node and its drains at the clock edge. Fix so far: PMOS
  cascodes between the pair and the integrating nodes, and the driver's vss switch matched to the
  vref switch: 0.11 LSB at tt, 0.21 LSB at ff_hot against 0.1 (docs/comparator-attempts.md);
  with the extracted array 0.150 / 0.073 / 0.280 LSB at tt / ss_cold / ff_hot (CI run). With the
  delayed reset and the kick-cancelling capacitors (attempt 5): 0.207 / 0.048 / 0.165 LSB (signoff
  sim, 2026-12-25). Still missed at tt and ff_hot after five attempts; then found far larger
  where the converter's decisions flip (next entry), and mended there.
- **Decision thresholds moved with the array's state (R30, R38, R39).** On the whole converter,
  DC inputs converted back to back, code 256 was 1.66 LSB wide and 255 0.45 at tt, 767/768
  1.59/0.48, and at ff_hot code 63 was 0.74 and 64 1.54 LSB (carry error 0.54 against the carry
  row's 0.5): D8 flipped 0.60 LSB from its settled residue's zero at tt, the carry decision D6
  0.29 LSB at ff_hot. The kick, carry and trim benches and the model had read the top plates
  where the latch splits and seen 0.2 LSB at most. Cause: the comparator's clock-edge charge
  returns through the plates' unequal impedances while stage 1 integrates: the top plates'
  difference swings by -10 mV at 0.3 ns and +1.4 mV from 0.75 to 1 ns at tt in D8's state, and
  is back by the split. Wider drivers halved D8's shift at tt (3x) or mended it at tt only (the
  vref PMOS matched to the vrefh gate); the carry decision at ff_hot, where the latch splits
  within 1 ns, barely moved. Fix: stage 1's integrating nodes held at vss until 2.0 / 3.0 / 1.7 ns
  after the clock's rise (tt / ss_cold / ff_hot); on forced paths the shifts fell to 0.004 LSB at
  most (docs/comparator-attempts.md, attempt 6). The benches now find each threshold where the
  running converter's decision flips (the carry and thresholds benches, docs/benches.md).
- **Offset change from a slow release.** The first hold was released through one minimum
  inverter after the weak pull-up: the offset change over the 10 samples at tt reached 2.04 LSB
  (0.43 LSB at most with a sharp edge and 0.5 um holds). Cause: during the slow edge the holds'
  and the latch feet's mismatch acted on d1/d2 before the pair's current did; the delayed start
  also halves stage 1's gain (the pair's drains charging from vss no longer counts). Fix: three
  inverters for a sharp edge, 2 um holds, latch feet 4/0.4 um: 0.003 to 0.186 LSB; the delay at
  ss_cold 7.68 ns. At ff_hot, where the gain is lowest, the offset change reaches 0.455 LSB in one
  sample of ten (no row there; signoff/pending: budget_offset_change).
- **Memory in the cascodes.** With the cascodes' pair-side nodes floating in reset, they decayed to
  levels set by the previous decisions (0.06 against 0.26 V) and the next D9 read 1.5 LSB of
  offset. Fix: both nodes reset to vss; since the delayed start, shorted together in reset
  instead (no memory, and 0.7 ns less at ss_cold).
- **Top plate below ground at the level shift (R24).** A low top plate went to -0.20 to
  -0.24 V for about 0.5 ns at the level shift (kick bench). Cause: the shifted side's plates float
  for the drivers' break-before-make gap on the same clock edge where the comparator's reset pulls
  the pair's channel charge (large for an input near ground) out of the top plates. First fix: the
  pair-side reset made weak (0.15/0.5 um), so the charge leaves over a few ns: -0.14 V at tt,
  -0.12 V at ff_hot (a weaker one, 0.15/1 um, gave -0.050 V at tt but 7.91 ns of delay at
  ss_cold); the converter still went 72 to 104 mV below ground (below). Fix: the comparator's reset
  delayed about 3 ns behind the clock's fall, past the gap, and 6.3 fF from the reset clock to each
  input: 3.8 to 7.8 mV below ground at the three corners (convert bench, signoff sim, 2026-12-25,
  extracted array; docs/comparator-attempts.md, attempt 5).
- **Decision common mode over 0.70 V (R29).** Read where the latch splits, the highest decision
  common mode was 0.701 to 0.707 V (convert, CI run of 7d422a6). Cause: the pair's turn-on charge
  lifts the top plates as stage 1 integrates. Fix: the same ckb-to-input capacitors pull them down
  as ckb falls: 0.683 to 0.685 V (convert, signoff sim, 2026-12-25).

## cdac (spice/cdac.sp, layout/cdac.py)
- **Weights inflated by leakage.** The ff_hot weights first came out inflated (the terminator
  read 0.89 LSB) because 80 ns measurement windows took in top and LSB-node leakage. Fix: 13 ns
  windows.
- **The kit's 1/8 Cu shunt fails TM1.a.** Drawn as the PCell draws it, the 2.215 um shunt has a
  TopMetal1 plate 1.26 um wide, under the 1.64 um minimum (KLayout deck). Fix: the column's
  TopMetal1 stripe (2 um) covers the whole plate.
- **Notches between joined columns (TM1.b).** The TopMetal1 bars joining a side's two adjacent
  columns left a 0.93 um notch above the last row's plates. Fix: each bar reaches down 1.64 um
  into the plates.
- **Unit plates short of the PCell's.** The first draws put each unit's TopMetal1 0.36 um inside
  the PCell's on two sides (an offset counted twice); DRC and LVS pass either way. Found by
  comparing the script's units with the PCell's shapes. Fix: the PCell's formula; the extracted
  top-to-LSB coupling fell from 0.64 to 0.47 fF a side and the carry at code 8 rose by 0.04 LSB.
- **P and N top nodes 0.49 fF apart (R22: 0.3 fF).** The sides' Metal3 top buses ran 0.6 um apart
  over three columns, one beside the via landings and one beside the dummies; they also coupled
  the top nodes by 5.5 fF. Fix: each side's adjacent columns joined on TopMetal1, one Metal3 link
  for the two pairs, the two links 2.5 um apart and 4.5 um clear of all else, with stubs alike:
  0.046 fF apart, 2.56 fF of coupling.
- **trim0's step reversed.** Routed like the bottom plates (tracks under the rows, buses under the
  dummy column), each free plate carried 10 to 14 fF, most of it to other free plates and bottom
  plates; an off shunt leaves that on C_L, so by the extracted capacitances trim0 (7.7 fF) would
  have removed capacitance when turned on. Fix: each free plate straight down on Metal4 to its own port at the array's edge:
  2.2 to 4.7 fF; steps 0.090, 0.201, 0.418, 0.829 LSB.
- **Bridge ratio moved by the extraction.** With the extracted wiring (55.9 fF on each LSB node, a
  10.7 fF coupling between the two among it, against the schematic's 15 fF estimate) the first
  extraction read +0.69 LSB of carry at code 8. Fix: the bridge from 5.925 to 6.01 um: +0.004 LSB
  at tt on the extracted array.
- **Carry bench: LSB node below ground at ff_hot.** With the LSB nodes only tied to vref/2 through
  100 MOhm, the switches' leakage (about 1.6 nA) set them at 0.29 V; the LSB bits' move then took
  them to -0.11 V, the junctions conducted, and the carry moved from 0.244 to 0.297 LSB with the
  tolerances. Fix: the LSB nodes held at vref/2 by a transmission gate of the kit's devices until
  15 ns, as the sampler holds them: the same figure to six digits at reltol 1e-5 and 1e-6.
- **Carry bench: no operating point at tt.** Gmin and source stepping failed (floating nodes behind
  off switches) and ngspice took eight minutes on its transient start. Fix: rshunt 1 TOhm (0.45 s
  against 170 ns): 35 s, the figures within 1e-4 LSB.

- **b7 and b6 light against b5 on the extracted array.** The model read the widest codes at 255,
  767 (-0.38 LSB) and the multiples of 128 less one (-0.27 LSB): b7 and b6 each about 0.42 LSB
  short of b5 plus the LSB sub-array. Cause: the units of the upper MSB row m1 couple about
  0.48 fF more to the top through their bottom plates than those of m0 (the top band above m1);
  b5's one unit is in m1, b7 and b6 have half theirs there, and the bridge, centred on b5, made the
  LSB sub-array as heavy. Fix: b5's unit 5.68 um, the bridge 5.99 um; model DNL 0.260 LSB at tt
  against 0.550, trim code 8 kept (docs/layout.md).

## Logic (rtl/sar_logic.sv)
- **Two flops a decision (R20).** Each decision was sampled by two flops (dn_p[k] and dn_n[k]), so a
  comparator still deciding at the falling edge could set both plates of a pair, or neither.
  Fix: one latch a decision, open in the high half of its own cycle, and a flop a pair that
  enables the pair's plates; both plates come from the one latch and its complement.
- **Ten more latches on the clock.** The first cut of that fix opened each decision latch from a
  latch of its own holding the cycle's count, transparent on every low half: ten more latches
  on the clock, and the power bench gave 10.28 uW for the logic with its buffers (8.26 before).
  Fix: the decision latches are opened by the pair enables themselves (taken[j-1] and not
  taken[j]), which change only on falling edges: 30 latches instead of 40, the logic 7.88 uW.
- **valid one cycle after reset.** Released in the clock's high half, the logic saw the first
  falling edge before the first rising one, with its counter still at its reset value 14, and
  raised valid 12 ns after the release, before any conversion (found in the first d_cosim run;
  the Icarus bench released it in the low half only). Cause: an asynchronous release whose phase
  the sequencer assumed. Fix: reset released through a two-flop synchroniser on the falling
  edge; the logic bench now releases it in both halves and checks 15 clock edges from the first
  track to the first valid.
- **Logic power over its budget.** The power bench gave 8.26 uW, later 8.96 uW (signoff sim power
  --corner tt, 2026-12-25, power_uw 11.54), for the logic with its 29 output buffers, against 4 uW
  for the logic and 1 uW for the clock input and buffers. Cause: ten flops on the free-running
  clock (the counter, the four control flops, the reset synchroniser) and ten latch-and-gate
  enables clocked every cycle. Fix (docs/logic.md, Power): enables decoded from the count
  without latches, control flops and reset synchroniser gated, counter bits clocked only when
  they toggle (4.97 uW), then the count in Gray code: 4.70 uW, power_uw 7.29 (signoff sim power
  --corner tt, 2026-12-25). The logic alone is about 4.19 uW, 0.2 uW over its 4 uW; with its
  buffers (0.51 uW) within the 5 uW of both shares.
- **Decision latches through comp_clk: more power, and a power run that stopped.** Opening the
  decision latches through comp_clk (ten pulses a conversion) instead of clk raised the logic's
  share from 4.97 to 5.06 uW (scratch copy of the power deck); with the Gray count as well, the
  power bench stopped with 'timestep too small' at 1.56 us (node vref). Not taken.

## Benches and tools
- **Flow timing: clock nets without parasitics.** The first flow runs read the router's SPEF back
  with 40 warnings (STA-1648, STA-1650): the clock buffers that the flow put on a net Yosys had
  left as a one-bit vector (wire [0:0] _013_) carry brackets in their names, and those nets' lines
  matched nothing, so their wires were out of the timing. Fix: Yosys splits internal vectors into
  single nets (splitnets -format _, flow/synth.tcl), and flow/flow.sh fails on any such warning.
- **d_cosim hangs on wide ports.** With Icarus, ngspice 45's d_cosim stopped advancing when a
  port wider than 32 bits had a bit above bit 7 high (a constant 33-bit port reproduced it). Fix:
  the wrapper's outputs in two ports of 21 and 19 bits, listed in one output list in the deck.
- **Icarus and the kit's cell models.** Icarus cannot compile their specify blocks ("ifnone ...
  not supported"); removing them left the delayed_* nets undriven, and every flop read x, which
  ran the bench forever. Fix: a run-time copy without the specify blocks, the delayed_* nets
  taken as the pins themselves (Makefile); the logic bench got a watchdog.
- **Operating point of the whole converter.** The top plates, LSB nodes and the sampler's stack
  have no DC path in reset but off devices; the operating point ended in NaN. Fix: rshunt of
  1 TOhm in the top-level benches (at most 0.9 pA a node, under 1 % of the sampler's 0.15 nA
  leakage budget).
- **Weights bench: LSB nodes left floating, code 15 spread (R25).** Its carry error at trim code 15
  spread over the mismatch samples about six times as much as at code 0 (sigma 0.38 / 0.50 LSB
  against 0.06 / 0.08, tt, extracted array) and read 0.29 LSB above cdac_carry without mismatch.
  Cause: the LSB nodes hung on 100 GOhm to vref/2, so the off switches' picoamperes set them at
  0.03 to 0.07 V at code 15 (all four transmission gates off) and the LSB bits' move took them to
  -0.36 V, where the off devices and the junctions conduct by each sample's thresholds. Fix: the
  LSB nodes held at vref/2 by a transmission gate of the kit's devices until 4 ns (as in the carry
  bench, above under cdac): code 15 spreads as code 0 does (sigma 0.089 / 0.064 against
  0.093 / 0.067) and the nominal figures are cdac_carry's to 1e-4 LSB (docs/benches.md). Its
  operating point at code 0 also fell to a transient operating point (90 s of a 2.5-minute
  sample) with the default 100 Newton iterations; itl1 500 (109 needed).
- **Edge benches: the input read on the switches' edge.** The carry and thresholds searches
  (benches/edges.ctl) read each conversion's input as v(vinp) - v(vinn) where sample falls through
  vdd/2, and set the next input from the difference between that reading and the source's
  setting. At tt the reading sat 131 to 323 uV below the setting on each side and moved by up to
  0.18 mV from one conversion to the next, so the inputs landed up to 0.19 mV (0.12 LSB) from
  where they were aimed (signoff sim carry --corner tt, 2026-12-26, work copy of 64aace7). Cause:
  as the bootstrapped switches turn off they draw charge from the inputs through the sources'
  1 kOhm; the nodes dip for a few ns, and the reading at the edge depends on the time step (22 uV
  in a copy of that run that wrote the waveforms). Fix: the input read 2 ns before that instant,
  where it equals the setting to under 1 uV.
- **Edge benches over the run-time limit.** The carry and thresholds searches first ran all six or
  seven edges in one ngspice run: 23 to 30 conversions on the first comparator, and 14 or more for
  the carry's six edges once the search predicted from the settled residue's zero (the decisions
  flip there within 0.01 LSB on the present comparator). A conversion of the whole converter takes
  2.5 minutes of a core with one other run beside it and 3.1 with eight (about 3500 time points,
  84 % of them within 10 ns of a clock edge), so a run took 35 to 60 minutes against the 25
  allowed. Not kept: trapezoidal integration (17 % faster at tt, within 3 uV of gear, but at
  ff_hot valid never rose in the second conversion), reltol 2e-4 (9 % faster, residues 5 uV off),
  abstol 1e-10 (4 %). Fix: each bench's edges in three parts of two (a decision's edge and the D0
  edge beside it, or two D0 edges that mirror each other), run side by side by one command
  (benches/edge_bench.py): about six conversions a part. The carry row is locked without parts, so
  the three runs sit inside one bench, which signoff counts as one core: with four jobs at a time
  the CI run of 3b5dcce kept ten runs on the cores, 4 minutes a conversion, and ff_hot's carry
  bench passed its 25 minutes; signoff now runs three jobs at a time (nine runs). The same run's
  ff_hot part took a seventh conversion because the search carried a slope through two readings 24
  uV apart (0.89 against 0.998) 2 mV out; the two-reading line now needs a span of 0.2 LSB or
  readings either side of zero.
- **CI over its two hours.** The project's CI of 6aca9f2 (the runs of bfa4f05) was stopped at
  its 7200 s in `signoff run signoff/elmtap.toml`; the same run on this machine (2026-12-26, 21:29
  UTC) ended its rows after 106 minutes and its planted faults 18 minutes later. Cause: about 460
  core minutes of runs, and a schedule that left most cores idle. signoff counts a job as one
  core; the carry benches take three each, and their three corners start together, so signoff ran
  three jobs at a time (nine ngspice runs: with ten a conversion took 4 minutes of a core instead
  of 3, and eleven copies of one deck side by side took 1.7 times as long as two, 690 s against
  400). The long single runs (the model's 13, convert's 3, power, agree's 4, sine's 2) then had
  three of the eight cores, and the bridge fault's model ran at its three corners one after
  another (5.7 minutes each). Fix: each long run split into runs side by side inside its bench,
  so that three jobs fill the cores: the model's threshold runs in one session a common mode,
  beside the offsets run (three ngspice; 2.4 minutes at tt against 5.7, every figure as before);
  convert's six inputs in three runs of two (benches/convert_bench.py; 9.3 minutes against 16.6
  to 17.1, the same codes and figures at the three corners); agree's and sine's parts each in two
  runs of two (benches/agree_bench.py, benches/sine_bench.py). Not kept: the thresholds bench in
  six parts of one edge (its deck's edge list then holds one value, which ngspice makes a scalar
  that benches/edges.ctl cannot index; the whole saving, at the end of CI, was about 4 minutes).
  Every run of these starts cold, so three of convert's six conversions, eight of
  agree's sixteen and four of sine's eight come from a cold start, against one a run before. The
  first convert run started at +0.80 V and stopped at 1.9 ns with 'timestep too small' (tt); the
  inputs were reordered so that no run starts at an end of the range. The CI run of e109437 on
  this machine: 98.5 minutes (rows 90.4, faults 7.7), every figure as before but sine's part 1
  (0.66 LSB against 0.28) and one agree code (input 3, 449 against 448); its aims of 45 minutes
  and 300 core minutes stay unmet (signoff/pending: ci_time).
- **Carry deck indices.** Reading the waveform by array index assumed a 0.1 ns grid while the
  run took 0.05 ns. Fix: measures at times.
- **Power bench convergence.** The whole converter with the logic on transistors stopped with
  'timestep too small' at 0.4 to 3.6 us under gear integration with the first logic, each time at
  another node (vref, vrefh, clk, the comparator's well bias); gmin 1e-11, trtol 3, no initial
  conditions or 1 pF on the reference pins did not help, and trtol 1 did not finish in 25
  minutes; trapezoidal integration ran. With the logic of one latch a decision, trapezoidal
  integration stopped at 1.0 us (node vref; with xmu 0.45 at 0.5 us, node clk; with reltol 1e-3
  at 1.7 us, node clk) and gear ran to the end (power 9.75 uW at tt, signoff sim power --corner
  tt and a copy of its deck, 2026-12-25). With the extracted array the CI run stopped again under
  gear (1.13 us, node vref). Copies of that run's deck: trapezoidal stopped at 2.56 us (vref),
  reltol 1e-3 at 0.56 us (vref), 0.1 fF on every node (cshunt) at 2.13 us (clk); 1 fF on every
  node ran to the end (power 11.49 uW, logic 9.22 uW). Cause not found: nodes with almost no
  capacitance behind the source resistors (vref, clk) where many switches meet. The bench now
  keeps the configuration's gear integration and puts 1 fF from every node to ground.
  Estimated route loads between the drawn array and the other blocks (3 fF on each top plate,
  2 fF on each LSB node, 5 fF on each bottom plate, in elmtap_core) made it stop again, at
  1.56 us at node clk (CI run of 70efdb4, 2026-12-25); those loads were taken out again and stay
  listed (signoff/pending: route_loads).
- **Route loads and the full scale (open).** The same route loads tried again on f4f0ba5 (work
  copy, `signoff sim signoff/elmtap.toml BENCH --corner CORNER`, 2026-12-25): the power bench now
  runs (7.49 uW at tt, 5.48 at ss_cold); the convert deck at ss_cold stopped with 'timestep too
  small' at node vref at 1.69 us; with 1 fF on every node (cshunt, as in the power deck) it ran,
  but its endpoint gain rose from 1.098 to 1.124 (alpha 0.890) and the -0.80 V and +0.80 V inputs
  converted to codes 0 and 1023, clipped: function_corners 2.31 LSB against 2 (codes 711, 0, 1023,
  62, 942, 505). Cause: the routes' 3 fF and the 1 fF on each top plate lower alpha until the full
  scale, +-alpha*vref, falls under the bench's +-0.80 V at ss_cold. The top plate's own parasitic
  has to come down first (signoff/pending: budget_alpha, route_loads); the loads stay out.
- **Top-plate attenuation below its budget (open).** With the third comparator, the codes of the
  agree bench give alpha = 0.92 for the whole top node, against the plan's 0.93 (the cdac alone:
  0.9456). Cause: the comparator's input pair, 16/0.3 um, about 18 fF of input capacitance where
  the second attempt had 9.3 fF. The full scale shrinks to about +-0.83 V; the +-0.80 V inputs
  still convert on the line. The kick-cancelling capacitors (6.3 fF a side, docs/comparator.md)
  lower it further: the convert bench's endpoint gain 1.104 at tt gives alpha = 0.906 (CI run of
  2d74a70); the full scale is about +-0.815 V and the +-0.80 V inputs still convert (codes
  9 and 1014 at tt). Not fixed yet.
- **Plates below ground at the level shift (R24).** The convert bench's extremes reach
  -0.26 V on a top plate (tt, 0.23 to 0.26 V beyond the rail at the three corners). A copy of its
  deck with the plates written out (tt, the array's schematic before its extraction, the second conversion, -0.80 V input, 2026-12-25) shows
  the cause: at the clock's fall that ends D9, the shifted side's drivers open their vrefh gates
  before their vref switches close (break-before-make), and in that half nanosecond the
  comparator's reset pulls its inputs down. With every bottom plate of that side floating, the
  side's whole network (top plate, bottom plates, LSB node) has only its parasitics to ground and
  falls together by about 0.37 V (top from 0.12 to -0.26 V, bp7 from 0.45 to 0.08 V, the LSB node
  from 0.45 to 0.19 V), then rises as the vref switches close. Weak pair resets brought it to
  72 to 104 mV (CI run of 7d422a6). Fix: the drivers' move and the comparator's reset no longer
  share that edge: the reset waits about 3 ns for a delayed clock (docs/comparator.md), and
  capacitors from the reset clock to the inputs cancel part of the charge: 3.8 to 7.8 mV below
  ground (convert, signoff sim, 2026-12-25).


- **Trim bench refused its own carry figure.** The trim bench checks the confirming carry run's
  carry_error_lsb against the largest |width - 1| of the four widths it prints; at code 10 of the
  16-code sweep (make trim-carry-sweep, 2026-12-25) 0.296278 did not match the width 1.29628 to
  the bench's tolerance. Cause: ngspice's echo prints six significant digits, so a width near 1.3
  carries one digit fewer after the point than the error. Fix: the check takes that rounding
  (benches/trim.py).

- **Converter deck's operating point lost to KLU.** In the CI run of 4dec3fa (clean clone,
  2026-12-25) the convert deck at ss_cold gave no figures: with `.option klu` (taken in for about
  10 % less time) ngspice reported "singular matrix: check node xh.xcore.fn3", then gmin and source
  stepping failed and the transient operating point stopped with 'timestep too small'. Sparse 1.3
  converged on the same deck in every run before. Cause: the trim shunts' free plates, held at the
  operating point only by off switches and the 1 TOhm rshunt, are nearly singular rows that KLU's
  pivoting gives up on. Fix: KLU out of every deck (converter harness, power, kick and carry
  generators); the speed kept comes from xtrtol (docs/benches.md).

## Model (model/)
- **Offset steps read from the latch's split.** A first cut of the corner pattern read each
  one-sigma step's offset from lp - ln at a fixed time after the clock (one trial a step, taken
  as linear about the offset). The input pair's threshold step, a source in series with its gate
  that must move every common mode's offset alike, read 1.003 / 1.048 / 1.014 mV at 0.45 / 0.55 /
  0.66 V (tt, 2026-12-25): a spurious change as large as the latch's real ones. Cause: the split
  grows too fast for the 0.1 ns steps, and lp - ln at +-2 and +-8 mV was far from linear (ratio 2.1
  to 3.2 against 4). Fix: a bisection of 8 trials (12.5 uV) about the unstepped offset for each
  step and common mode (model/extract.py).
- **Kick read at the latch's split.** The kick's reference state (every plate at vrefh, zero
  input) read +0.31 mV (tt), and the other states' figures moved with it. Cause: at the split the
  regeneration has begun, and its own kick, whose sign follows the decision, is on the top plates.
  Fix: the differential averaged over stage 1's integration (the clock's rise to the latch's
  take-over), what the integrating stage sees.
- **Weights read with one top plate far from the other.** All P moves first, then all N moves,
  left the P top at 0.04 V while N's weights were read, and at ff_hot the two sides' alpha came
  out 0.914 and 0.910 (a P/N difference that is DNL at the D8 codes) though the circuit is
  symmetric. Fix: the single moves interleaved (P b7, N b7, P b6, ...) from both tops at 0.85 V,
  so that both descend together through the common modes a conversion meets (tt: 0.91614 and
  0.91597 against 0.91609 and 0.91563).
- **Kick deck stopped in samples.** The five plate states first ran as 70 ns cycles of one
  transient (one operating point), with the samplers' inputs on the level source: one sample of
  ten stopped with 'timestep too small' at the sampler's bootstrapped gate when the level stepped;
  with the inputs at vrefh, three of ten stopped at node vdd about 2.5 ns after the clock's fall,
  at the comparator's delayed reset edge (signoff sim model, tt, 2026-12-25). Fix: one 16 ns run
  a state from the operating point, ending before the clock falls (ten of ten ran).
- **Kick deck without a re-parse.** To save time, the kick deck's five states were set by altering
  their sources in one session instead of alterparam and reset (and the offsets deck's trials
  likewise). In the CI run of e6be166 (2026-12-25) sample 6's fourth state found no operating point:
  gmin and source stepping failed and the transient start stopped with 'timestep too small' at node
  vdd, so dnl, inl and the vrefh rows had no value there. Cause: without a reset ngspice starts each
  operating point from the last point of the run before, here with the latch split and the clock
  high. Fix: back to alterparam and reset for both decks; the ten samples ran.
- **Planted bridge fault not judged.** In the CI run of 2ae6c87 (2026-12-25) the bridge drawn at
  the unit's size (tests/faults/bridge_unit.patch) left the model's kick run at ss_cold stopped
  with 'timestep too small' at node vdd (10.5 ns, as the latch split), so that corner gave no
  SNDR and signoff did not count the fault as caught (the other two corners read 43 to 44 dB).
  Cause: vdd behind 10 Ohm with no capacitance, the latch's current edge on it. Fix: 10 pF of
  decoupling on vdd in the kick deck; the faulted array then reads 42.9 to 43.7 dB at the three
  corners and the unfaulted figures move by under 0.01 dB (signoff sim model, both, 2026-12-25).
- **Kick read as a probe (R38, R39).** The kick deck took the code-dependent offset from topp -
  topn averaged over stage 1's integration at five static states: at most 0.04 LSB at tt, where
  the running converter's D8 threshold moved by about 0.6 LSB. Cause: an offset that acts while
  stage 1 integrates (the clock-edge charge returned through the plates' unequal paths) is not
  the average of the tops' difference; only the decision shows it. Fix: each state's threshold
  found by the comparator's decision, a search of trials on the released tops' difference
  (model/extract.py thresholds(); docs/model.md, "The threshold runs").
- **Threshold runs from the operating point.** The first threshold runs started every node at the
  operating point and read D8's shift at tt as -1.27 mV (codes 255/256 0.35/1.83, against the
  closed-loop benches' 0.45/1.66). Cause: the comparator's tail node floats in reset; at the
  operating point it sits at 0.60 V, where the converter's last decision, 125 ns before, leaves
  it at 0.81 V. Fix: one whole clock cycle at each common mode first, and every trial started with
  the tail node held at the level it left (-0.99 mV; 0.48/1.66; scratch and signoff sim runs,
  tt, 2026-12-26).
