# The converter's model (model/)

The behavioural model of Elmtap: the converter's equations (model/converter.py, in its
docstring) with every parameter taken from block simulations that the same sign-off run makes
of its own netlist, at its corner and, in a mismatch sample, with that sample's draw
(model/extract.py). The `model` command bench (model/bench.py) prints SNDR, DNL and INL for the
locked rows sndr, sndr_stretch, dnl and inl, DNL and INL at both limits of vrefh's tolerance for
the project's rows dnl_vrefh_lo/hi and inl_vrefh_lo/hi, offset and gain before and after trim,
the widths of the codes the closed-loop benches measure (63/64, 255/256, 767/768, 959/960:
width_C_lsb) and the threshold runs' shifts (shift_max_lsb, which replaces kick_max_lsb, and
shift_STATE_lsb). The agree bench (benches/agree_bench.py) runs the same extractions in each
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
- Comparator offset at each decision's common mode, and the code-dependent offset as the shift
  of each decision's threshold: the input at which the comparator's decision flips with the
  plates where that decision finds them, less the same with every plate at vrefh, found by the
  model's own threshold runs (below). Each side's part is an amplitude (plates at vref, at
  0.45 V and at D8's 0.66 V; plates at ground) times a shape over the side's three largest
  plates b7, b6 and b5; the two sides' parts add, N's mirroring P's. The equation is in
  model/converter.py's docstring; the runs that chose its form are in "The threshold runs".

## Each parameter's extraction

One ngspice session a deck, alterparam and reset between its runs, short windows (R25, R27);
every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted array, the other
blocks' schematics). The decks are written into the run's folder.

| deck | circuit | gives |
|---|---|---|
| top_node | both samplers in hold, the array, both trim-switch banks, the comparator in reset; tops and LSB nodes set by ideal switches, plates from sources through 50 Ohm | each plate's step on both tops and on its LSB node (every run: a sample's capacitors are drawn only in simulation); the LSB sub-array at the committed code and the four codes one bit away (trim coefficients); a1, a2 from b7's step at five top levels 0.05..0.85 V; each top's and LSB node's capacitance from a test charge of 19 fC |
| offsets | the comparator as benches/comparator_offset.sp feeds it | its offset at 0.45 V (D9 and the late decisions) and 0.66 V (D8) by bisection (13 trials, 7 uV); at a corner, again for a one-sigma step of threshold (a source in series with the gate) and of current factor (W scaled by 1 + sigma) on the first device of each matched pair (pair, cascodes, the integrating nodes' holds, latch feet, latch NMOS and PMOS, latch resets, output inverters), bisection of 7 trials (15.6 uV) about the unstepped offset; the integration window T |
| noise | the comparator held in evaluation, its integrating nodes held by 0 V sources | input-referred density at 100 MHz (Sparse 1.3, not KLU) |
| droop | three arrays, a sampler and a trim-switch bank a side, in hold, tops and LSB nodes at 0.02..0.88 V | drift at 0.2, 0.6, 1.0 and 1.4 us |
| thresholds | samplers in hold, the array, trim switches, the 18 drivers holding the plates in a state, the clocked comparator (clock through 100 Ohm, 1 ns edge); tops and LSB nodes set by ideal switches that open at 0.1 ns, the clock rising from 0.15 ns, the comparator's tail node held where one whole clock cycle left it; one session in pipe mode a common mode (alter, no re-parse; the two sessions side by side with the offsets run), a transient from the operating point a trial, ended where lp and ln are vdd/2 apart | the input at which the decision flips, bracketed by two opposite decisions 16 uV apart (about 0.01 LSB), in ten states: every plate at vrefh at 0.66 V and at 0.45 V (the references), P all at vref and N all at vref at 0.66 V (D8 after each D9), P all at vref at 0.45 V and with b5, b6 or b7 moved, N's b7 and b6 grounded, P all at vref against N all grounded (the low end); each state's shift from its reference |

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

## The threshold runs

The model used to take the code-dependent offset from a probe: topp - topn averaged over stage
1's integration at five static plate states, at most 0.04 / 0.07 / 0.07 LSB at tt / ss_cold /
ff_hot (the runs "before" below). On the running converter D8's threshold moved by about 0.6 LSB
at tt (R38), by an offset that acts while stage 1 integrates and leaves no trace in such a
reading. The threshold runs find each state's threshold the way the converter finds it: the
released tops' difference at which the clocked comparator's decision flips
(model/extract.py thresholds()). A trial is one transient from the operating point with the
plates held in the state by their drivers. The search places its next trial from the readout
(the integrating nodes' difference where the latch takes over, about linear in the input, its
slope from the reference's first two trials): the decision flips where the readout crosses the
latch's own offset, which each common mode's reference learns first (a few mV of readout in a mismatch sample,
over a mV of input; a few hundred uV from state to state); where the readout points against
the decision, steps double the decision's way; a bracket is halved once it is 64 uV or less. It
ends with two opposite decisions 16 uV apart (about 0.01 LSB). Every trial must give a decision
(lp and ln vdd/2 apart within 16 ns, the latch's take-over after the clock's start); a search
that has not bracketed its threshold in 24 trials fails, and so does any unparsed figure
(tests/test_model.py: a known threshold with up to 15 mV of latch offset, comparators that never
flip or flip the wrong way, a trial without a decision, a group that leaves a figure unprinted
or garbled or makes ngspice report an error).

What the runs showed. Scratch decks on the header and netlist of a `signoff sim
signoff/elmtap.toml model --corner tt` run (extracted array), 2026-12-26, work copy of this
branch; "DC start" means every node from the operating point:
- The comparator's tail node ts floats in reset, and where it sits at the clock's rise moves the
  kick. From the operating point (ts 0.60 V) D8's shift (P all at vref, 0.66 V) was -1.27 mV;
  after two whole clock cycles -0.99 mV; with only ts held at the level the cycles left it at
  (0.81 V) until the release, -0.99 mV; with the well bias nb held at its cycled level (6 mV
  under the operating point's) instead, -1.27 mV. In the converter every decision but D9 comes
  125 ns after the one before, so each common mode's runs first take one whole cycle in the
  reference state and start every trial with ts held at that level (tt: 0.814 V at 0.66 V,
  0.632 V at 0.45 V). The model bench at tt (`signoff sim signoff/elmtap.toml model --corner tt
  --samples 0`) read codes 255/256 0.35/1.83 and 767/768 1.79/0.40 from the DC start (work copy
  before 642e00d), 0.48/1.66 and 1.61/0.52 with the tail held (642e00d); the closed-loop benches
  measure 0.45/1.66 and 1.59/0.48 on the present circuit.
- vdd behind 10 Ohm with 10 pF instead of the benches' stiff vdd moved D8's shift by 4 uV; the
  clock through an sg13g2_buf_2 (about 0.1 ns edges, 15 fF of wire) instead of 100 Ohm and 1 ns
  made it 2.5 % larger (DC start); reltol 1e-3 instead of the header's 1e-4 moved P all at vref
  (0.45 V) by 74 uV, so the header's is kept.
- The two sides' parts add: P all at vref against N all grounded -445 uV where the two alone
  give -2131 + 1672 = -459 uV; against N's b7 and b6 grounded -587 against -601 (DC start,
  0.45 V).
- Within a side the plates' parts do not add, and do not follow their share of the array (the
  old linear form). P at vref, 0.45 V, DC start: all -2131 uV; b4 moved -2057; b5 moved -1861;
  b5 and the LSB plates moved -1768; b6 moved -1256; b7 moved -376 (half the array: the linear
  form said -1066); b7 and b5 moved -275; b7 and b6 moved -8. N grounded: all +1672; b7, b6, b5
  +1646; b7, b6 +1530; b7 +975; b6 +261; b5 +17.5. The ground side's pattern follows the vref
  side's with its own factor for b5 and the LSB plates (the equation in model/converter.py).
- The common mode scales every part alike: P all at vref -2131 / -1910 / -1713 / -1277 uV at
  0.45 / 0.51 / 0.56 / 0.66 V (a line through the ends within 29 uV); b7 moved over all 0.176 /
  0.181 / 0.180; N's b7 grounded at 0.56 V +823 uV against +784 from P's scaling (DC start).

The model bench takes ten states (the extraction table above); the equation's form was then
checked with the committed deck (tail held) on nine more states and two more common modes
(scratch run of extract.thresholds with those states added, tt, the same header and netlist,
2026-12-26; shifts in nominal LSB, measured / model from the ten):

| state | cm V | measured | model |
|---|---|---|---|
| P all at vref, N's b7 and b6 grounded: the carry decision D6 of code 64 | 0.50 | -0.279 | -0.272 |
| P all at vref but b7 (D7 after D8 = 1) | 0.555 | -0.159 | -0.154 |
| P all at vref, N's b7 grounded (D7 after D8 = 0) | 0.555 | -0.508 | -0.513 |
| P all at vref, N's b7 and b6 grounded | 0.45 | -0.311 | -0.300 |
| P all at vref but b7 and b6 | 0.45 | +0.005 | 0 |
| N's b7 grounded | 0.45 | +0.332 | +0.298 |
| N's b6 grounded | 0.45 | +0.143 | +0.131 |
| P all grounded, N all at vref: the high end | 0.45 | +0.165 | +0.129 |
| N all at vref but b7 | 0.66 | +0.114 | +0.111 |

The model gives each within 0.036 LSB; the worst are the high end, whose ground part takes the
mirror's ratio from the vref states (no run of its own), and N's b7 alone grounded. A
whole-table extraction (every configuration of b7, b6 and b5 on both sides) would take about 30
states, three times the runs' time.

## Figures

All from the model (its block simulations of the extracted array and the other blocks'
schematics), `signoff sim signoff/elmtap.toml model --corner C --samples 0` and `--corner tt
--samples 10 -j 2`, 2026-12-26, this machine (8 cores shared, about 7 to 10 runs of other work
beside them). First on the comparator of fb8c73d (before its delayed start). Before: the kick
deck (commit ac2715d, which adds only the width figures to fb8c73d). After: the threshold runs
(tt and ss_cold on 642e00d, ff_hot on c4291c3, the samples on 679b7e4; the commits between
change the search's trial placement and the session's log, not what a threshold is). Code
widths are at a corner without the 3-sigma offset pattern (as the closed-loop benches, which
have no mismatch, see them); DNL and INL with it.

| run | SNDR dB | DNL / INL LSB | DNL at vrefh -0.25 / +0.25 mV | INL at -0.25 / +0.25 mV | widths 63/64, 255/256, 767/768, 959/960 | largest shift LSB |
|---|---|---|---|---|---|---|
| tt, before | 59.12 | 0.256 / 0.220 | 0.335 / 0.397 | 0.246 / 0.362 | 1.00/1.01, 1.07/1.05, 1.01/1.12, 1.00/1.01 | 0.036 (kick) |
| tt, after | 58.94 | 0.795 / 0.652 | 0.936 / 0.654 | 0.794 / 0.511 | 0.91/1.19, 0.48/1.66, 1.61/0.52, 1.18/0.92 | 0.942 |
| ss_cold, before | 59.50 | 0.240 / 0.225 | 0.335 / 0.382 | 0.311 / 0.367 | 0.89/0.88, 0.98/0.98, 0.94/1.03, 0.87/0.91 | 0.067 (kick) |
| ss_cold, after | 59.50 | 0.302 / 0.260 | 0.290 / 0.444 | 0.276 / 0.402 | 0.88/0.91, 1.03/0.92, 0.87/1.07, 0.90/0.90 | 0.117 |
| ff_hot, before | 57.43 | 0.617 / 0.537 | 0.759 / 0.545 | 0.537 / 0.537 | 1.14/1.37, 1.13/1.43, 1.38/1.18, 1.36/1.15 | 0.073 (kick) |
| ff_hot, after | 57.34 | 1.866 / 1.592 | 2.008 / 1.725 | 1.734 / 1.451 | 0.89/1.64, 0.00/2.69, 2.63/0.00, 1.63/0.90 | 1.561 |
| tt, samples 1..10, before | 58.70 to 59.49 | 0.116 to 0.362 / 0.129 to 0.318 | 0.173 to 0.432 / 0.257 to 0.434 | 0.124 to 0.352 / 0.244 to 0.432 | 0.84-0.99/0.78-1.12, 0.73-1.14/0.77-1.20, 0.71-1.09/0.83-1.22, 0.85-1.00/0.77-1.12 | 0.030 to 0.053 (kick) |
| tt, samples 1..10, after | 58.55 to 59.40 | 0.645 to 0.840 / 0.533 to 0.710 | 0.787 to 0.982 / 0.505 to 0.762 | 0.675 to 0.851 / 0.391 to 0.568 | 0.70-0.90/0.92-1.30, 0.16-0.55/1.38-1.80, 1.30-1.69/0.23-0.64, 0.95-1.17/0.66-1.02 | 0.919 to 0.985 |

Threshold shifts (nominal LSB at the top plates; P all at vref at 0.66 V / N all at vref at
0.66 V / P all at vref at 0.45 V, with b5, b6, b7 moved / N's b7 and b6 grounded / P all at vref
against N all grounded): tt -0.555 / +0.551 / -0.942, -0.748, -0.440, -0.195 / +0.638 / -0.193;
ss_cold +0.030 / -0.026 / +0.085, +0.111, +0.105, +0.075 / -0.117 / -0.047; ff_hot -1.142 /
+1.128 / -1.561, -1.287, -0.796, -0.263 / +1.322 / +0.015. The comparator's tail node at a
rise 125 ns after the last: 0.814 / 0.852 / 0.720 V at 0.66 V and 0.632 / 0.673 / 0.537 V at
0.45 V (tt / ss_cold / ff_hot): the hotter, the lower it has fallen, the larger the kick. At
ss_cold the shifts are small and of the other sign (the carry decision's state, P all at vref
with N's b7 and b6 grounded, +0.085 - 0.117 = -0.03 LSB). At ff_hot D8's shift is 1.14 LSB
(1.27 of the converter's own LSB there): codes 255 and 768 are missing in the model.

Rows (before / after): sndr met at every corner (57.34 dB at ff_hot after); over the ten samples
at tt dnl (0.8) met before (0.362) and missed after (0.840, sample 10; the others 0.645 to 0.773),
inl (1.0) met (0.318 / 0.710), dnl_vrefh_lo missed after (0.982; eight of ten over 0.8),
dnl_vrefh_hi and both inl_vrefh rows met (at most 0.762 and 0.851 after). Trim codes 6 to 8
before and after. The corners' DNL is not judged by a row (the dnl and inl rows hold the
samples), but after it is 0.795 LSB at tt and 1.866 at ff_hot. In the samples the shifts moved
little: P all at vref at 0.66 V -0.543 to -0.582 LSB, N's +0.533 to +0.561 (tt's -0.562 and
+0.541). The model now tells what the converter does: with this comparator the dnl row is
missed at tt, and at ff_hot D8 leaves two codes missing. Offset +0.002 LSB and gain 0.9050 / 0.9108 / 0.8968 (tt / ss_cold / ff_hot) before and after.

Parameters (tt / ss_cold / ff_hot, the after runs; unchanged from before but the shift): alpha
(P side, all plates' weights on their own top) 0.916 / 0.921 / 0.910; top node 440 / 480 / 400 fF;
kT/C 0.137 / 0.125 / 0.162 mV rms (differential); comparator noise estimate 0.254 / 0.228 / 0.344
mV rms; offset change from D9's to D8's common mode at 3 sigma (the pattern) 0.169 / 0.200 /
0.213 LSB; the top's own droop at D0's time 0.003 / 0.00003 / 0.61 LSB at its worst level, the
LSB node's 0.014 / 0.001 / 2.5 mV.

On the comparator of 7a048ac (stage 1 integrates only after the pair has turned on and the
plates have returned its charge), merged into this branch. Before: the kick deck (ac2715d with
7a048ac merged and the comparator's pairs as in e06d0db; a scratch branch).
After: the threshold runs (tt and ff_hot on e06d0db, ss_cold on ce2dc1e, which only lets the
tail's cycle take steps up to 5 ns; the samples on 2669aab, which runs a stopped cycle again):

| run | SNDR dB | DNL / INL LSB | DNL at vrefh -0.25 / +0.25 mV | INL at -0.25 / +0.25 mV | widths 63/64, 255/256, 767/768, 959/960 | largest shift LSB |
|---|---|---|---|---|---|---|
| tt, before | 59.50 | 0.397 / 0.375 | 0.462 / 0.538 | 0.337 / 0.517 | 1.00/1.02, 1.09/1.06, 1.01/1.13, 1.00/1.01 | 0.040 (kick) |
| tt, after | 59.50 | 0.364 / 0.329 | 0.505 / 0.495 | 0.383 / 0.471 | 1.00/1.02, 1.05/1.10, 1.06/1.09, 1.00/1.01 | 0.009 |
| ss_cold, before | 59.77 | 0.347 / 0.363 | 0.456 / 0.489 | 0.427 / 0.505 | 0.89/0.89, 0.99/1.00, 0.96/1.03, 0.88/0.90 | 0.038 (kick) |
| ss_cold, after | 59.76 | 0.330 / 0.344 | 0.472 / 0.472 | 0.446 / 0.487 | 0.88/0.90, 0.97/1.02, 0.97/1.02, 0.88/0.90 | 0.005 |
| ff_hot, before | 57.84 | 1.001 / 0.651 | 1.143 / 0.944 | 0.793 / 0.724 | 1.15/1.37, 1.16/1.41, 1.36/1.21, 1.36/1.16 | 0.049 (kick) |
| ff_hot, after | 57.84 | 1.013 / 0.661 | 1.155 / 0.932 | 0.803 / 0.713 | 1.16/1.36, 1.15/1.42, 1.37/1.20, 1.35/1.17 | 0.005 |
| tt, samples 1..10, after | 58.54 to 59.92 | 0.119 to 0.316 / 0.149 to 0.398 | 0.236 to 0.386 / 0.243 to 0.382 | 0.174 to 0.398 / 0.266 to 0.398 | 0.74-1.18/0.76-1.18, 0.80-1.10/0.81-1.23, 0.83-1.12/0.80-1.23, 0.74-1.18/0.76-1.17 | 0.007 to 0.021 |

Every shift at the corners is within 0.009 LSB, about the runs' resolution (0.005 LSB either
way), and within 0.021 LSB in the samples: the offset is gone at its cause. Over the ten samples
the rows dnl (0.316 LSB at most), inl (0.398) and the four vrefh rows (at most 0.398) are met,
trim codes 6 to 9; sample 2's tail cycle at 0.66 V stopped with 'timestep too small' at the
comparator's reset edge and ran again with finer steps (the run of ce2dc1e, without that retry,
gave sample 2 no figure). The kick deck still
read 0.04 to 0.05 LSB on this comparator: its probe sees the tops' transient, which the delayed
start no longer integrates. What remains at ff_hot: the widths there are the droop's (the LSB node's
drift taken as if it had sat at its present level since tracking, R33; "before" read 1.13 to
1.43 at those codes too), and DNL 1.013 LSB is the 3-sigma offset pattern's added to them,
which this comparator raised: the change of offset from D9's common mode to D8's at 3 sigma is
0.280 / 0.316 / 0.578 LSB at tt / ss_cold / ff_hot (0.169 / 0.200 / 0.213 before it), against
the plan's 0.2 LSB. The comparator noise estimate is 0.203 / 0.202 / 0.232 mV rms (0.254 / 0.228
/ 0.344 before). The tail node sits where it did (0.818 / 0.854 / 0.722 V at 0.66 V).

Earlier runs (2026-12-25, before b5's unit and the bridge were resized, with the kick deck).
Without the offset pattern and the kick, the tt corner's widest codes were 255, 767 (-0.38 LSB) and the multiples of 128 less one (-0.27 LSB): the extracted array's b7 and b6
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
short runs (the kick then in one transient); parts 3 and 4 the final one. The kick moved no
agree code at tt (its largest term was 0.04 LSB).

Agree again with the threshold runs, on the comparator of 7a048ac (`signoff sim
signoff/elmtap.toml agree --corner tt -j 1`, 2026-12-26, ce2dc1e): transistor / model codes
9/8, 669/669, 448/448, 889/889 (part 1); 1014/1015, 260/260, 587/587, 165/165 (part 2); 71/71,
794/795, 493/493, 732/732 (part 3); 964/964, 386/385, 524/524, 323/323 (part 4): code_diff_lsb
1, 1, 1, 1, row model_agreement met at its limit. The ends still miss by the model's gain; two
misses are new, at mid-range inputs: 794/795, where the transistors read 795 before the
comparator's change, and 386/385, where the model read 386 before. Agree was not run on the
comparator of fb8c73d with the threshold runs.

Planted fault (tests/faults/bridge_unit.patch, the bridge drawn at the unit's size): in a patched
copy, `make layout` and `signoff sim signoff/elmtap.toml model --corner tt --samples 0 -j 1`,
2026-12-25: SNDR 43.4 dB, DNL 3.09 LSB, INL 5.14 LSB; row sndr missed (caught).

## CI time

Measured in the runs above (each run one ngspice at a time on one core; seconds from the bench's
first file to its last figure, and each deck's from its deck file to its log's last write). The
machine carried other work beside them (load 6 to 10 on 8 cores), so the figures are high by a
like share before and after.

| run | before: total, kick deck | after: total, threshold runs |
|---|---|---|
| tt | 134 s, 38 s | 217 s, 109 s (34 trials) |
| ss_cold | 158 s, 47 s | 199 s, 96 s (29 trials) |
| ff_hot | 133 s, 40 s | 232 s, 134 s (35 trials) |
| a sample (tt) | 89 to 245 s, 38 to 56 s | 182 to 231 s, 140 to 187 s (40 to 51 trials) |
| tt, comparator of 7a048ac | 159 s, 43 s | 242 s, 120 s (26 trials) |
| ss_cold, comparator of 7a048ac | 187 s, 57 s | 223 s, 103 s (23 trials) |
| ff_hot, comparator of 7a048ac | 222 s, 72 s | 240 s, 114 s (23 trials) |
| a sample, comparator of 7a048ac | - | 177 to 250 s, 136 to 191 s (32 to 42 trials) |
| agree, a part, comparator of 7a048ac | about 40 s of kick deck | 103 to 129 s of threshold runs |

(The first rows are on the comparator of fb8c73d. A sample's total includes its trim search and,
at -j 1, time waiting for its turn, so the decks' times are the ones to compare.)

The threshold runs cost 58 to 94 s more than the kick deck at a corner and 100 to 130 s more in
a sample on the comparator of fb8c73d; on that of 7a048ac 42 to 77 s more at a corner and 80 to
150 s more in a sample (against the kick deck's 38 to 56 s in the samples before). The plan
allows "about +1 core minute" a run: this is over it by up to half a minute at a corner and by
up to one and a half minutes in a sample, where the comparator's latch offset (a few mV at the
integrating nodes, new in each sample's draw) has to be found by the first reference's search
(11 trials in sample 1 against 3 at a corner).
Where it goes (ff_hot, comparator of fb8c73d, from the session's log, which records each command
group's wall time): the deck's parse 2.5 s, the tail's whole cycle 6 to 13 s a common mode, a
trial 2.4 to 4.5 s (its operating point about 0.6 s of it). A trial is one transient from the
operating point with about 100 time points until the latch splits; a reset (a re-parse of the
netlist and the kit's models) would add 3 to 4 s to each, which the pipe mode saves. Fewer
states would cost what the model's form rests on (the table of states above); a coarser
bracket would cost the 0.01 LSB the runs resolve. The threshold runs take two sessions, one a
common mode, beside the offsets run (model/bench.py): a model run at tt took 2.4 minutes against
5.7 in one session after the other, with every figure as before (`signoff sim
signoff/elmtap.toml model --corner tt --samples 0`, 2026-12-27); in the CI run of e109437 the 13
runs took 2.5 to 3.3 minutes each (docs/benches.md).

## Not done, and what is known to be rough

- The threshold shift is a table of ten states with a shape over b7, b6 and b5; the LSB plates
  enter only through b5's factor (b4 moved changed P's shift by 3.5 %, tt, DC start), the ground
  side's mirror takes the vref side's ratio, and the common mode scales every part alike; the
  check on nine more states at tt held them to 0.036 LSB, at the other corners the form was not
  checked state by state.
- The tail node is the only node a trial starts away from the operating point; two whole cycles
  before the trial gave the same shift as the tail alone at tt on the comparator of fb8c73d (the
  well bias did not matter there); this was not checked at the other corners nor on the
  comparator of 7a048ac. D9 follows 500 ns of tracking, so its tail sits lower than the others';
  its threshold is the offsets deck's.
- The offsets deck still starts the comparator from the operating point, its tail where no
  decision has left it; whether that moves the offsets and the 3-sigma pattern was not checked.
- The comparator noise is an estimate (.noise of a held evaluation state, integrated over the
  window from a transient), and it is applied to every decision alike.
- The droop deck sets each top and its LSB node at the same level; the model takes each from its
  own table.
- Settling of the plates is not modelled (the drivers' budget settles a 16 Cu plate to 0.1 LSB
  in 30 ns at ss_cold; docs/driver.md).
