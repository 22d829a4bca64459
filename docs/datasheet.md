# Elmtap datasheet

Elmtap is a 10-bit, 500 kS/s differential SAR analog-to-digital converter IP for telemetry taps on
a processor die (supply droop and thermal sense for the power manager), in IHP SG13G2 with sg13_lv
devices at 1.2 V. It samples with bootstrapped switches onto a split 5+5 capacitor array of 50 fF
cap_cmim units, converts with half-scaled-reference monotonic switching (level-shift-up variant,
three-level bottom-plate drivers from Vref and Vref/2), decides with a PMOS-input double-tail
dynamic comparator, and is controlled by synchronous SAR logic on sg13g2_stdcell. A 4-bit shunt
bank on each LSB node trims the bridge; its code comes from pins.

Where each figure comes from: "transistors" is the converter simulated with every block on
transistors, the capacitor array extracted from its layout (Magic, capacitance only) and the other
blocks from their schematics with the kit's wire estimates; "model" is the Python model (model/),
whose parameters come from block simulations of the same netlists in the same run; an estimate is
labelled so. Every figure is from the sign-off run named under Runs unless its line says
otherwise.

## Pins

| pin | direction | meaning |
|---|---|---|
| vinp, vinn | analog in | differential input, each 0 to 0.9 V about a 0.45 V common mode (0.425 to 0.475 V) |
| vref | analog in | reference, 0.9 V, from outside; draws current (References) |
| vrefh | analog in | half reference, vref/2 within +-0.25 mV, from outside; sources and sinks current (References) |
| clk | in | 8 MHz clock, 16 cycles a conversion |
| rst_n | in | reset, active low: applied at once, released through a two-flop synchroniser |
| trim3..trim0 | in | bridge trim code (Trim), registered at the falling edge of cycle 1, within the track |
| data9..data0 | out | code, offset binary (512 just above zero differential input), held for one conversion |
| valid | out | high for one clock period when a new code is on data |
| vdd, vss | supply | 1.2 V and ground, shared by the logic and the analog |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| vdd | 1.08 V | 1.2 V | 1.32 V |
| temperature | 0 C | 27 C | 105 C |
| vref | | 0.9 V | |
| vrefh - vref/2 | -0.25 mV | 0 | +0.25 mV |
| clk | | 8 MHz | |
| sample rate | | 500 kS/s | |
| input common mode | 0.425 V | 0.45 V | 0.475 V |
| source impedance at vinp, vinn as simulated | | 1 kOhm | |
| source impedance at vref, vrefh as simulated | | 50 Ohm | |

The vrefh tolerance is set by the model so that DNL and INL hold at both ends of it (R22): at
vref/2 +- 0.25 mV the largest |DNL| over the ten mismatch samples is 0.386 LSB and |INL|
0.398 LSB (model). An error e of vrefh from vref/2 widens codes 255/256 and 767/768 by 255 e
LSB; trim cannot correct it.

## Timing

One conversion is 16 cycles of clk; every output of the logic changes on a falling edge of clk.

```
cycle    15 |  0    1    2    3 |  4    5    6    7    8    9   10   11   12   13 | 14   15 |
clk      _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
sample   __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________________________/‾‾ track
comp          (reset)          | D9   D8   D7   D6   D5   D4   D3   D2   D1   D0  | (reset)
array        all at vrefh      | shift, then one plate a decision               | back to vrefh
valid    ___________________________________________________________________/‾‾‾‾‾\___
data     == previous code ============================================= new code ========
```

- Track: sample is high from the falling edge of cycle 15 to that of cycle 3 (500 ns); the input
  is taken at that last falling edge (the sampling instant).
- Decisions: the comparator evaluates while clk is high in cycles 4 to 13 (D9 to D0); the logic
  takes each decision at the following falling edge, where the plates move.
- Output: the code is loaded into the output latches while clk is high in cycle 14 and is valid
  from that cycle's falling edge, where valid rises, until the same point of the next conversion.
  Read data at valid's rise or while valid is high. Latency: a sample's code is valid 1.375 us
  after its sampling instant.
- Reset: rst_n low holds the hold state at once (sample low, comparator in reset, every plate at
  vrefh, valid low, data zero). After its release the next rising edge starts cycle 15, the first
  track begins at its falling edge, and valid first rises one whole conversion later.
- Least reset time (R19): hold rst_n low for at least 200 ns after vdd is up. That is the
  shortest reset simulated on transistors: the convert bench starts cold (bootstrap capacitors
  empty, the comparator's well bias at vdd) with 200 ns of reset and judges the first conversion
  at every corner; its first decision comes 1.06 us after power-up, when the comparator decides
  within 8 ns (from 0.5 us after power-up at ss_cold: comparator_cold bench, docs/comparator.md).

## Transfer

| quantity | condition | figure | from |
|---|---|---|---|
| resolution | | 10 bits | |
| full scale | differential, +-alpha*vref | +-0.814 V at tt (alpha 0.904), +-0.820 V at ss_cold, +-0.809 V at ff_hot | transistors (convert, endpoint gain) |
| offset before trim | 10 mismatch samples, tt | -1.22 to +0.84 LSB | model |
| offset after trim | the same | -1.22 to +0.84 LSB (trim moves the bridge, not the offset) | model |
| gain before trim (code step over 1.8 V / 1024) | the same | 0.9043 to 0.9048 | model |
| gain after trim | the same | 0.9042 to 0.9054 | model |
| DNL after trim | the same | 0.12 to 0.32 LSB (each sample's largest DNL magnitude; limit +-0.8 LSB), with each decision's threshold shift found where the model's own comparator runs flip (within 0.021 LSB) | model |
| INL after trim | the same | 0.15 to 0.40 LSB (limit +-1.0 LSB) | model |
| DNL / INL before trim (committed code 8) | the same | 0.12 to 0.45 / 0.15 to 0.40 LSB | model |
| DNL / INL, code 8 held, nominal devices with the 3-sigma offset-change pattern | tt / ss_cold / ff_hot | 0.36 / 0.33, 0.33 / 0.34, 1.01 / 0.66 LSB (ff_hot over the 0.8 LSB that the mismatch samples are held to at tt: the pattern, 0.58 LSB there, added to the LSB node's droop, which the model takes as if held since tracking) | model |
| SNDR | 237 kHz (236.94), -1 dBFS, after trim | 59.50 / 59.76 / 57.84 dB at tt / ss_cold / ff_hot (code 8 held); 58.54 to 59.92 dB over the 10 samples at tt (limit 56 dB, stretch 58) | model |
| ENOB | (SNDR - 1.76) / 6.02 | 9.32 bits at the worst corner (ff_hot), 9.43 at the worst sample | model |
| carry step error (widths of codes 63, 64, 959, 960 where the running converter's decisions flip) | trim code 8 held | 0.009 / 0.125 / 0.211 LSB at tt / ss_cold / ff_hot (limit 0.5 LSB) | transistors |
| D8's code widths (255, 256, 767, 768), largest error | tt, no mismatch | 0.109 LSB (widths 1.061, 1.109, 1.063, 1.105) | transistors |
| a decision's threshold against its settled residue's zero (kick) | carry edges, every corner; D8 and D0 edges, tt | at most 0.0073 LSB (ff_hot); 0.0005 LSB at D8 and its D0 edges (tt) | transistors |
| largest error from the endpoint line, six DC inputs to +-0.80 V | every corner | 0.61 / 0.47 / 0.33 LSB at tt / ss_cold / ff_hot (limit 2 LSB) | transistors |
| model against transistors, 16 DC inputs | tt | 1 LSB at most (1, 1, 1, 1 over the four runs of four inputs) (limit 1 LSB) | model and transistors |

Gain is below 1 because the array's top-plate parasitic scales every DAC step by alpha but not
the sampled input (R2): a code step is alpha LSB of input, and the full scale is +-alpha*vref.
Trim moves the bridge, not the gain or offset; it sets the carry steps at the codes 64j - 1 / 64j.

## Noise (estimates)

| source | tt / ss_cold / ff_hot | from |
|---|---|---|
| comparator, input-referred rms | 0.203 / 0.202 / 0.232 mV | model's .noise estimate of the comparator |
| kT/C, both sides' top nodes, rms | 0.137 / 0.126 / 0.162 mV | model, from the simulated top-node capacitance |

## Power

At 1.2 V, 27 C, 500 kS/s, one conversion of a +0.30 V input (power bench, transistors):

| supply | power |
|---|---|
| vdd, analog core (samplers, 18 drivers, comparator, trim switches) | 3.041 uW |
| vref | 0.255 uW |
| vrefh | 0.110 uW |
| vdd, SAR logic with its 29 output buffers | 4.705 uW |
| total | 8.11 uW (limit 20 uW, stretch 10 uW) |

The logic's netlist carries no wire loads of its own; the bench puts 1 fF on every node for
convergence, which adds to the logic's switching power, so its share errs high (docs/benches.md).

![power by supply](plots/power.png)

## References

Mean current into the converter from each reference over each 2 us period (a conversion, its
return and the next track), least and greatest over the convert bench's three periods at each
corner (the first of each of its runs: a conversion from the cold start at +0.31, -0.01 and
+0.67 V, then the next input; transistors); negative means the converter pushes charge back into
the source:

| corner | Vref | Vref/2 |
|---|---|---|
| tt | +0.258 to +0.273 uA | -0.251 to -0.063 uA |
| ss_cold | +0.268 to +0.284 uA | -0.260 to -0.063 uA |
| ff_hot | +0.248 to +0.268 uA | -0.219 to -0.018 uA |

vrefh must hold vref/2 within +-0.25 mV while it sources and sinks these currents (and the
switching charge within each cycle, which the mean does not show).

## Trim

Production trim of the bridge, TRIM[3:0]. Each die is trimmed once, at VDD = 1.2 V and 27 C, with
Vref = 0.9 V and Vref/2 = 0.45 V, CLK at 8 MHz (500 kS/s) and the inputs at 0.45 V common mode.
TRIM[3:0] is read while the converter tracks, so a new code holds from the next conversion on.

1. For each trim code T = 0 to 15: set TRIM[3:0] = T; apply a slow, linear differential ramp from
   -0.80 V to +0.80 V (output codes about 16 to 1008) so that each output code is hit at least
   128 times (about 131,000 conversions, 0.27 s a code); count the conversions of each output
   code, H(k).
2. The width of code k, in LSB: W(k) = H(k) / Hm(k), Hm(k) being the mean count of the 62 codes
   64j - 32 to 64j + 31 other than 64j - 1 and 64j, for the j that k belongs to.
3. Over j = 1 to 15 except 4, 8 and 12: e_P(T) = mean of W(64j - 1) - 1, e_N(T) = mean of
   W(64j) - 1 (LSB).
4. Choose the T with the smallest max(|e_P(T)|, |e_N(T)|); of equal ones, the lowest T. Hold it
   on TRIM[3:0] in operation.

One code step moves each side's carry by 0.08 to 0.13 LSB. The design's code at typical is 8
(trim/trim_code.sp, written by `make trim`). The carry bench finds it again at tt in every sign-off
run: the converter's own carry codes, where its decisions flip, give each side's error at code 8,
and the array's 16-code session how each code moves it (docs/trim.md). This procedure is written
from the carry bench's figures; it has not been run on a simulated ramp. The model's own trim of
each mismatch sample picks by the largest |DNL| at codes 64j - 1 and 64j and chose codes 6 to 9
(two of the ten samples 8).

## Area

| part | area | from |
|---|---|---|
| capacitor array (both sides, bridges, trim shunts, 42 dummies) | 74.40 x 122.68 um = 9127 um^2 | drawn (layout/cdac.py, `make layout`) |
| SAR logic | 6439 um^2 core (the flow places it at 40 % utilisation; its cells 3665 um^2 after the flow's buffering and hold repair, 2676 um^2 from synthesis) | placed and routed by the stock flow (flow bench), not drawn into this IP's layout |
| 2 samplers, 18 drivers, comparator, 2 trim switch banks, 29 logic buffers | about 5900 um^2 | estimate: each device's (W + 0.6 um a finger) x (L + 0.9 um), each MIM's (W + 1.2 um) x (L + 1.2 um), times 3 for wells, spacing and wiring, not drawn |
| total | about 21500 (0.022 mm^2) um^2 | estimate |

## Plots

Made by benches/datasheet_plots.py (`make plots`) from the sign-off run under Runs; the array's
picture by layout/cdac.py.

![DNL and INL](plots/dnl_inl.png)

![spectrum](plots/spectrum.png)

![capacitor array](cdac_layout.png)

## Runs

- Sign-off run: `.ci/run` on a clean clone of commit e109437, 2026-12-27 (03:12 UTC), this
  machine (8 cores, ngspice 45): `signoff run signoff/elmtap.toml`, run folders in
  build/signoff/elmtap/spec/ (power: power/tt; convert: convert/CORNER; carry: carry/CORNER;
  thresholds: thresholds/tt; agree: agree/tt_part_K; the model: model/CORNER and
  model/tt_sample_K; flow: flow/tt). The plots were made from that run's folders.
- The trim code: the carry bench at tt (`make trim`'s bench), 2026-12-26 (docs/trim.md).
- Comparator timing, R19: comparator_cold bench (docs/comparator.md).
- The drawn array's area: `make layout` (layout/cdac.py); the other blocks' area is the estimate
  stated above.
