# Benches: figures and run times

Unless a line says otherwise, every figure here is from the CI run of 2026-12-25 on a clean clone
of commit 7d422a6 (`.ci/run`, 08:35 to 09:01 UTC, this machine: 8 cores, ngspice 45, one thread
a run): `signoff run signoff/cdac.toml` (SIGNOFF PASS) and `signoff run signoff/elmtap.toml`,
tables in build/signoff/NAME/spec/. In the models configuration the capacitor array is the
extracted layout (Magic, capacitance only) and every other block its schematic with the kit's
cparasitic wire estimates: "extracted array" below. The array's own configuration simulates the
extracted array alone. The power bench of that run did not finish (see Power); its figure is
from the run named there.

## Figures

| bench | corner | figures | row |
|---|---|---|---|
| comparator | ss_cold | delay_ns 7.72 (CM 0.72 V, 0.5 LSB, both signs) | comparator_delay, at most 8 ns: met |
| comparator_cold | ss_cold | cold_delay_ns 6.41 (well bias from vdd, decision at 1 us) | cold_delay, at most 8 ns: met |
| comparator_offset | tt, 10 samples | offset_change_lsb 0.006 to 0.124 | offset_change, at most 0.2 LSB: met |
| convert | tt | fit_error_lsb 0.56, cm_swing_mv 209.7, cm_max_v 0.703, rail_excursion_mv 98.1 (top plates -0.098 to 0.911 V, LSB nodes 0.033 to 1.042 V), endpoint gain 1.089; codes 703, 16, 1007, 78, 927, 505 for +0.31, -0.80, +0.80, -0.70, +0.67, -0.01 V | function_corners, cm_swing: met; cm_max (0.70 V), rail_excursion (50 mV): missed |
| convert | ss_cold | fit_error_lsb 0.60, cm_swing_mv 209.2, cm_max_v 0.701, rail_excursion_mv 103.6, endpoint gain 1.082; codes 702, 19, 1004, 80, 924, 505 | as at tt |
| convert | ff_hot | fit_error_lsb 0.47, cm_swing_mv 209.5, cm_max_v 0.707, rail_excursion_mv 72.2, endpoint gain 1.098; codes 705, 12, 1011, 74, 930, 505 | as at tt |
| sine | tt, parts 1 / 2 | fit_error_lsb 0.26 / 0.88 | function_typical, at most 2 LSB: met |
| carry | tt / ss_cold / ff_hot | carry_error_lsb 0.096 / 0.145 / 0.278 (widths of codes 64, 959, 63, 960: 0.961 0.943 1.084 1.096 / 0.855 0.855 0.942 0.955 / 1.123 1.107 1.263 1.278) | carry, at most 0.5 LSB: met; design target 0.2 LSB missed at ff_hot |
| cdac_carry (array alone) | tt / ss_cold / ff_hot | carry_error_lsb 0.004 / 0.111 / 0.143 at code 8 | cdac_carry, at most 0.2 LSB: met |
| weights | tt, 10 samples | needed code 4.26 to 7.66 over both sides (a straight line through codes 0 and 15, LSB nodes left floating; see below for the committed deck: 6.94 to 9.87); sigma of the P side's carry error at code 0: 0.059 LSB (committed deck 0.093) | trim_room_low (>= 2), trim_room_high (<= 13), weights_drawn (>= 0.01): met |
| kick | tt / ss_cold / ff_hot | kick_lsb 0.150 / 0.073 / 0.280; dcm_max_v 0.704 / 0.701 / 0.708 | kick, at most 0.1 LSB: missed at tt and ff_hot; kick_cm, at most 0.72 V: met |
| sampler_stress | tt / ss_cold / ff_hot; ss_cold at 1.32 V | max_pair_v 1.350 / 1.360 / 1.390; 1.434 | sampler_stress, sampler_stress_ss_hv, at most 1.5 V: met |
| sampler_droop | tt / ss_cold / ff_hot | droop_lsb 0.0037 / 0.0032 / 0.083 | sampler_droop, at most 0.25 LSB: met |
| agree | tt, parts 1..4 | transistor codes printed (the model is not built) | model_agreement: not measured |

The weights bench's needed code was then taken from a straight line through codes 0 and 15; the
bank is not that straight (its smallest shunt's step is 13 % short), and the deck now takes the
zero crossing on the line through the committed code and the code on the other side of it. With
that change alone (`signoff sim signoff/elmtap.toml weights --corner tt -j 5`, 2026-12-25, 10
samples, extracted array) the needed codes were 7.28 to 8.89 and the carry error at code 15
spread far more than at code 0 (sigma 0.38 and 0.50 LSB on P and N against 0.06 and 0.08; values
0.78 to 2.40 LSB). Cause: the deck left its LSB nodes on 100 GOhm to vref/2, so their operating
point was set by the off switches' picoamperes: 0.41 V at code 0, 0.39 V at code 8 and 0.03 to
0.07 V at code 15, where all four transmission gates are off. The LSB bits' move then took the
node to -0.36 V at code 15 (nominal sample), the off devices' sources went below their gates and
the junctions forward, and the charge lost depended on each sample's thresholds. Its nominal
code-15 errors (+0.947 / +0.972) were 0.29 LSB above cdac_carry's (+0.660 / +0.659). The same
fault was met and mended in the carry bench before (docs/failures.md, cdac).

The committed deck holds each LSB node at vref/2 by a transmission gate of the kit's devices until
4 ns, as the sampler does in tracking and as cdac_carry does, and feeds vdd through 50 Ohm and the
trim gates through 1 kOhm. `signoff sim signoff/elmtap.toml weights --corner tt -j 2`,
2026-12-25, 10 samples, extracted array: carry error at code 0 -1.010 to -0.723 (P, sigma 0.093)
and -0.927 to -0.717 (N, sigma 0.067); at code 15 +0.484 to +0.760 (P, sigma 0.089) and +0.562
to +0.761 (N, sigma 0.064); at code 8 -0.176 to +0.110; needed codes 6.94 to 9.87 over both sides
(needed_code_low 6.94, needed_code_high 9.87, rows met); weights_drawn 0.093 LSB. The spread at
code 15 is now that of code 0. Without mismatch (`make trim-sweep`) it reads -0.826 / -0.827,
+0.004 / +0.002 and +0.660 / +0.659 LSB at codes 0, 8 and 15, cdac_carry's figures at tt to 1e-4.
The samples are other draws than before: the hold's four devices come before the array in the
netlist, and the draws follow the netlist's order.

The sampling rows with samples = 10 run at the typical corner only (signoff draws mismatch there).
The comparator's offset change at the other corners was run once while designing:
`signoff sim signoff/elmtap.toml comparator_offset --corner ss_cold,ff_hot -j 2`, 2026-12-25,
0.015 to 0.178 LSB at ss_cold and 0.012 to 0.109 LSB at ff_hot over 10 samples each.

The endpoint gain is above 1 because the array's top-plate parasitic scales every DAC step by
alpha and not the sampled input: a code step is alpha*LSB of input, and the converter's own full
scale is +-alpha*Vref (R2): alpha = 1/1.089 = 0.918 at tt on the extracted array.

Crossings: docs/crossings.md. Block figures from the runs made while designing are in each
block's note (docs/sampler.md, docs/comparator.md, docs/driver.md, docs/cdac.md, docs/layout.md).

## Power

From the CI run of 2026-12-25 on a clean clone of commit cee1c35 (`.ci/run`, 09:15 to 09:42 UTC,
exit 0; its other figures equal the run above to the digits shown): power_uw 11.49 at tt, one
whole conversion at +0.30 V: vdd core 2.09, vref 0.155, vrefh 0.022, the logic with its 29 output
buffers 9.22 uW (80 %). Row power (at most 20 uW): met; power_stretch (10 uW): missed. The deck
puts 1 fF from every node to ground (cshunt): without it the run stopped with 'timestep too
small' at node vref (the run above, 1.13 us); the 1 fF adds to the logic's switching power, whose
netlist has no wire loads of its own, so the figure errs high (docs/failures.md).

## Run times (R11)

From the same CI run: each run is one ngspice process on one core, so its core minutes equal its
wall minutes (the run folder's deck to its log's last write). The whole `.ci/run` took 26.2
minutes wall and 172 core minutes (time's user figure; the run of cee1c35 26.5 and 172), of which the array's configuration
(DRC, LVS, extraction, its row and its planted fault) about 4 minutes wall.

| bench | runs (corners x parts or samples) | wall minutes a run | core minutes |
|---|---|---|---|
| comparator, comparator_cold | 1 + 1 (ss_cold) | 0.1 | 0.2 |
| comparator_offset | 10 samples (tt) | 0.5 | 5 |
| sampler_stress | 4 | 0.8 | 3.2 |
| sampler_droop | 3 | 0.2 | 0.6 |
| weights | 10 samples (tt) | 2.1 to 2.7 (now about 0.3: see below) | 24 (now about 3) |
| kick | 3 | 5.0 to 5.3 | 15.5 |
| carry | 3 | 5.7 to 6.0 | 17.6 |
| convert | 3 | 13.2 to 13.7 | 40.2 |
| sine | 1 x 2 | 9.2 | 18.4 |
| agree | 1 x 4 | 9.2 to 9.8 | 37.8 |
| power | 1 (run of cee1c35) | 8.1 | 8.1 |
| total | 42 | longest 13.7 | about 172 |

Limits: at most 200 core minutes and no run over 25 minutes on 8 cores. No run exceeded 25 minutes. The
last CI run (clean clone of f449cfc, 10:24 to 10:55 UTC, exit 0, the same figures) took 31.1
minutes wall and 205 core minutes, over the 30-minute aim and the 200 core-minute cap (listed in
signoff/pending: ci_time); the two before it took 26.2 and 26.5 minutes, 172 core minutes each. The transistor runs
take 1 ns as their largest step (`.tran 1n`).

The weights bench was shortened after that run (not yet measured in CI): its LSB nodes held at
vref/2 until 4 ns, moves at 10, 25, 40 and 55 ns read 10 ns after each edge (67 ns a code against
170; the figures at 5, 10 and 25 ns after the edges agree to 1e-4 LSB in a work copy of the deck,
tt, no mismatch), and `.option itl1=500`: at code 0 the operating point needs 109 Newton
iterations at the deck's tolerances, and with the default 100 it fell through gmin and source
stepping to a transient operating point of 90 s, which was most of each sample's time. `signoff
sim signoff/elmtap.toml weights --corner tt -j 2`, 2026-12-25, 10 samples: 1.6 minutes wall,
3.1 core minutes (time's user figure) against 24.
