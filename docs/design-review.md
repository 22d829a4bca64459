# Design review table

The project's own record of the faults found in the plan (shared design review, R1 to R13, and a
second review's cases), each with the test or run that shows it fixed, and its state. "CI" means
`make test` (pytest, then `signoff run signoff/elmtap.toml`); figures are in docs/benches.md with
the run that made them.

## First review (R1 to R13)

| id | fault | test or run that shows it | state |
|---|---|---|---|
| R1 | bit map off by one (nine moves for eight capacitors) | tests/test_logic.py: the synthesised netlist in Icarus against an ideal SAR computed from the input (floor(x + 512)), +100.5 LSB reads 612, 16 inputs; `convert` codes on transistors | logic: passing in CI; convert: run at tt (docs/benches.md), in CI at every corner |
| R2 | clipping near full scale; full scale is +-alpha*Vref | `convert` inputs within +-0.75 V, `agree` within +-0.80 V; alpha 0.9456 for the cdac alone (block run), 0.904 for the whole top node at tt from the convert codes (endpoint gain 1.1063, CI run of e109437), 0.920 from the model's extraction (each side's weights on its own top); the model's SNDR in dBFS against the converter's own full scale; gain and offset before and after trim in docs/datasheet.md | benches in CI; alpha under the plan's 0.93 (pending: budget_alpha) |
| R3 | model gain is not the transistors' gain | `agree.code_diff_lsb`: the model's codes (its parameters from its own short tt runs inside each agree run) against the transistors' at 16 inputs, +-0.80 V among them (model/agree.py) | in CI; 1 / 1 / 1 / 0 LSB over the four parts (signoff sim agree, 2026-12-25): met at its limit, the model one code steeper at +-0.55 V and beyond |
| R4 | code-dependent offset lands as DNL at 255/256 and 767/768 | comparator offset against common mode per matched pair (threshold and current factor), block runs; the model takes each sample's own offsets at each decision's common mode; `model.dnl_lsb` over 10 samples | in CI: dnl at most 0.395 LSB over the samples (signoff sim model, 2026-12-25); the corner pattern 0.169 / 0.200 / 0.213 LSB at tt / ss_cold / ff_hot against its 0.2 budget (pending: budget_offset_change) |
| R5 | first conversion after reset unjudged | `convert` starts cold (bootstrap capacitors at 0 V) and judges its first conversion; tests/test_logic.py: reset is a hold state (sample, valid low, no unknown output) and valid first rises 15 clock edges after the first track starts, whichever clock half the reset is released in | logic: passing; convert: in CI at every corner |
| R6 | level-shift-down drives plates below ground | level-shift-up variant built (spice/elmtap_core.sp, rtl/sar_logic.sv); `convert` at ff_hot; `comparator` at 0.72 V; own row `convert.cm_max_v` at most 0.70 V | in CI |
| R7 | off trim shunts float | every shunt switched between ground and a short to its LSB node (spice/cdac.sp); `carry` after conversions of each sign | in CI at every corner (schematic; the extracted array comes with the layout, pending) |
| R8 | trim applied asynchronously | trim registered at the falling edge of cycle 1, in track (rtl/sar_logic.sv); tests/test_logic.py and the logic bench change the pins mid-conversion and check the code used and that trim changes only while tracking; planted fault tests/faults/logic_trim_late.patch must fail logic_bench | in CI |
| R9 | comparator input charge bows the transfer | comparator input capacitance 17.9 to 18.7 fF over 0 to 0.9 V (block run, tt, third attempt); `agree` codes at tt lie on one line within +-0.54 LSB, the +-0.80 V inputs included (docs/benches.md); the model's alpha(V) from b7's step at five top levels on the whole top node | in CI; the model's bow +0.02 / +0.11 / -0.02 % at tt / ss_cold / ff_hot (signoff sim model, 2026-12-25) |
| R10 | bootstrapped gate above 1.5 V to the held plate | pre-track plain-VDD step in spice/sampler.sp; own row `sampler_stress` (stiff 50 Ohm + 10 pF source, 237 kHz), at most 1.5 V at every corner | in CI |
| R11 | CI time under-estimated | every bench's wall and core minutes measured, docs/benches.md | recorded |
| R12 | logic power under-budgeted | no enable latches (clock gates driven from the Gray-coded cycle count), control flops and reset synchroniser gated, each count bit clocked only when it toggles (docs/logic.md); `power` prints the logic's share | in CI at tt: logic with its buffers 4.70 uW, whole converter 7.29 uW (signoff sim, 2026-12-25); the logic alone about 4.19 against 4 (pending: budget_logic_power) |
| R13 | hold droop of a wide off switch | first landing: three minimum switches in series with held inner nodes (0.19 mV at most over 1.44 us at ff_hot, block run); now a T-switch of two minimum devices (R14); `sampler_droop`, `convert` and `carry` at ff_hot; the model's droop against top-plate voltage and time (model/extract.py) | in CI |

## Second review (cases found by reading the plan)

| case | finding, in short | what was done | state |
|---|---|---|---|
| 1 | The corner "3 sigma pattern" from threshold steps on the input pair gives no code dependence: a threshold step is a series voltage, equal at 0.45 and 0.70 V. The change comes from current-factor mismatch and from later-stage mismatch over a common-mode-dependent stage-1 gain. | Held: the comparator block runs found the input pair's threshold step moving the offset change by under 0.01 mV, the latch's and hold devices' by 0.2 to 30 mV. The rule for the model: at each corner, 1-sigma steps of threshold and current factor on every matched pair of the comparator, latch included; each pair's offset change between decision common modes, combined root-sum-square, times 3. Written into model/README.md. | built: the model steps threshold and current factor on 10 pairs (latch, resets and output inverters included; the SR latch's four pairs moved no offset by more than 1e-8 V in one stepped run and are left out, docs/model.md) |
| 2 | DNL depends on vrefh being exactly vref/2: widths of codes 767/768 are 1 +- 255e LSB for vrefh = (vref/2)(1 + e); trim cannot correct it; every bench supplies an exact half. | Held (the analysis follows from the bit map: the shifted side moves by vref - vrefh, the other by vrefh). Stated at the top-level ports (spice/elmtap_core.sp, spice/elmtap.sp); the permitted error is vref/2 +- 0.25 mV, and the model's DNL and INL at both limits are own rows (R22). | built, in CI |
| 3 | The highest common mode is measured with the inputs at 0.45 V, not at the 0.475 V the plan allows. | `convert` runs two of its four DC inputs at 0.475 V and two at 0.425 V common mode and judges `cm_max_v` on the 0.475 V ones; the `comparator` bench sits at 0.72 V, above the highest found. | fixed, in CI |

## Review of the first landing (R14 to R29)

Findings of the review held on the first landing (shared design review, its last table), each
with what was done, the test or run that shows it, and its state. Figures are from the schematic
unless a line says "extracted"; the runs are named in docs/benches.md.

| id | finding, in short | what was done | test or run that shows it | state |
|---|---|---|---|---|
| R14 | hold droop on the shifted side | the sampler's switch is a T-switch, its middle node clamped to vrefh in hold, so after the level shift the top-side device never has a low source under a high top (spice/sampler.sp, docs/sampler.md) | `sampler_droop` (own row, at most 0.25 LSB, every corner; inputs 5 mV from either end and mid-scale, the shift applied to the lower input); `convert` converts -0.80 and +0.80 V at every corner | in CI: 0.0037 / 0.0032 / 0.083 LSB at tt / ss_cold / ff_hot (the first landing's stack: 1.09 LSB at ff_hot, block run) |
| R15 | carry at ff_hot from an unknown source | found: the sampler's hold droop (mended by R14) and, for about 0.1 LSB, leakage of the trim switches off the shifted side's LSB node at 0.88 V (3.3 nA against 0.6 to 2.3 nA on the other side; probe run at ff_hot, docs/sampler.md); the switches are not changed yet | `carry` at every corner on the extracted array; trim codes 0 and 15 at ff_hot recorded in docs/sampler.md (first landing's array: 0.834 and 0.829 LSB) | carry 0.096 / 0.145 / 0.278 LSB at tt / ss_cold / ff_hot, extracted array (CI run); the 0.2 LSB design target is not met at ff_hot (pending: carry_target_ff_hot) |
| R16 | convert judged two of four conversions | six inputs (+-0.80 V at the ends) giving every bit from D2 up both values; each conversion judged against the endpoint line of the others, so the extremes are judged too | tests/test_benches.py: the deck's own inputs with any bit D2..D9 stuck at 0 or 1 give more than 2 LSB, and pass with nothing stuck at gains 0.90 to 0.95 | in CI |
| R17 | sampler_stress drove sample_b ahead of sample | sample_b derived from sample through an sg13g2 inverter, as in the logic; the crossing ss, 1.32 V, 0 C kept as an own row | `sampler_stress` and `sampler_stress_ss_hv` (at = {vdd = [1.32]} on ss_cold), at most 1.5 V | in CI; block runs 1.350 / 1.360 / 1.390 V, 1.434 V at the crossing |
| R18 | carry loaded by a linear 5 fF | benches/carry.sp (written by benches/gen_carry.py) drives elmtap_core, with the clocked comparator on the top plates, in the logic's timing; each residue is read where the comparator's latch splits | `carry` at every corner; tests/test_benches.py checks the deck against its generator and the forced paths against the bit map | in CI |
| R19 | well bias settles in 600 ns from vdd | cold starts begin with the comparator's well at vdd (benches/converter_harness.sp); the bias settles within 1 us, decisions meet 8 ns from about 0.5 us (docs/comparator.md) | `comparator_cold` (own row cold_delay, at most 8 ns, ss_cold); `convert` judges the first conversion of each of its three runs from that start, at every corner | in CI; least reset time stated in docs/datasheet.md |
| R20 | two flops a decision | one latch a decision (rtl/sar_logic.sv) | tests/test_logic.py: ten storage elements sample the comparator in the synthesised netlist; the `logic` bench: exactly one plate of each pair moved, every code | in CI |
| R21 | top-to-LSB coupling adds to the bridge | grounded TopMetal1 shield between the top and LSB nets (layout/cdac.py); bridge resized after the first extraction (5.925 to 6.01 um; 5.99 um since b5's unit was trimmed to 5.68 um, docs/layout.md) | signoff/cdac.toml: DRC, LVS, extraction, row cdac_carry (at most 0.2 LSB at the committed code, every corner); planted fault tests/faults/cdac_shield.patch must fail it | in CI; extracted: 0.474 fF a side (bridge's own fringe 0.300, wiring 0.174 against 0.3) |
| R22 | vrefh error and P/N top-node difference are DNL | P and N mirrored in the layout: top nodes 16.034 and 16.080 fF (0.046 apart, extracted); vrefh tolerance vref/2 +- 0.25 mV stated at the ports (spice/elmtap_core.sp, docs/elmtap.md) and in docs/datasheet.md | extraction (docs/cdac.md); own rows dnl_vrefh_lo/hi and inl_vrefh_lo/hi (the model over the 10 samples at both limits) | in CI: at most 0.528 LSB DNL and 0.592 INL (signoff sim model, 2026-12-25); the routes between the array and the other blocks carry no estimated load yet (pending: route_loads) |
| R23 | code-dependent kick | PMOS cascodes between the comparator's pair and its integrating nodes; the driver's ground switch narrowed to 0.55 um to match the vref switch's hold resistance; 6.3 fF from the comparator's reset clock to each input; stage 1's integrating nodes held at vss until about 2 ns after the clock's rise (docs/comparator.md, docs/driver.md) | `kick` (own row, at most 0.1 LSB: the shift of a decision's threshold where the running converter's decision flips, D8 after each D9 outcome and the D0 edges beside them; thresholds bench, tt) and `carry_kick` (the same at the carry edges; carry bench, every corner) | in CI: carry_kick 0.0008 / 0.0009 / 0.0073 LSB at tt / ss_cold / ff_hot, kick 0.0005 LSB at tt (CI run of e109437, docs/benches.md) |
| R24 | plates below ground at the level shift | cause: the comparator's reset pulled the pair's charge out of the shifted side while its drivers' break-before-make left every bottom plate floating (docs/failures.md); the reset now waits about 3 ns behind the clock's fall, past that gap, and 6.3 fF from the reset clock to each input cancels part of the charge (docs/comparator.md) | `convert` prints the extremes of both top plates and LSB nodes; own row rail_excursion (at most 50 mV, every corner); `kick` prints them too | met: 3.8 / 7.8 / 4.3 mV at tt / ss_cold / ff_hot, extracted array (signoff sim, 2026-12-25; CI run: docs/benches.md); 98 / 104 / 72 mV before the delayed reset |
| R25 | weights read from the netlist carry no mismatch | benches/weights.sp simulates one array with its trim switches at codes 0, 15 and the committed code in each sample; the model simulates the weights in every run (model/extract.py) | own rows trim_room_low / trim_room_high (needed code 2..13, 10 samples, every corner) and weights_drawn (sigma of a carry error over the samples at least 0.01 LSB: zero if mismatch were not drawn); tests/test_model.py | in CI |
| R26 | a 16-code trim bench takes 64 minutes | the closed loop read once, at the committed code, inside the carry bench at tt; each code's errors from it, moved by the extracted array's change over the 16 codes in one ngspice session (benches/trim_weights.sp, alterparam and reset; benches/edge_bench.py, docs/trim.md) | row trim_code_change on `carry` at tt; tests/test_trim.py (the pick, garbled output) | in CI; code 8, code_change 0 (CI run of e109437; the closed loop's e_P -0.0085 and e_N +0.0063 LSB at code 8 in `make trim`'s run, docs/trim.md) |
| R27 | model CI time | each extraction one ngspice session with alterparam and short windows (model/extract.py); the threshold runs in one session a common mode, beside the offsets run (three ngspice runs a model run); agree takes its parameters from short tt runs | run times in docs/benches.md | measured: the model's 13 runs 2.5 to 3.3 minutes each, agree's model part about 2.5 minutes a part, in the CI run of e109437 (98.5 minutes for the whole CI, 560 CPU minutes; the aims of 45 and 300 are not met: pending ci_time) |
| R28 | output latches close as the flags clear | the code is read from the decision latches; the race left is the gating check of those latches' gates against the flags' clear (docs/logic.md) | `flow_hold` at the slow and fast corners, 5 % derate | in CI: 0.37 ns slow, 0.09 ns fast (signoff sim flow, 2026-12-25), held by the flow's hold repair: thin at the fast corner |
| R29 | cm_max read at the clock's 50 % rise | the convert, sine and agree benches read each decision's common mode where the latch splits (benches/read_conversions.ctl) | `convert.cm_max_v` (own row, at most 0.70 V, within the comparator bench's 0.72 V) | in CI: cm_max 0.682 V at every corner (CI run of e109437) |

## Review of stages 2 and 3: decision thresholds (R30, R38, R39)

| id | finding, in short | what was done | test or run that shows it | state |
|---|---|---|---|---|
| R30, R38, R39 | thresholds moved with plate state | comparator's stage 1 starts after the plates return its clock-edge charge (docs/comparator.md) | carry (every corner) and thresholds (tt) benches: edges where decisions flip; thresholds at ss_cold, ff_hot and both at two crossings outside CI | met: shifts at most 0.0073 LSB in CI, 0.037 at the crossings |
