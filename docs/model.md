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
| offsets | the comparator as benches/comparator_offset.sp feeds it | its offset at 0.45 V (D9 and the late decisions) and 0.66 V (D8) by bisection (13 trials, 7 uV); at a corner, again for a one-sigma step of threshold (a source in series with the gate) and of current factor (W scaled by 1 + sigma) on the first device of each matched pair (pair, cascodes, both resets, latch feet, latch NMOS and PMOS, latch resets, output inverters), bisection of 8 trials about the unstepped offset; the integration window T |
| noise | the comparator held in evaluation, its integrating nodes held by 0 V sources | input-referred density at 100 MHz (Sparse 1.3, not KLU) |
| droop | three arrays, a sampler and a trim-switch bank a side, in hold, tops and LSB nodes at 0.02..0.88 V | drift at 0.2, 0.6, 1.0 and 1.4 us |
| kick | samplers, array, trim switches, the 18 drivers, the clocked comparator; five 70 ns cycles in one transient | the differential step of the tops averaged over stage 1's integration, zero input, plates in five states |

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

RESULTS

## CI time

TIMES

## Not done, and what is known to be rough

- The kick coefficients come from five static states; the comparator's own decision kick is kept
  out by reading before the regeneration.
- The comparator noise is an estimate (.noise of a held evaluation state, integrated over the
  window from a transient), and it is applied to every decision alike.
- The droop deck sets each top and its LSB node at the same level; the model takes each from its
  own table.
- Settling of the plates is not modelled (the drivers' budget settles a 16 Cu plate to 0.1 LSB
  in 30 ns at ss_cold; docs/driver.md).
