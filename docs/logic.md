# SAR logic (rtl/sar_logic.sv): bench, flow, power

The logic's cycle table, reset and bit map are in the header of rtl/sar_logic.sv. It is
synthesised by flow/synth.tcl (Yosys, sg13g2_stdcell, typical Liberty) into build/logic/sar_logic.v,
which every bench simulates: the logic bench and the stock flow below, d_cosim in the convert,
sine and agree benches, and the power bench through its SPICE netlist (flow/netlist_spice.py).

## Clocking (R12, R20)

- The cycle count `cyc` is in Gray code: one bit moves a cycle, so its decodes switch less than
  a binary count's (they may change only while clk is high, where no gate passes them).
  Each of its four flops is clocked through `clk | ~up_k`, up_k being that bit's toggle condition
  for counting up: it sees only the rising edges at which it toggles, one flop a cycle in all.
  up_k moves just after a rising edge, while clk is high, so the gate makes no edge.
- Every flop that changes on a falling edge (sample, comp_en, load_en and valid; the nine plate
  flags `taken`; the trim register) is clocked through `~clk & en`, where en is a decode of the
  count. The count moves on rising edges, so en is steady through every low half and the gate
  cannot glitch: no enable latch is needed. The control flops see the falling edges of cycles 3,
  13, 14 and 15, each flag those of its own decision cycle and of cycle 14 (the return), the trim
  register that of cycle 1 (in track).
- The reset synchroniser's two flops are clocked through `~clk | rst_q`: only while the logic is
  held. rst_q rises just after a falling edge, while ~clk is high, so the gate makes no edge; the
  assertion of rst_n clears rst_q at once.
- Each decision is held by one latch (R20), open in the high half of its own cycle through
  `clk & sel_j`, sel_j being made of the flags, which move on falling edges. The output code sits in
  ten latches open in the high half of cycle 14 (`clk & load_en`).
- Every clock gate fed by a count decode or by rst_q is an instantiated kit cell (sg13g2_nor2b_1 or
  sg13g2_nand2b_1) with clk on one input and one enable net on the other, so that synthesis cannot
  fold a decode into a clock net. sg13g2_lgcp_1 is dont_use in the flow's platform and is not used.

Synthesis (flow/synth.tcl, `make synth`): 23 sg13g2_dfrbpq_1, 20 sg13g2_dlhq_1, 153 cells,
2676 um2 (build/logic/stat.txt; the first version had 23 flops and 30 latches, 2970 um2).
Internal vectors are split into single nets (splitnets), whose names the flow's SPEF keeps.

## Logic bench (`logic`, benches/logic/)

benches/logic/logic.sh synthesises rtl/ of the tree it runs in with flow/synth.tcl into
$SIGNOFF_DIR/logic (so a planted fault's copy is synthesised afresh), makes the run-time copy of
the kit's cell models without their specify blocks, compiles benches/logic/tb_logic.sv with
Icarus and runs it. It exits non-zero when synthesis or Icarus fails or the bench does not reach
its end (a watchdog of 50 000 clock cycles).

The comparator is a behavioural model deciding from the array's charge balance, computed from the
sampled input and the logic's own plate outputs (`diff = x + 256 (shift_p - shift_n) - sum 2^k
(dn_p[k] - dn_n[k])`), 0.5 to 8 ns after comp_clk rises (fixed-seed delays), holding through reset.
The expected code is an ideal SAR's, from the input alone.

| part | cases |
|---|---|
| codes | every code 0..1023 twice, at fixed-seed fractions 0.05 to 0.95 LSB above the code's lower edge; four inputs at and beyond both ends (-600, -512.3, +511.7, +600 LSB): 2052 conversions back to back |
| trim (R8) | each conversion: one trim code on the pins through its track, another set at a fixed-seed decision cycle (1 to 10); the conversion must carry the track's code, and trim must change only while tracking |
| reset (R5) | rst_n asserted at power-up and 15 times in the middle of conversions (decision cycles in each half, the comparator deciding, the load cycle, just after valid, track, 1.5 ns before D0's falling edge, eight at fixed-seed times), held 3 to 4 cycles, released in either half of the clock; then one conversion each |
| throughout | sample_b = ~sample, trim_b = ~trim; no plate pair both lowered; no flag while tracking; exactly one plate of each pair moved after the ten decisions; each flag rises at most once a conversion; ten comparator clocks a conversion; valid high one clock period; data steady while valid is high |

In reset it checks the hold state in every half cycle: sample low, sample_b high, comp_clk low,
every flag low, valid low, data 0, trim 8. After release, the first valid must come 15 rising edges
after the first track begins, with a correct code. Any x or z on any output, from 1 ns after the
first assertion of rst_n, at either clock edge or 30 ns after it, counts in `unknown_outputs`;
every other mismatch counts in `failures`.

R20 (one storage element a decision) is a property of the netlist, not of a zero-delay
simulation: tests/test_logic.py counts the storage cells fed by comp_p (ten) and shows that the
count sees a pair of flops. The bench checks its consequence, one plate of each pair moved.

The bench's own reach was tried on patched copies of the first version of the RTL (scratch runs,
2026-12-25): a trim register taken outside the track (caught: trim changed outside tracking),
the level shift applied to both sides (caught: codes and pair moves), a counter reset value one
off (caught: first valid not 15 edges after the track), decision latches without reset (caught:
unknown_outputs 62).

Planted fault: tests/faults/logic_trim_late.patch enables the trim register's clock gate in
cycle 14 instead of cycle 1, so trim is taken with valid, a cycle before the track. The [[fault]]
entry expects spec:logic_bench to fail; on a patched copy of the final RTL the bench gave
failures = 4794 (every conversion: trim changed outside tracking, trim not the track's code;
benches/logic/logic.sh on a copy, 2026-12-25; `signoff run` was not run here). The bench
synthesises rtl/ inside its own run, so the patched RTL is what it simulates.

## Stock flow (`flow`, flow/flow.sh, flow/sar_logic.sdc)

flow/flow.sh synthesises rtl/ with flow/synth.tcl into $SIGNOFF_DIR/flow/synth and hands the
netlist to ORFS ($FLOW_HOME, platform ihp-sg13g2) as SYNTH_NETLIST_FILES, so the flow places and
routes the netlist the benches simulate. Everything runs in $SIGNOFF_DIR/flow (WORK_HOME);
nothing is written into $FLOW_HOME. It runs to the flow's final report (6_final.odb and the
OpenRCX extraction 6_final.spef); no fill, no GDS, no LVS (`make lvs` fails as installed).
Settings, from `signoff help closing`: CORNERS = slow fast, HOLD_SLACK_MARGIN 0.1 ns,
CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100, tracks at 0.48 um (x) and 0.42 um (y) on Metal1 to
Metal5 with a global routing adjustment of 0.3, SKIP_CTS_REPAIR_TIMING = 1 with the SDC sourced
again after the tree (set ::clock_tree_built 1) before repair_timing_helper and
detailed_placement; CORE_UTILIZATION 40, PLACE_DENSITY 0.60, NUM_CORES 2.

flow/flow_sta.tcl then reads 6_final.odb, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty as two corners, the SDC with clocks propagated, and 6_final.spef (one extraction for
both corners), sets a 5 % derate early and late on cells and nets, and writes every endpoint's
worst setup and hold path at each corner. flow/slack.py reads them: setup_slack_ns and
hold_slack_ns are the worst over both corners and every check (registers, latches, clock gates,
recovery and removal, ports). OpenSTA reports slack 0 for a latch that borrows time; for those the
margin counted is the borrow left before the latch closes (max time borrow less actual borrow).
route_violations is the detailed router's last count. A SPEF line that matches no net, a missing
report or an unreadable path stops the script with an error.

### SDC (flow/sar_logic.sdc)

- clk: 125 ns, 1 ns input transition, 0.1 ns uncertainty; propagated once the tree is built.
  The falling-edge flops, gated clocks and latches are timed through the gates from clk's own
  edges; OpenSTA checks each gate's enable against clk (gating setup and hold).
- comp_p, comp_n: input delay from comp_clk at the logic's port (`-reference_pin`), at most
  8.5 ns (the comparator decides within 8 ns of its clock's rise at ss_cold, plus 0.5 ns for
  comp_clk's buffer and the route back), at least 0.3 ns (its SR latch changes only after the
  clock rises). The decision latches are open in the high half and close on the fall.
- Outputs to the analog (sample, sample_b, comp_clk, shift, dn, trim, trim_b): 15 fF each (one
  sg13g2_buf_2 and a route); they must arrive within 5 ns of the falling edge that launches them
  (output delay 57.5 ns before the next rising edge; the array settles in the low half and the
  drivers take up to 30 ns of it); no earliest time.
- Outputs to the host (data, valid): 5 fF, 20 % of the period before the rising edge at which the
  host takes data while valid is high; no hold beyond its edge.
- rst_n and trim_in: asynchronous (reset asserted at once and released through the synchroniser;
  trim static and taken once a conversion): a one-period bound (set_max_delay
  -ignore_clock_latency) and no hold check.

### R28: the output latches' close against the flags' clear

The output latches close on the falling edge of cycle 14, as load (clk & load_en) falls, and the
same edge clears the flags through their gated clocks. Their D is the decision latches, not the
flags: the code can move on that edge only if a decision latch opens, and a decision latch opens
only through clk & sel_j, sel_j made of the flags. So R28 is judged in flow_hold by two kinds of
check, both at the slow and the fast corner with the 5 % derate: the gating hold check of those
gates (after clk's fall reaches the gate, the flags' clear must come later: the flag flop's gated
clock and clock-to-Q against the clock's own path to the gate), and the output latches' hold
check against the decision latches. From the routed database of the final flow run below
(scratch report_checks -from the flag flops and -from the decision latches on that database,
2026-12-25):

| check | slow | fast |
|---|---|---|
| gating hold at the decision latches' gates, from the flags' clear | 0.37 ns | 0.09 ns |
| output latches' D from the decision latches (hold) | 62.92 ns | 62.67 ns |

The decisions cannot reach the output latches at that edge (they change a cycle later at the
earliest), so the race that remains is the gating check, and it is the design's worst hold
(hold_slack_ns): met, but by 0.09 ns at the fast corner, held by the flow's hold repair
(HOLD_SLACK_MARGIN 0.1 ns) rather than by construction.

## Figures

Final RTL (this commit's rtl/sar_logic.sv), 2026-12-25, this machine:

| bench | command | figures | rows |
|---|---|---|---|
| logic | signoff sim signoff/elmtap.toml logic --corner tt | conversions 2069, failures 0, unknown_outputs 0 (3 s) | logic_bench, logic_reset: met |
| flow | signoff sim signoff/elmtap.toml flow --corner tt | route_violations 0; setup slack 2.86 ns slow, 4.04 ns fast; hold slack 0.37 ns slow, 0.09 ns fast (1.1 to 1.4 min wall) | flow_route, flow_setup (2.86), flow_hold (0.09): met |
| power | signoff sim signoff/elmtap.toml power --corner tt | power_uw 7.288: core 2.225, vref 0.255, vrefh 0.109, logic with its 29 buffers 4.699 (64 %) | power (20 uW), power_stretch (10 uW): met |
| convert | signoff sim signoff/elmtap.toml convert --corner tt | fit_error_lsb 0.71, cm_swing_mv 206.8, cm_max_v 0.683, rail_excursion_mv 3.8, endpoint gain 1.104; codes 706, 9, 1014, 72, 933, 505 for +0.31, -0.80, +0.80, -0.70, +0.67, -0.01 V, the first from a cold start (19 min wall beside other runs; attempt 1's netlist gave the same figures) | function_corners, cm_swing, cm_max, rail_excursion: met at tt |

The worst setup path is comp_clk's enable to its port (5 ns allowed after the falling edge); the
worst hold is the gating check above. The flow's netlist adds port buffers, clock buffers and hold
buffers to the synthesised one; the benches simulate the synthesised netlist without them.

## Power (R12)

The power bench (benches/power.sp) runs the whole converter on transistors (the array extracted,
the other blocks' schematics), the logic as its synthesised netlist on the kit's cells, its 29
sg13g2_buf_2 output buffers with it on their own supply (logic_uw), one whole conversion at
+0.30 V at tt, 1 fF on every node. Each attempt and the run that made it (2026-12-25):

| attempt | logic_uw (logic and buffers) | power_uw | run |
|---|---|---|---|
| first version: 23 flops and 30 latches; ten flops on the free-running clock (counter, control flops, reset synchroniser), ten latch-and-gate enable latches clocked every cycle | 8.961 | 11.543 | signoff sim power --corner tt on main's RTL (c78fc76) |
| 1: enables decoded from the count without latches (flags; trim at the falling edge of cycle 1), control flops clocked only at the four edges where they change, reset synchroniser clocked only in reset, binary counter bits clocked only when they toggle: 23 flops, 20 latches | 4.973 | 7.568 | signoff sim power --corner tt, commit d4dfbc4, and again on c6eae6d (nets renamed only): equal to the digits shown |
| 1, split | logic 4.461, buffers 0.512 | 7.055 without the buffers' share (the same conversion) | scratch copy of the power deck with the buffers on a supply of their own, attempt 1's netlist |
| 2: 1 with the count in Gray code and the decision latches opened through comp_clk (ten pulses a conversion) instead of clk | no figure: 'timestep too small' at 1.56 us, node vref | - | signoff sim power --corner tt, not committed |
| 3: 1 with the decision latches opened through comp_clk only | 5.062 | 7.657 | scratch copy of the power deck with that netlist: more than 1, not taken |
| 4: 1 with the count in Gray code (final) | 4.699 | 7.288 | scratch copy of the power deck, then signoff sim power --corner tt on the final RTL: equal |

Against the plan (architecture, Budgets): 4 uW for the logic and 1 uW for its clock input and
buffers. From attempt 1's split, the buffers take 0.51 uW (most of it the charge of their loads:
the drivers', samplers' and comparator's inputs and the lines' estimated wire), so the final
logic is about 4.19 uW, 0.2 uW over its share; logic and buffers together, 4.70 uW, are within
the 5 uW of both shares. The clock input's own power (the clk net, driven from the bench's source
through 100 Ohm) is not in any measured supply. The buffers were not resized: a buffer's own
share is small beside its load's, which resizing does not change. The power bench's convergence
moves with the netlist (attempt 2 stopped; docs/failures.md, power bench convergence): each
change to the logic needs that bench rerun.

## CI time

Runs added, each on this machine (2026-12-25): the logic bench, one run of 3 s (0.05 core
minutes); the flow, one run of 1.4 minutes wall with NUM_CORES 2, user and system time 1.7
minutes (1.7 core minutes); the planted fault logic_trim_late, one run of the logic bench on the
patched copy (0.05 core minutes). About 1.8 core minutes in all. The power bench keeps its one
run (8.1 minutes in the last CI run; 10 to 11 minutes here, beside other runs).
