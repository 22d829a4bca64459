# The converter's model (model/)

The behavioural model of Elmtap: the converter's equations (model/converter.py, in its
docstring) with every parameter taken from block simulations that the same sign-off run makes
of its own netlist, at its corner and, in a mismatch sample, with that sample's draw
(model/extract.py). The `model` command bench (model/bench.py) prints SNDR, DNL and INL for the
locked rows sndr, sndr_stretch, dnl and inl, DNL and INL at both limits of vrefh's tolerance for
the project's rows dnl_vrefh_lo/hi and inl_vrefh_lo/hi, and offset and gain before and after
trim. The agree bench's script (benches/agree_figures.py) runs the same extractions inside each
of its runs and compares the model's codes with the transistors' (model/agree.py). Rules the
model follows: model/README.md.

## Equations and their sources

- Charge redistribution on a floating top node (McCreary and Gray, "All-MOS charge
  redistribution analog-to-digital conversion techniques", IEEE JSSC 1975): each plate move dV
  puts C dV on the top; the top's voltage follows from the top node's whole capacitance. Here
  that capacitance is voltage dependent, C_T(v) = C_T(v0)(1 + a1 u + a2 u^2), u = v - 0.45 V, and
  the top solves F(V) - F(V0) = q with F(v) = u + a1 u^2/2 + a2 u^3/3: alpha(V) and the
  odd-order bow of R3 and R9 come from a1 and a2.
- The bridge and the trim bank: the LSB sub-array's weights on the top scale with the LSB node's
  capacitance; for a linear network 1/g(code) is linear in the shunts that are on, so four
  coefficients (one a shunt) carry the whole bank. The weights include both top plates (a plate
  on one side moves the other top a little, through the arrays' and the comparator's coupling).
- Switching: the level-shift-up monotonic scheme of shared/architecture.md (Conversion; the
  monotonic procedure of Liu et al., "A 10-bit 50-MS/s SAR ADC with a monotonic capacitor
  switching procedure", IEEE JSSC 2010, with the half-reference level shift), bit map as in
  docs/elmtap.md. vrefh = (vref/2)(1 + e) enters the moves themselves, so its error lands where
  the plan puts it (codes 255/256 and 767/768, widths 1 +- 255 e; tests/test_model.py).
- kT/C: each top's sampled noise kT/C_T, and each LSB node's kT/C_L through the bridge's ratio.
- Comparator noise: the first stage integrates the input over a window T; a white input-referred
  density S averaged over T has the variance S / (2 T) (the integration view of regenerative
  comparators, e.g. Nuzzo et al., "Noise analysis of regenerative comparators for reconfigurable
  ADC architectures", IEEE TCAS-I 2008). S from .noise, T from a transient: an estimate.
- Hold droop: the top's and the LSB node's drift in hold against voltage and time, interpolated;
  the LSB node's reaches the top through the bridge.
- Comparator offset at each decision's common mode; the kick as a code-dependent offset, linear
  in the share of each side's array whose plates sit at vref or at ground (plates at vrefh the
  reference), with a coefficient at 0.45 V and one at 0.66 V.

## Each parameter's extraction

One ngspice session a deck, alterparam and reset between its runs, short windows (R25, R27);
every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted array, the other
blocks' schematics). The decks are written into the run's folder.

| deck | circuit | gives |
|---|---|---|
| top_node | both samplers in hold, the array, both trim-switch banks, the comparator in reset; tops and LSB nodes set by ideal switches, plates from sources through 50 Ohm | each plate's step on both tops and on its LSB node (every run: a sample's capacitors are drawn only in simulation); the LSB sub-array at the committed code and the four codes one bit away (trim coefficients); a1, a2 from b7's step at five top levels 0.05..0.85 V; each top's and LSB node's capacitance from a test charge of 19 fC |
| offsets | the comparator as benches/comparator_offset.sp feeds it | its offset at 0.45 V (D9 and the late decisions) and 0.66 V (D8) by bisection (13 trials, 7 uV); at a corner, again for a one-sigma step of threshold (a source in series with the gate) and of current factor (W scaled by 1 + sigma) on the first device of each matched pair (pair, cascodes, both resets, latch feet, latch NMOS and PMOS, latch resets, output inverters), bisection of 7 trials (15.6 uV) about the unstepped offset; the integration window T |
| noise | the comparator held in evaluation, its integrating nodes held by 0 V sources | input-referred density at 100 MHz (Sparse 1.3, not KLU) |
| droop | three arrays, a sampler and a trim-switch bank a side, in hold, tops and LSB nodes at 0.02..0.88 V | drift at 0.2, 0.6, 1.0 and 1.4 us |
| kick | samplers, array, trim switches, the 18 drivers, the clocked comparator; one 16 ns run a state from the operating point | the change of topp - topn averaged over stage 1's integration (the clock's rise to the latch's take-over), zero input, plates in five states |

The corner pattern (model/README.md): the pair's change of offset between D8's common mode and
D9's, twice its first device's variance, combined root-sum-square over every step, times 3, added
at D8's common mode (positive; its sign only swaps which of the D8 codes is wide). The SR latch's
four pairs are left out: they act after the split and load neither lp nor ln; a run with them
stepped (tt, 2026-12-25, scratch) moved no offset by more than 1e-8 V. The input pair's threshold
is left out by the rule's own reason (a series source moves every offset alike). In a mismatch
sample the comparator's own offsets at the two common modes are used, and the sample is trimmed
first: the model converts the transitions at the 64j codes at each of the 16 codes and takes the
code with the smallest largest |DNL| of codes 64j - 1 and 64j, as production would from its
output codes. At a corner the committed code (trim/trim_code.sp) is held.

Figures: SNDR from 4096 samples of a coherent sine (1941 periods: 236.94 kHz at 500 kS/s) at
-1 dBFS of the converter's own full scale (512 of its average code steps, about +-0.81 V:
+-alpha Vref, R2), sampled and comparator noise drawn from a fixed seed; DNL and INL from a
noiseless ramp of 64 points a nominal LSB over the whole range (each transition refined by
bisection within its step), endpoint line through the first
and last transitions; offset is transition 512 against 0 V and gain the average code step over
1.8 V / 1024 (so about alpha).

## Figures

All from the model (its block simulations of the extracted array and the other blocks'
schematics): `signoff sim signoff/elmtap.toml model -j 2`, 2026-12-25, commit of the kick's
short runs (the three corners and the ten mismatch samples of the dnl and inl rows, at tt).

| run | SNDR dB | DNL / INL LSB | DNL at vrefh -0.25 / +0.25 mV | INL at -0.25 / +0.25 mV | trim code | DNL / INL before trim | offset LSB | gain |
|---|---|---|---|---|---|---|---|---|
| tt | 58.24 | 0.551 / 0.452 | 0.621 / 0.692 | 0.452 / 0.452 | 8 (held) | - | +0.002 | 0.9047 |
| ss_cold | 57.98 | 0.656 / 0.564 | 0.751 / 0.798 | 0.564 / 0.564 | 8 (held) | - | +0.002 | 0.9107 |
| ff_hot | 57.51 | 0.471 / 0.383 | 0.613 / 0.411 | 0.458 / 0.384 | 8 (held) | - | +0.002 | 0.8970 |
| tt, samples 1..10 | 57.41 to 59.02 | 0.192 to 0.395 / 0.260 to 0.592 | 0.247 to 0.475 / 0.251 to 0.528 | 0.260 to 0.591 / 0.293 to 0.592 | 9 to 11 | 0.324 to 0.660 / 0.278 to 0.583 | -0.95 to +1.46 | 0.9034 to 0.9044 |

Rows: sndr (at least 56 dB, every corner) met, 57.51 dB at ff_hot; sndr_stretch (58 dB) missed
at ff_hot (57.51) and ss_cold (57.98); dnl (0.8) and inl (1.0) over the ten samples met, 0.395 and
0.592 LSB; the project's dnl_vrefh_lo/hi and inl_vrefh_lo/hi met, at most 0.528 and 0.592 LSB.
Offset is transition 512 against 0 V in nominal LSB; gain is the average code step over 1.8 V /
1024 (the converter's own full scale +-0.807 to +-0.820 V); trim moves the gain by under 0.1 %.
At a corner the code is held, so "before" and "after" are the same.

Parameters (tt / ss_cold / ff_hot): alpha (P side, all plates' weights on their own top) 0.916 /
0.921 / 0.910, its bow between 0.45 V and either end +0.02 / +0.11 / -0.02 %; top node 441 / 481 /
401 fF; kT/C 0.137 / 0.125 / 0.161 mV rms (differential); comparator noise estimate 0.254 / 0.228 /
0.344 mV rms; offset change from D9's to D8's common mode at 3 sigma (the pattern) 0.169 / 0.200 /
0.213 LSB; largest kick offset 0.040 / 0.066 / 0.088 LSB; the top's own droop at D0's time 0.003 /
0.00002 / 0.61 LSB at its worst level (ff_hot: the top at 0.02 V), the LSB node's 0.014 / 0.001 /
2.5 mV. In the samples the comparator's own offsets were -1.67 to +2.57 mV with changes of 0.017
to 0.150 LSB.

What the model shows. Without the offset pattern and the kick, the tt corner's widest codes are
255, 767 (-0.38 LSB) and the multiples of 128 less one (-0.27 LSB): the extracted array's b7 and b6
each weigh about 0.013 b5-units (0.42 LSB) short of b5 plus the LSB sub-array. The extraction
gives the cause: topp couples 1.05 fF to bp5, one unit, against 3.13 fF to bp7 and 1.55 fF to
bp6, 0.78 fF a unit (docs/cdac.md), so b5 is about 0.5 % heavy, and the bridge, resized to centre
b5 against the LSB sub-array, made the LSB sub-array as heavy.
(Since mended: b5's unit is 5.68 um and the bridge 5.99 um, docs/layout.md; the figures in this
paragraph are from before.) The production trim search takes
the 64j codes, among them the multiples of 128, and picks 9 to 11 in the samples where the bridge
alone would take 8: from sample 2's weights, code 8 leaves 0.05 LSB at the odd multiples of 64 and 0.42 at the
others, code 10 0.23 and 0.22. The vrefh tolerance: with +-0.25 mV the rows hold with 0.53 LSB
at most; at the corners, with the code held and the 3-sigma offset pattern, ss_cold reaches
0.798 LSB at +0.25 mV, so the tolerance is not widened.

Agree (`signoff sim signoff/elmtap.toml agree --corner tt -j 1`, 2026-12-25, transistors with
the extracted array, the model's parameters from its own runs in each part's folder): transistor
/ model codes 9/8, 669/669, 449/449, 888/889 (part 1: -0.80, +0.25, -0.10, +0.60 V); 1014/1015,
261/260, 587/587, 166/166 (part 2); 72/71, 795/795, 493/493, 731/731 (part 3); 964/964, 386/386,
524/524, 323/323 (part 4): code_diff_lsb 1, 1, 1, 0, row model_agreement (at most 1) met at its
limit. The misses are at the ends (+-0.55 V and beyond), the model one code steeper: its gain is
about 0.2 % above the transistors'. Parts 1 and 2 ran the model of the commit before the kick's
short runs (the kick then in one transient); parts 3 and 4 the final one. The kick moves no
agree code at tt (its largest term is 0.04 LSB).

Planted fault (tests/faults/bridge_unit.patch, the bridge drawn at the unit's size): in a patched
copy, `make layout` and `signoff sim signoff/elmtap.toml model --corner tt --samples 0 -j 1`,
2026-12-25: SNDR 43.4 dB, DNL 3.09 LSB, INL 5.14 LSB; row sndr missed (caught).

## CI time

Measured in the run above (each run one ngspice at a time on one core; wall minutes from its
first deck to its last figure): a corner 2.0 to 2.1 minutes (the comparator's step pattern, 19
steps at two common modes by bisection, is most of it), a mismatch sample 1.2 to 1.5 minutes; the
13 runs 19.0 core minutes (time's user figure; 9.7 minutes wall at -j 2). In agree, each part's
script adds about 1.0 core minute (the model's runs: top node without trim codes, offsets without
steps, droop, kick): 4 core minutes. The planted fault reruns sndr at the three corners: about 6.5
core minutes and the patched array's layout and extraction. In all about 30 core minutes, over the
1 to 2 a run that the plan's CI budget leaves; the whole CI is within its 30 minutes and 200 core
minutes (the CI run of adcb467: 26.5 minutes, 179 core minutes; the model's 13 runs 22.3 core
minutes there; docs/benches.md).

## Not done, and what is known to be rough

- The kick coefficients come from five static states; the comparator's own decision kick is kept
  out by reading before the regeneration.
- The comparator noise is an estimate (.noise of a held evaluation state, integrated over the
  window from a transient), and it is applied to every decision alike.
- The droop deck sets each top and its LSB node at the same level; the model takes each from its
  own table.
- Settling of the plates is not modelled (the drivers' budget settles a 16 Cu plate to 0.1 LSB
  in 30 ns at ss_cold; docs/driver.md).
