# Comparator: offset change with common mode, recorded attempts

Budget (architecture, DNL): the comparator's input offset may change by at most 0.2 LSB
(0.35 mV) at 3 sigma between the decisions' common modes, 0.45 V and 0.70 V. Measure: one-sigma
steps of threshold (delvto) and current factor (factuo) from the kit's mismatch parameters on
each device of every matched pair (input, reset, hold/pull-up, latch NMOS, latch PMOS, output
buffers), the input offset found by transient bisection at each common mode, each pair's change
taken, combined root-sum-square, times 3. All figures are schematic, from block runs in the
work folders made while designing (not in CI); the delay figures are the comparator bench's (0.5 LSB,
both signs, from the opposite previous decision).

| attempt | design | delay ss_cold, CM 0.72 V | 3 x RSS offset change tt / ff_hot / ss_cold | noise estimate (.noise, stage 1) |
|---|---|---|---|---|
| 1 | pair 8/0.3 um (2 fingers), tail 2/0.13, reset 0.3/0.13, hold 0.7/0.13, latch 1/0.13, latch tail 0.5 on clk | 4.36 ns | at least 26 mV at tt (first read as 3.1 mV: the +-20 mV search span clipped the latch steps) / at least 9 mV / not run | 0.39 to 1.14 mV rms |
| 2 | as 1, the latch tail on a twice-inverted clock (opens after stage 1 starts), latch NMOS 2/0.8 um (sigma Vth 3.1 mV), 9.8 fF MIM on each integrating node | 4.80 ns | 2.15 / 4.89 / 123 mV | 0.28 to 0.72 mV rms |
| 3 | latch released by the integrating nodes themselves (NMOS feet 2/0.4 um gated by d1/d2 under the latch NMOS 2/0.26 um); the pair 16/0.3 um (4 fingers) in a well held one PMOS diode drop below vdd (forward body bias: 0.44 V at ss_cold, 0.35 V at tt, 0.19 V at ff_hot; 0.22 to 0.34 uA static); tail a 0.4/0.3 um switch that degenerates the pair | 6.71 ns (signoff sim comparator: 6.73 ns) | 0.291 / 0.235 / 0.293 mV: within the 0.35 mV budget | 0.25 to 0.40 mV rms: over the 0.25 mV budget at tt and ff_hot |
| 4 | as 3, with 2/0.3 um PMOS cascodes (gates at vss, wells at nb) between the pair and d1/d2, the pair's drains reset to vss by 0.15/0.5 um NMOS, d1/d2 reset by 0.15/0.13 um, tail 0.6/0.3 um (against the kick, R23, R24) | 7.72 ns (signoff sim comparator, 2026-12-25) | not rerun as steps; over the kit's mismatch (signoff sim comparator_offset --samples 10, tt, 2026-12-25): 0.006 to 0.124 LSB (at most 0.22 mV), offsets -2.66..+2.60 mV (sigma 1.8 mV); attempt 3 under seeds 1..3 of the same deck (scratch): 0.143, 0.095, 0.051 LSB | not rerun |

Attempt 2 also tried, and dropped: a current-limiting stage-1 tail (5.3 to 17 ns at ss_cold, or
the latch deciding on its own mismatch); stronger hold devices (15.3 ns); a StrongARM-like second
stage gated by the integrating nodes (24 to 29 ns: stage 1 must first reach an NMOS threshold).

Cause, common to all: at ss_cold (1.08 V, 0 C) with the inputs at 0.70 to 0.72 V, the PMOS pair
has about 0.36 V of |Vgs| and carries about 25 nA/um. Its integrating nodes rise at tens of mV/ns,
so to decide within 8 ns the latch must take over after a small swing: the stage-1 gain before
regeneration is a few at tt and under 1 at ss_cold, and later-stage mismatch divided by that
common-mode-dependent gain sets the offset change. The 8 ns row and this budget pull against each
other in this topology at this common mode.

Attempt 3 also tried, and dropped: a mirrored current-source tail with the well bias (11.5 ns, 27 ns
or no decision at ss_cold: the tail's source node leaked down to 0.65 V in reset, and the
weak-inversion source needed 0.1 V of headroom); a 2/0.13 um switch tail (5.24 ns, but the
stage-1 gain went from 8.7 to 14 between 0.45 and 0.70 V at ss_cold, and the feet's threshold
alone moved the offset by 0.5 mV); attempt 2's topology with the well bias (2.73 ns, 4 to 5 mV a
mismatch step at ss_cold); a keeper on the tail node (within budget, but it held the pair
conducting in reset and put a 6 fF step into the input capacitance where inp crosses inn).

State after attempt 3: the offset-change budget is met at the three corners (schematic, block
runs); the noise estimate is 0.25 to 0.40 mV rms against 0.25 mV (worst at ff_hot, where the
integration window is about 0.7 ns), not yet met; the input capacitance is 17.9 to 18.7 fF over
0 to 0.9 V (tt), whose quadratic part is about 0.1 LSB of bow on the 0.43 pF top plate (an
estimate from the end points, not simulated with the array); the source-to-well junction current
of the forward-biased pair was not measured.

## Attempt 4: the kick (R23, R24)

The first landing's comparator put 7 to 12 mV of common mode onto the top plates at each clock
rise (tail node ts jumping by 0.2 to 0.4 V, then d1/d2 rising through the pair's gate-drain
capacitance), and the plates' unequal hold resistance turned it into 0.2 to 0.5 LSB of offset at
decisions near their thresholds (kick bench, tt). Tried, in a small bench (the comparator on two
0.43 pF plates held through 2 kOhm and 0.5 kOhm: difference at the latch's split, zero input) and
the delay bench at ss_cold, CM 0.72 V (scratch runs, 2026-12-25):

| variant | kick, tt / ss_cold / ff_hot | delay ss_cold |
|---|---|---|
| attempt 3 | 1.44 / 0.21 / 3.62 mV | 6.73 ns |
| cascodes 8/0.13 um, gates at vss | 0.22 / 0.05 / 0.56 mV | 10.6 ns |
| cascodes 4/0.3 um | 0.17 mV (tt) | 8.59 ns |
| cascodes 2/0.3 um, wells at nb | 0.22 / - / 0.95 mV | 7.70 ns |
| cascodes 1/0.3 um, wells at their sources | 0.39 / - / 1.72 mV | 7.69 ns |
| cascodes 2/0.3 um, pair's drains reset, tail 0.4/0.3 um | 0.22 mV (tt) | 8.98 ns |
| the same, tail 0.6/0.3 um (kept) | 0.37 mV (tt) | 7.70 ns |

Cascodes whose pair-side nodes float in reset were dropped: those nodes decayed to levels set by
the previous decisions (0.06 V against 0.26 V after a conversion of code 1000) and the next D9
read 1.5 LSB of offset at a residue of 0.03 LSB (kick bench, tt). A cancelling device on the
inputs (a dummy PMOS pair whose source and drain fall when ts rises) was weighed and not built: it
would add about 40 fF of input capacitance that switches off above vdd - |Vth|, within the input
range, against the R9 limit and alpha.

In the converter (kick bench, largest offset at decisions within 1 LSB of their threshold;
schematic; the kept design's tt and ss_cold by signoff sim, the rest scratch runs of the same deck,
2026-12-25):

| design | tt | ss_cold | ff_hot |
|---|---|---|---|
| attempt 3, driver's vss switch 1 um | about 0.56 LSB (codes 20 and 1000, D0; this run's alpha was misread and the figure is rescaled with alpha = 0.92) | - | - |
| attempt 3, vss switch 0.55 um | 0.28 LSB (D8 of code 255; code 768's D8 read -0.47 LSB at a residue of 1.05 LSB) | - | - |
| cascodes 2/0.3 um floating, vss switch 0.55 um | 1.47 LSB (the memory above) | - | - |
| attempt 4 with 0.3/0.13 um resets, vss switch 0.55 um | 0.107 LSB | 0.085 LSB | 0.206 LSB |
| attempt 4 (kept), vss switch 0.55 um | 0.112 LSB | 0.081 LSB | 0.210 LSB |
| attempt 4, vss switch 0.6 um | 0.164 LSB | - | 0.110 LSB |

The vss switch cannot suit both: tt wants it at about the vref PMOS's 1.38 kOhm (0.55 um), ff_hot
at its 1.15 kOhm (0.6 um or more). What is left: at ff_hot a decision splits about 1 ns after the clock, before the kick has
returned through the plates, and the b7 pair (vref PMOS against vss NMOS, 1147 against 1363 Ohm
there) leaves about 0.16 LSB at the codes next to 255/256 and 767/768; at tt the D8 decision,
where the shifted side's plates are all on the vref PMOS and the other side's on the vrefh TG
(1380 against 436 Ohm), leaves 0.11 LSB. The comparator's own response to a residue of r LSB adds
about -0.1 r at tt (a compression, which never turns a decision), part of every judged figure.

## Attempt 5: the reset's timing and kick-cancelling capacitors (R24, R29, R23)

Attempt 4 left three project rows missed in the converter (CI run of 7d422a6, extracted array):
the top plates 72 to 104 mV below ground at the level shift (rail_excursion, 50 mV), the highest
decision common mode 0.701 to 0.707 V (cm_max, 0.70 V), and the kick (above). The pair let go of
its channel charge on the clock's fall, inside the drivers' break-before-make gap, and pulled the
floating shifted plates below ground.

Kept: the reset waits for a copy of the clock delayed on its fall only (ckb = NOR(clk, ckd), a
0.15/6 um pull-up into an inverter: 3.0 / 4.4 / 2.7 ns at tt / ss_cold / ff_hot; 4 um gave 1.77 /
2.68 / 1.54 ns and 2 um 0.94 ns at tt, scratch decks, 2026-12-25), so the pair lets go after the
plates are held again; and 6.3 fF MIM capacitors from ckb to each input, which pull the top plates
down as the pair turns on and lift them as it lets go. In the converter (signoff sim, 2026-12-25,
extracted array):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rail_excursion_mv (convert; at most 50) | 3.8 | 7.8 | 4.3 |
| cm_max_v (convert; at most 0.70) | 0.683 | 0.683 | 0.685 |
| kick_lsb (kick; at most 0.1) | 0.207 | 0.048 | 0.165 |
| dcm_max_v (kick; at most 0.72) | 0.684 | 0.682 | 0.686 |

The kick bench's input placing (benches/gen_kick.py) was set again for the new gain (1.106 codes
an LSB of input at tt, from the residues at D8 of codes 255 and 768 in a run of this design), so
the judged decisions lie within 1 LSB of their thresholds (it was 1.085).

The worst kick is now 0.207 LSB (tt) against attempt 4's 0.280 LSB (ff_hot); tt itself got worse
(0.150 to 0.207), ff_hot and ss_cold better. The kick row stays missed (signoff/pending:
elmtap:spec:kick, best figure 0.207 LSB). Its remaining cause is the one named under attempt 4: the
two sides' plates held through unequal resistances (vref PMOS, vss NMOS, vrefh gate) while stage 1
integrates. Not tried: drivers whose three switches match in resistance at every corner, which
would cost driver energy (budget_driver_energy is already over) or settling at ss_cold.

Also tried after attempt 5: the kick-cancelling capacitors halved (1.4 x 1.4 um, about 3.3 fF a
side; the kick bench's placing left at 1.106; signoff sim in a work copy, 2026-12-25, extracted
array): kick_lsb 0.063 at tt (5 decisions judged) but 0.482 at ff_hot (11 judged), dcm_max_v
0.694 / 0.697 V; the offset change at ff_hot 0.027 to 0.205 LSB over the same ten samples
(0.029 to 0.206 with 6.3 fF), so the capacitors are not what moved the offset change. Not kept.

The capacitors' share of the kick at tt, seen while timing the kick bench (signoff sim kick --corner
tt in work copies, 2026-12-25): 0.145 LSB with the present comparator less its two capacitors,
0.207 with them, 0.145 with the comparator before the delayed reset. At tt the capacitors worsen
the kick; they are kept for the decision common mode (cm_max) and the rail excursion at every
corner (attempt 5).


## Attempt 6: integration held until the charge has returned (R30, R38, R39)

Judged where the running converter's decisions flip, attempt 5 moved D8's threshold by about
0.6 LSB at tt and the carry decision's by about 0.3 LSB at ff_hot (the kick bench reads the top
plates at the latch split, where this offset has acted and largely gone). The waveform of D8 at
its flipping input (forced path of code 256, tt, extracted array, steps of at most 20 ps): the
top plates' difference -0.94 mV settled, -10.8 mV at 0.3 ns after the clock's rise (the
capacitors' charge as ckb falls; bp7, on the vref PMOS, dips 22 mV and bn7, on the vrefh gate,
9 mV), back by 0.5 ns, then +0.4 to +0.5 mV, 1.4 mV above its settled value, from 0.75 to 1.0 ns
while the pair's drains charge through the cascodes' threshold and stage 1 starts to integrate
(d1/d2 leave vss at about 1.1 ns; the latch splits at about 1.8 ns).

Each variant below was judged by the threshold of one decision on a forced path: elmtap_core
with the extracted array, trim code 8, the logic's lines from PWL sources through sg13g2_buf_2,
one conversion a run up to the decision, the DC input found by bisection to 0.03 LSB; the figure
is the settled residue (top plates' difference 1 ns before the clock) at the flip, in LSB of the
input (1.758 mV). Scratch decks in a work folder, 2026-12-26; the comparator's figures are
signoff sim runs of work copies (comparator and comparator_cold at ss_cold, comparator_offset over
the 10 samples at tt).

| variant | D8 of 256, tt | D6 of 64, tt | D6 of 64, ff_hot | D8 of 256, ss_cold | delay ss_cold | offset change, tt, 10 samples |
|---|---|---|---|---|---|---|
| attempt 5 | -0.553 | -0.286 | -0.268 | +0.018 | 6.69 ns | 0.019 to 0.164 |
| b7, b6, b5 drivers 3x wider (every device) | -0.272 | - | -0.248 | - | - | - |
| all 18 drivers 3x wider | -0.268 | - | - | - | - | - |
| vref PMOS 3x (its resistance the vrefh gate's at tt) | -0.023 | - | - | - | - | - |
| vref PMOS and vss NMOS 3x | - | - | -0.222 | - | - | - |
| kick-cancelling capacitors removed | -0.786 | - | - | - | - | - |
| d1/d2 held by 1 um NMOS until ckr, one slow inverter, released 1.1 ns after the clock at tt | -0.538 | - | - | - | - | - |
| the same, released 2.1 ns after | -0.006 | -0.005 | 0.000 | 0.000 | 7.07 ns | 0.04 to 2.04 (holds 0.5 um) |
| the pair's drains held at vss until ckr (d1/d2 as before) | -0.526 | - | -0.117 (released 0.9 ns after) | - | 8.71 ns | 0.029 to 0.109 |
| d1/d2 held by 2 um, ckr sharpened by three inverters | -0.019 | - | - | - | 7.57 ns | 0.006 to 0.232 |
| the same, the pair's drains shorted in reset, feet 2/0.4 um | - | - | - | - | 6.91 ns | 0.004 to 0.269 |
| kept: the same, feet 4/0.4 um | -0.001 | - | +0.004 | +0.003 | 7.68 ns | 0.003 to 0.186 |

- Equal driver resistance at tt mends D8 at tt, but not the carry decision at ff_hot, where the
  latch splits about 1 ns after the clock, inside the charge's first and fastest part; there the
  plates' capacitive paths as much as their switches' resistances set the difference. No sizing
  matches the three switches at every corner (docs/driver.md).
- Holding the integrating nodes until the charge has returned removes the offset at every corner
  tried. What it costs is stage 1's gain: the pair's drains no longer charge from vss inside the
  integration, a step that had about doubled the gain. A slow release (one minimum inverter on a
  weak pull-up) let the holds' and the feet's mismatch act during about 0.3 ns and gave up to
  2 LSB of offset change; three inverters sharpen it. Holding the pair's drains instead of d1/d2
  keeps the gain but moves the drains at the release, and their gate-drain charge acts within the
  integration (-0.53 LSB). The kept design doubles the latch's feet to win the offset change back,
  and shorts the pair's drains together in reset rather than pulling them to vss, which buys back
  0.7 ns at ss_cold.
- The gain is lower still at ff_hot: the feet's sensitivity (offset per mV of their threshold) is
  0.276 / 0.219 mV/mV at the two common modes against attempt 5's 0.097 / 0.084 (scratch, nominal
  devices with 2 mV steps). Over the 10 samples the offset change is 0.025 to 0.247 LSB at ss_cold
  and 0.059 to 0.455 LSB at ff_hot, against attempt 5's 0.008 to 0.206 and 0.029 to 0.206 (signoff
  sim comparator_offset --samples 10 in work copies, 2026-12-26); the row holds it at tt only.
