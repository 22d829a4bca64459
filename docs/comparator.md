# Comparator (spice/comparator.sp): design notes

PMOS-input double-tail dynamic comparator with an SR latch. clk high = evaluate, clk low = reset.
outp goes high when inp > inn, outn when inn > inp; the SR latch holds the decision through the
reset half, so the logic reads it at clk's fall.

Ports: inp inn (top plates), clk (from the logic through sg13g2 buffers), outp outn (logic
inputs), vdd vss.

## Circuit

- Stage 1 (integrator): PMOS pair M1/M2 under a clocked PMOS tail Mt, each drain through a PMOS
  cascode (Mc1/Mc2, gates at vss) to an integrating node d1/d2. In reset (ckb high) the tail is off,
  Mr1/Mr2 hold d1/d2 at vss and Mq1/Mq2 hold the pair's drains c1/c2 at vss; in evaluation the pair
  charges d1/d2, the side of the LOWER input faster. The pair's and cascodes' well nb sits one PMOS
  diode drop below vdd (forward body bias from a static bias branch), which lowers their threshold.
- Stage 2 (latch, released by stage 1): Mi1/Mi2 (NMOS, gates on d1/d2) are the feet of the
  cross-coupled latch Mna/Mnb, Mpa/Mpb, whose outputs lp/ln are held at vdd in reset by Mp1/Mp2.
  No clock releases the latch: it draws no current until d1/d2 reach the feet's threshold, so the
  stage-1 gain before regeneration is the pair's gm/ID times that swing (0.3..0.45 V) at every
  corner and common mode. inp > inn -> d2 faster -> ln falls -> sn rises -> outp = 1.
- Output: equal inverters on lp/ln (the same load on both whatever the SR state), then a NOR SR
  latch.
- Clock: ckb = NOR(clk, ckd), where ckd is clk delayed through a weak 0.15/6 um pull-up into an
  inverter: ckb falls (evaluation starts) with clk's rise, and rises (reset) 3.0 ns after clk's fall
  at tt (4.4 ns at ss_cold, 2.7 ns at ff_hot; plain deck of this schematic, 2026-12-25). ck2 = !ckb
  resets the latch. Two 6.3 fF MIM capacitors from ckb to inp and inn cancel part of the pair's
  charge at both edges (below).

## Why the sizes are what they are

At ss_cold (1.08 V, 0 C) and common mode 0.70..0.72 V the pair has |Vgs| = 0.36 V; with its well
at vdd it carries ~25 nA/um and d1/d2 rise at ~30 mV/ns, too slow to integrate a useful swing within
the 8 ns row (a latch released by a clock delay then decided on its own mismatch: offset change
123 mV at 3 sigma). A forward body bias of ~0.44 V there (0.35 V at tt, 0.19 V at ff_hot: the diode
tracks the PMOS threshold) raises the pair's current several times. The offset change between
common modes 0.45 and 0.70 V is the latch's mismatch divided by the stage-1 gain, which moves with
the pair's gm/ID: the narrow tail Mt degenerates the pair at the low common mode (large current,
small gm/ID) and costs only a few tens of mV of headroom at ss_cold 0.72 V, where the current is
small. The recorded attempts are in docs/comparator-attempts.md.

## The kick (R23, R24)

At each clock rise the tail node ts jumps from where it floated in reset (the lower input plus a
threshold) to near vdd, and d1/d2 then rise through most of a volt: both pull charge through the
pair's gate capacitances onto the top plates, about 7 to 12 mV of common mode at tt (far more for
an input near ground, whose device is then in strong inversion). That charge returns through the
bottom plates' drivers. Where the two sides' plates are held through unequal resistance (the vref
PMOS against the vss NMOS or the vrefh transmission gate), the top plates' difference moves while
stage 1 integrates: a code-dependent offset. The first landing gave 0.2..0.5 LSB at decisions near
their thresholds at tt (kick bench, first-landing comparator and driver).

Two changes cut it:
- The cascodes hold the pair's drains still while d1/d2 integrate, so the gate-drain charge of the
  16 um pair no longer follows d1/d2; in a small bench (the comparator on two 0.43 pF plates held
  through 2 kOhm and 0.5 kOhm) the difference at the split fell from 1.44 to 0.22 mV at tt and
  from 3.6 to 0.56 mV at ff_hot (8/0.13 um cascodes; the 2/0.3 um ones kept here cut less at ff_hot,
  0.95 mV, and keep the ss_cold delay under 8 ns). The cascodes' drains-side nodes c1/c2 must be
  reset: left floating they decayed in reset to levels set by the previous decisions (0.06 and
  0.26 V after a conversion of code 1000) and the next D9 read 1.5 LSB of offset.
- The driver's vss switch now holds its plate through the vref switch's resistance
  (docs/driver.md), so every plate pair that a decision split returns the charge equally.

The tail went from 0.4/0.3 um to 0.6/0.3 um to pay for the cascodes' headroom at ss_cold (with
0.4/0.3 um: 9.0 ns).

R24: at the level shift the shifted side's plates float for the drivers' break-before-make gap,
on the same clock edge where the comparator's reset pulls its charge back out of the top plates:
a low top plate went to -0.23 V (kick bench, tt, with 0.3/0.13 um resets). Weak pair resets
Mq1/Mq2 (0.15/0.5 um) spread that charge over a few ns, but the convert bench still found the top
plates 72 to 104 mV below ground (extracted array, CI run of 7d422a6): the pair lets go of its
channel charge as the tail turns off, on the clock's fall itself, while the shifted plates float.

Two changes mend it (attempt 5, docs/comparator-attempts.md):
- The reset waits about 3 ns for the delayed clock ckd, so the tail turns off and the pair lets go
  after the drivers' break-before-make has ended (0.35 to 0.75 ns after the clock's fall) and the
  plates are held again. Evaluation still starts on clk's rise, so the delay costs nothing in
  decision time; the reset half keeps 59 ns.
- Capacitors from ckb to each input: ckb falls 1.2 V as the pair turns on, pulling the top plates
  down by about the charge that the pair's turn-on pushes up, and rises as the pair lets go, lifting
  them. 6.3 fF a side takes the highest decision common mode from 0.704 to 0.684 V at tt (R29) and
  costs about 1.4 % of alpha (the top node is about 430 fF).

With both, the convert bench finds the top plates at most 3.8 / 7.8 / 4.3 mV below ground at
tt / ss_cold / ff_hot (signoff sim, 2026-12-25, extracted array), against the 50 mV row.

## Well bias at power-up (R19)

The well bias nb starts at vdd when the supply comes up (its 0.2 pF hold capacitor sits between
vdd and nb) and is pulled down by the weak sink (0.22..0.34 uA). With the clock running from
t = 0 (every evaluation disturbs nb: the worst case; in the converter the comparator's clock is
held low in reset and track), at ss_cold: nb 1.07 V at 50 ns, 0.69 V at 500 ns, settled
(0.638 V, within 3 uV of its value at 4 us) by 1.0 us; decisions at 5, 130, 255, 380, 505, 630,
755 ns took 28, 18, 12.6, 9.0, 7.2, 6.3, 6.4 ns (scratch run of benches/comparator_cold.sp with this
comparator, 2026-12-25). The converter's first decision comes 1.06 us after power-up with the
logic's 200 ns reset (D9 after 500 ns of track and 62.5 ns of hold, from the first track starting
at the falling edge after the reset's release); the comparator decides within 8 ns from 0.5 us
after power-up at ss_cold. Least reset time: none is needed by the comparator (a decision 562 ns
after power-up, the earliest the logic can make with no reset, is within 8 ns); the logic's own
reset is what the datasheet states. The row cold_delay holds the decision at 1 us (comparator_cold
bench).

## Decision common mode (R29)

The kick bench reads the common mode of the top plates where the latch splits (|lp - ln| =
20 mV), with inputs at 0.475 V common mode: at most 0.684 V at tt, 0.682 V at ss_cold and 0.686 V
at ff_hot (the D8 decisions; signoff sim, 2026-12-25, with the kick-cancelling capacitors; 0.702 /
0.699 / 0.707 V without them). The convert bench's figure (cm_max, at most 0.70 V) is 0.683 /
0.683 / 0.685 V. The comparator bench's 0.72 V stays above both; the project's row kick_cm holds
it at every corner.

## Figures (schematic, 2026-12-25)

signoff sim runs of this comparator (delayed reset, kick-cancelling capacitors), 2026-12-25; the
comparator alone, or in the converter with the extracted array where the bench is the kick bench:

| bench | corner | figure | row |
|---|---|---|---|
| comparator | ss_cold | delay_ns 6.69 (CM 0.72 V, 0.5 LSB, both signs; before the capacitors 7.72) | comparator_delay, at most 8: met |
| comparator_cold | ss_cold | cold_delay_ns 6.46, nb_mv_1us 0.003 | cold_delay, at most 8: met |
| kick | tt | kick_lsb 0.207 (11 decisions judged), dcm_max_v 0.684, top_min_v +0.008, top_max_v 0.912, lsb_min_v 0.160, lsb_max_v 0.882 | kick, at most 0.1: missed; kick_cm, at most 0.72: met |
| kick | ss_cold | kick_lsb 0.048 (5 judged), dcm_max_v 0.682, top_min_v +0.004, top_max_v 0.909 | kick: met; kick_cm: met |
| kick | ff_hot | kick_lsb 0.165 (8 judged), dcm_max_v 0.686, top_min_v +0.008, top_max_v 0.927 | kick: missed; kick_cm: met |
| comparator_offset (10 samples of the kit's mismatch) | tt / ss_cold / ff_hot | offset_change_lsb 0.019 to 0.164 / 0.008 to 0.206 / 0.029 to 0.206 (before the capacitors: 0.006 to 0.124 / 0.015 to 0.178 / 0.012 to 0.109) | offset_change, at most 0.2 in every sample (a row at tt only): met at tt; one sample of ten over it at ss_cold and at ff_hot |

The offset change rose at ff_hot (0.109 to 0.206 LSB at most); the kit draws mismatch in the
netlist's order, so the six new devices also change which draw each device takes, and the two
sets of ten samples are not the same dies. Halving the capacitors left the worst ff_hot sample
at 0.205 LSB (docs/comparator-attempts.md), so the rise is the new draws', not the capacitors'
(signoff/pending: budget_offset_change).

The design before the delayed reset and the capacitors (attempt 4), for comparison (CI run of
7d422a6): kick_lsb 0.150 / 0.073 / 0.280 at tt / ss_cold / ff_hot, dcm_max_v 0.704 / 0.701 / 0.708.
Noise (.noise estimate of stage 1) was not rerun with the cascodes or the capacitors: the first
landing's 0.25 to 0.40 mV rms stands as the last figure (docs/comparator-attempts.md).
