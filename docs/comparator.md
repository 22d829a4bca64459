# Comparator (spice/comparator.sp): design notes

PMOS-input double-tail dynamic comparator with an SR latch. clk high = evaluate, clk low = reset.
outp goes high when inp > inn, outn when inn > inp; the SR latch holds the decision through the
reset half, so the logic reads it at clk's fall.

Ports: inp inn (top plates), clk (from the logic through sg13g2 buffers), outp outn (logic
inputs), vdd vss.

## Circuit

- Stage 1 (integrator): PMOS pair M1/M2 under a clocked PMOS tail Mt, each drain through a PMOS
  cascode (Mc1/Mc2, gates at vss) to an integrating node d1/d2. In reset (ckb high) the tail is off,
  Mr1/Mr2 hold d1/d2 at vss and Mqe shorts the pair's drains c1/c2 together. Evaluation starts with
  the tail: the pair turns on and its current flows through the cascodes into d1/d2, still held;
  only when ckr falls, 2.0 / 3.0 / 1.7 ns after the clock's rise at tt / ss_cold / ff_hot, do d1/d2
  integrate, the side of the LOWER input faster (the delayed start, below). The pair's and cascodes' well nb sits one PMOS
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
  resets the latch. ckr is ckb delayed on its fall only (a weak 0.15/4 um pull-up, then three
  inverters of rising size for a sharp edge) and releases d1/d2; it rises with ckb. Two 6.3 fF MIM capacitors from ckb to inp and inn cancel part of the pair's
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

## The kick and the delayed start (R23, R24, R30, R38, R39)

At each clock rise the tail node ts jumps from where it floated in reset (the lower input plus a
threshold) to near vdd, the pair's channel forms and its drains c1/c2 rise to the cascodes'
threshold: all of it pulls charge through the pair's gate capacitances onto the top plates, and the
capacitors from ckb (below) push the other way, first and faster. The plates return that charge
through their drivers. Where the two sides' plates are held through unequal impedances (the vref
PMOS, the vrefh transmission gate, the vss NMOS; their capacitances as well as their resistances,
since the first part of the charge comes within 0.3 ns), the top plates' difference swings for
about 1.5 ns at tt: -10.8 mV at 0.3 ns and +1.4 mV from 0.75 to 1.0 ns in D8's state, where one
side's plates are all on the vref PMOS and the other's on the vrefh gate (docs/comparator-attempts.md,
attempt 6). The comparator sees that swing as input. With stage 1 integrating from the clock's
rise, it moved D8's threshold by -0.55 LSB of input at tt and the carry decision's (D6 of code 64)
by -0.27 LSB at ff_hot, where the latch splits within about 1 ns; a reading of the top plates
where the latch splits missed it (the swing is over by then).

Stage 1 now integrates only after the swing: Mr1/Mr2 hold d1/d2 at vss until ckr falls, 2.0 ns
after the clock's rise at tt, 3.0 at ss_cold and 1.7 at ff_hot, while the pair's current already
flows through the cascodes into them. The thresholds on the same forced paths move by -0.001 (D8,
tt), +0.003 (D8, ss_cold) and +0.004 LSB (D6, ff_hot). No driver sizing did as much:
equal resistances at tt mended D8 at tt but not D6 at ff_hot (attempt 6). The converter's own
figures, found where its decisions flip, are the carry and thresholds benches' (docs/benches.md).

The release must be sharp: held through a slow edge, the holds' and the feet's mismatch acted for
about 0.3 ns and the offset change reached 2 LSB in one sample of ten; three inverters after the
weak pull-up give ckr a sharp edge. The holds are 2/0.13 um so that d1/d2 stay within a few
mV of vss while the pair's current flows (0.5 um left them 75 mV up at ff_hot).

What the delayed start costs is stage 1's gain. Before, the pair's drains charged from vss to the
cascodes' threshold inside the integration, the faster side first, which about doubled the
stage's gain before the latch; now that happens inside the hold. The feet went from 2/0.4 to
4/0.4 um to keep the offset change between D9's and D8's common modes under 0.2 LSB at tt (their
mismatch is its largest term), and the delay at ss_cold rose from 6.69 to 7.68 ns. Since the
pair's drains no longer need to start from vss, Mqe shorts them together in reset instead: no
memory of the last decision (left floating apart, they kept 0.06 and 0.26 V and gave 1.5 LSB of
offset), a start near the cascodes' threshold, and 0.7 ns less at ss_cold than with the drains
reset to vss. At ff_hot the gain is lower still (the feet's offset per mV of their threshold
0.28 / 0.22 against 0.10 / 0.08 before, nominal devices), and the offset change over the ten
samples there reaches 0.455 LSB (signoff/pending: budget_offset_change).

The cascodes keep the pair's drains still while d1/d2 integrate and then rise to vdd after the
decision, so that rise reaches the top plates only weakly.

R24: at the level shift the shifted side's plates float for the drivers' break-before-make gap, on
the same clock edge where the comparator's reset used to pull the pair's charge back out of the
top plates (a low top plate went to -0.23 V in the first landing's kick bench, and 72 to 104 mV
below ground in the convert bench of the CI run of 7d422a6). The reset waits about 3 ns for the
delayed clock ckd, so the tail turns off and the pair lets go after the drivers' break-before-make
has ended (0.35 to 0.75 ns after the clock's fall) and the plates are held again; evaluation still
starts on clk's rise, so the delay costs nothing in decision time and the reset half keeps 59 ns.
Capacitors from ckb to each input: ckb falls 1.2 V as the pair turns on, pulling the top plates
down by about the charge that the pair's turn-on pushes up, and rises as the pair lets go, lifting
them. 6.3 fF a side takes the highest decision common mode from 0.704 to 0.684 V at tt (R29) and
costs about 1.4 % of alpha (the top node is about 430 fF); without them D8's threshold moved by
-0.79 LSB instead of -0.55 before the delayed start (attempt 6).

With both, the convert bench finds the top plates at most 2.2 / 6.1 / 2.6 mV below ground at
tt / ss_cold / ff_hot (signoff sim convert in a work copy of commit 7a048ac, 2026-12-26, extracted
array), against the 50 mV row.

## Well bias at power-up (R19)

The well bias nb starts at vdd when the supply comes up (its 0.2 pF hold capacitor sits between
vdd and nb) and is pulled down by the weak sink (0.22..0.34 uA). With the clock running from
t = 0 (every evaluation disturbs nb: the worst case; in the converter the comparator's clock is
held low in reset and track), at ss_cold: nb 1.07 V at 50 ns, 0.69 V at 500 ns, settled
(0.638 V, within 3 uV of its value at 4 us) by 1.0 us; decisions at 5, 130, 255, 380, 505, 630,
755 ns took 28, 18, 12.6, 9.0, 7.2, 6.3, 6.4 ns (scratch run of benches/comparator_cold.sp with the
comparator before the delayed start, 2026-12-25; the present one decides in 7.23 ns at 1 us, the
row's figure below). The converter's first decision comes 1.06 us after power-up with the
logic's 200 ns reset (D9 after 500 ns of track and 62.5 ns of hold, from the first track starting
at the falling edge after the reset's release); the comparator decides within 8 ns from 0.5 us
after power-up at ss_cold. Least reset time: none is needed by the comparator (a decision 562 ns
after power-up, the earliest the logic can make with no reset, is within 8 ns); the logic's own
reset is what the datasheet states. The row cold_delay holds the decision at 1 us (comparator_cold
bench).

## Decision common mode (R29)

The convert bench reads the common mode of the top plates where the latch splits, with inputs at
0.475 V common mode (its row cm_max, at most 0.70 V): 0.682 / 0.682 / 0.682 V at tt / ss_cold /
ff_hot, the D8 decisions (signoff sim convert in a work copy of commit 7a048ac, 2026-12-26,
extracted array; 0.683 / 0.683 / 0.685 V before the delayed start, 0.702 / 0.699 / 0.707 V before
the kick-cancelling capacitors). The comparator bench's 0.72 V stays above it.

## Figures (schematic)

signoff sim runs of this comparator in a work copy of commit 7a048ac, 2026-12-26, the comparator
alone:

| bench | corner | figure | row |
|---|---|---|---|
| comparator | ss_cold | delay_ns 7.68 (CM 0.72 V, 0.5 LSB, both signs; 6.69 before the delayed start) | comparator_delay, at most 8: met |
| comparator_cold | ss_cold | cold_delay_ns 7.23, nb_mv_1us 0.004 (6.46 before) | cold_delay, at most 8: met |
| comparator_offset (10 samples of the kit's mismatch) | tt / ss_cold / ff_hot | offset_change_lsb 0.003 to 0.186 / 0.025 to 0.247 / 0.059 to 0.455 (before the delayed start: 0.019 to 0.164 / 0.008 to 0.206 / 0.029 to 0.206, partly other draws, since the kit draws mismatch in the netlist's order) | offset_change, at most 0.2 in every sample (a row at tt only): met at tt; three samples of ten over it at ss_cold and six at ff_hot |

The thresholds of the converter's decisions, found where they flip on the running converter, are
in docs/benches.md (carry and thresholds benches).
