# Design review table

The project's own record of the faults found in the plan (shared design review, R1 to R13, and a
second review's cases), each with the test or run that shows it fixed, and its state. "CI" means
`make test` (pytest, then `signoff run signoff/elmtap.toml`); figures are in docs/benches.md with
the run that made them.

## First review (R1 to R13)

| id | fault | test or run that shows it | state |
|---|---|---|---|
| R1 | bit map off by one (nine moves for eight capacitors) | tests/test_logic.py: the synthesised netlist in Icarus against an ideal SAR computed from the input (floor(x + 512)), +100.5 LSB reads 612, 16 inputs; `convert` codes on transistors | logic: passing in CI; convert: run at tt (docs/benches.md), in CI at every corner |
| R2 | clipping near full scale; full scale is +-alpha*Vref | `convert` inputs within +-0.75 V, `agree` within +-0.80 V; alpha 0.9456 for the cdac alone (block run), 0.92 for the whole top node from the convert codes at tt (endpoint gain 1.084 code/LSB); gain before and after trim in the datasheet | benches in CI; alpha under the plan's 0.93 (pending: budget_alpha); datasheet not built (pending) |
| R3 | model gain is not the transistors' gain | `agree.code_diff_lsb` with +-0.80 V among 16 inputs | transistor codes printed by `agree`; the model is not built (pending) |
| R4 | code-dependent offset lands as DNL at 255/256 and 767/768 | comparator offset against common mode per matched pair (threshold and current factor), block runs; `model.dnl_lsb` over 10 samples | measured, over its budget at every corner (docs/comparator-attempts.md); model not built (pending) |
| R5 | first conversion after reset unjudged | `convert` starts cold (bootstrap capacitors at 0 V) and judges its first conversion; tests/test_logic.py: reset is a hold state (sample, valid low, no unknown output) and valid first rises 15 clock edges after the first track starts, whichever clock half the reset is released in | logic: passing; convert: in CI at every corner |
| R6 | level-shift-down drives plates below ground | level-shift-up variant built (spice/elmtap_core.sp, rtl/sar_logic.sv); `convert` at ff_hot; `comparator` at 0.72 V; own row `convert.cm_max_v` at most 0.70 V | in CI |
| R7 | off trim shunts float | every shunt switched between ground and a short to its LSB node (spice/cdac.sp); `carry` after conversions of each sign | in CI at every corner (schematic; the extracted array comes with the layout, pending) |
| R8 | trim applied asynchronously | trim registered at the start of track (rtl/sar_logic.sv); tests/test_logic.py changes the trim pins in the middle of each conversion and checks the code used and that trim never changes outside track | passing in CI |
| R9 | comparator input charge bows the transfer | comparator input capacitance 17.9 to 18.7 fF over 0 to 0.9 V (block run, tt, third attempt), a quadratic part of about 0.1 LSB of bow on the 0.43 pF top plate (estimate from the end points); `agree` codes at tt lie on one line within +-0.54 LSB, the +-0.80 V inputs included (docs/benches.md); the model's alpha(V) | measured on transistors; model not built (pending) |
| R10 | bootstrapped gate above 1.5 V to the held plate | pre-track plain-VDD step in spice/sampler.sp; own row `sampler_stress` (stiff 50 Ohm + 10 pF source, 237 kHz), at most 1.5 V at every corner | in CI |
| R11 | CI time under-estimated | every bench's wall and core minutes measured, docs/benches.md | recorded |
| R12 | logic power under-budgeted | flag pairs clock-gated by latch-and-gate, output code in latches loaded once a conversion (rtl/sar_logic.sv); `power` prints the logic's share | in CI at tt |
| R13 | hold droop of a wide off switch | three minimum switches in series with held inner nodes (spice/sampler.sp): 0.19 mV at most over 1.44 us at ff_hot (block run); `convert` and `carry` at ff_hot | in CI; the model's droop parameter not built (pending) |

## Second review (cases found by reading the plan)

| case | finding, in short | what was done | state |
|---|---|---|---|
| 1 | The corner "3 sigma pattern" from threshold steps on the input pair gives no code dependence: a threshold step is a series voltage, equal at 0.45 and 0.70 V. The change comes from current-factor mismatch and from later-stage mismatch over a common-mode-dependent stage-1 gain. | Held: the comparator block runs found the input pair's threshold step moving the offset change by under 0.01 mV, the latch's and hold devices' by 0.2 to 30 mV. The rule for the model (not built): at each corner, 1-sigma steps of threshold and current factor on every matched pair of the comparator, latch included; each pair's offset change between decision common modes, combined root-sum-square, times 3. Written into model/README.md. | not built yet; listed in signoff/pending |
| 2 | DNL depends on vrefh being exactly vref/2: widths of codes 767/768 are 1 +- 255e LSB for vrefh = (vref/2)(1 + e); trim cannot correct it; every bench supplies an exact half. | Held (the analysis follows from the bit map: the shifted side moves by vref - vrefh, the other by vrefh). Stated at the top-level ports (spice/elmtap_core.sp, spice/elmtap.sp); the permitted error, its share of the DNL budget and the model's DNL and INL at both limits come with the model and datasheet (model/README.md). | not built yet; listed in signoff/pending |
| 3 | The highest common mode is measured with the inputs at 0.45 V, not at the 0.475 V the plan allows. | `convert` runs two of its four DC inputs at 0.475 V and two at 0.425 V common mode and judges `cm_max_v` on the 0.475 V ones; the `comparator` bench sits at 0.72 V, above the highest found. | fixed, in CI |

## Review of the first landing (R14 to R29)

Findings of the review held on the first landing (shared design review, its last table), each
with what was done, the test or run that shows it, and its state. Figures are from the schematic
unless a line says "extracted"; the runs are named in docs/benches.md.

| id | finding, in short | what was done | test or run that shows it | state |
|---|---|---|---|---|
