# Sampler (spice/sampler.sp)

One side of Elmtap's input sampler: a bootstrapped NMOS T-switch from the input pin `vin` to the
array's top plate `top`, and a transmission gate that holds the LSB node `lsb` at `vrefh` while
tracking. Ports: `vin top lsb sample sample_b vrefh vdd vss`. One instance a side.

`sample` is high while tracking (4 cycles, 500 ns) and low in hold (12 cycles, 1.5 us) and in
reset; `sample_b` is its complement. Both are full-swing logic. In the logic (rtl/sar_logic.sv)
`sample` is a register and `sample_b = ~sample` through a cell, each buffered by an sg13g2_buf_2
in spice/elmtap.sp: so `sample` falls first at the end of track and `sample_b` rises one inverter
later; at the start of track `sample` rises first. The benches drive them in that order.

Every figure below is from the schematic (sg13_lv devices, cap_cmim, the kit's cparasitic wire
estimates; nothing is drawn). Runs of 2026-12-25 on this machine, ngspice 45, one thread a run.
"signoff sim" means `signoff sim signoff/elmtap.toml BENCH --corner C` in the project's root;
"work run" means a scratch deck outside the project, named with the bench it copies.

## Circuit

Main switch, a T-switch: XM1a (top side) and XM1b (input side), 0.3/0.13 um each, in series, their
gates on the bootstrapped node g, their bulk the isolated p-well cb. In hold the middle node n1 is
clamped to vrefh by XMk. The clamp's gate k is the complement of `sample` from a weak inverter
(XMkp 0.15/1 um, XMkn 0.3/0.13 um, 10 fF on k), so that the clamp turns on only after g has
fallen: a clamp that conducted while XM1a was still on would pull the top toward vrefh through it,
a charge that depends on the input.

Bootstrap: Cb (ct over cb, 150 fF) is charged to VDD in hold (ct to vdd through XMct, cb to 0 V
through XM3). In track XMtg joins ct to g and XM2 ties cb to vin, so g = vin + about 0.9 VDD
(g - vin = 1.09 V at tt, 0.98 V at ss_cold with vin = 0.9 V; tracking work run). Reset is a hold
state, so Cb charges before the first track (from 0 V, XMct charges 150 fF in under 1 ns; 125 ns
of reset is plenty).

No terminal pair of any device above 1.5 V (gate, drain, source and bulk pairs), edges included:
- hold to track: g first goes to ct = VDD (cb still at 0 V), then rises with cb. cb is charged from
  vin through the weak XM2 into XCp and the well, more slowly than the top plate settles, so cb
  stays at or below the top plate and g - top stays near VDD. This is the plain-VDD pre-track
  step, timed by the circuit's own ratio instead of a delay.
- track to hold: XM3 pulls cb (and with it ct) down as fast as XM9/XM10 pull g down, so ct - g
  stays below 1.5 V; XM9 (gate at vdd) cascodes the discharge path.
- every NMOS that touches g sits in one isolated p-well (nBuLay under, n-ring at vdd) tied to cb,
  which is vin in track and 0 V in hold: gate-bulk <= VDD in track. The PMOS n-well is ct.
- the clamp XMk sits in the substrate's p-well: in the cb well its vrefh diffusion would be
  forward biased by up to 0.45 V in track (cb = vin up to 0.9 V). n1 therefore crosses from the cb
  well to XMk (1 fF of wire estimated).

## Hold droop (R13, R14)

Leakage of an off sg13_lv NMOS at Vgs = 0 and 0.45 V across it, ff_hot (DC work run): 0.59 nA at
0.3/0.13 um, 0.69 nA at 0.15/0.13 um, 1.6 nA at 0.3/0.18 um, 7.1 nA at 0.3/0.5 um. The lv NMOS has
its highest threshold at the shortest length, so a longer or narrower switch leaks more. 0.25 LSB
over the hold allows about 0.15 nA at the top, so no device with its source under the top may sit
near Vgs = 0 with a voltage across it.

The first landing's switch was three 0.3/0.13 um devices in series with 100 fF on each inner node:
in hold the top-side device had almost no voltage across it as long as the top stayed where it
was sampled. The level shift breaks that: after the shift the top of the lower side is about
0.42 V above the inner node, which still holds the input; with a 5 mV input the top-side device
then has its source at 5 mV (Vgs about 0) and 0.42 V across it, its whole subthreshold current.

The T-switch mends it at that cause. With n1 at vrefh in hold, XM1a's lower terminal is the top or
n1, whichever is lower. After the shift every top plate is at or above about 0.42 V: the shifted
(lower) side starts at its input plus about 0.42 V, the other side at its input, at least 0.425 V
with the common mode at 0.45 V +- 25 mV, and the conversion brings both tops down toward the common
mode, not below it (each capacitor moves once, on one side, and together they take the level shift's
0.42 V back). So XM1a's gate is at least 0.42 V below its source, and its leakage falls from 0.59 nA
to the pA range (after the shift the 5 mV case drifts 3 uV in 1.35 us at ff_hot, about 1 pA). What
remains is the time between the end of track and the level shift (125 ns, the falling edge after
D9), when the lower side's top sits at its input under n1 at vrefh: at 5 mV and ff_hot that leaks
about 0.6 nA, 0.134 mV in the 103 ns the droop bench watches (0.16 mV over the whole 125 ns by the
same rate, 0.10 LSB).

A top held low and unshifted through the whole hold is not a state of the converter (it would need
both inputs near 0 V, outside the input common mode); there the T-switch leaks like one device
(droop_lo_ns_lsb 1.13 LSB at ff_hot), where the three-device stack drooped 0.12 LSB.

Droop bench, benches/sampler_droop.sp (written by benches/gen_sampler_droop.py; its docstring gives
the loads and cases): six samplers with their real loads, inputs through 1 kOhm at 5 mV, 0.45 V and
0.895 V, each with and without the level shift. droop_lsb is the worst of the four cases the
converter meets (lower input shifted: lo_sh, mid_sh; higher input unshifted: mid_ns, hi_ns): the
largest drift from 20 ns after the shift (or the end of track) to the end of the 1.5 us hold,
plus, in a shifted case, the drift over the 103 ns before the shift, in LSB of the top (1.662 mV).
Row sampler_droop: at most 0.25 LSB at every corner.

| corner | droop_lsb | lo_sh | mid_sh | mid_ns | hi_ns | lo_ns (not judged) | hi_sh (not judged) |
|---|---|---|---|---|---|---|---|
| tt | 0.0036 | 0.0019 | 0.0034 | 0.0017 | 0.0036 | 0.0051 | 0.0057 |
| ss_cold | 0.0032 | 0.0014 | 0.0029 | 0.0016 | 0.0032 | 0.00001 | 0.0044 |
| ff_hot | 0.083 | 0.083 | 0.0052 | 0.0022 | 0.0057 | 1.13 | 0.012 |

signoff sim sampler_droop at each corner, 2026-12-25, schematic (about 11 s a run); at the crossing
ff, 1.08 V, 105 C (`--corner ff_hot --at vdd=1.08`) droop_lsb is 0.081. At ff_hot lo_sh is 0.134 mV
before the shift and -0.003 mV in the window after it. The first landing's three-device stack in
the same bench (work run, ff_hot): lo_sh 1.09 LSB (-1.80 mV after the shift), mid_sh 0.005,
hi_sh 0.013, lo_ns 0.12, mid_ns 0.002, hi_ns 0.006.

## Tracking and the end of track

Tracking work run (a copy of the droop bench's loads, 0.9 V steps on the 1 kOhm source in a long
track): tau 4.3 ns (falling) and 6.1 ns (rising) at ss_cold, 3.0 and 3.9 ns at tt; settled to
0.18 mV (0.1 LSB) within 43 and 62 ns at ss_cold, against 500 ns of track. The three-device stack
took 7.4 and 8.7 ns (65 and 85 ns) in the same run.

Clamp timing at the end of track (work run, 5 mV input, the earliest case): g falls below 0.1 V 0.42
ns (ff_hot), 0.67 ns (tt) and 1.04 ns (ss_cold) before k reaches 0.3 V; n1 reaches 0.4 V 1.9 ns
(ff_hot) to 4.7 ns (ss_cold) after the end of track. With 1 fF on k the sample edge's feedthrough
lifted k to 1.51 V and pushed it to -0.19 V; with 10 fF k stays within -0.06 and vdd + 0.05 V.

Charge at the end of track, top - input 20 ns after track (droop bench): -1.12 / -1.30 / -1.45 mV at
tt for 5 mV / 0.45 V / 0.895 V, -0.70 / -0.87 / -1.01 mV at ss_cold, -1.70 / -1.81 / -1.97 mV at
ff_hot. It is the same on both sides for equal inputs; with the input it changes by 0.28 to 0.33 mV
over 0.89 V, a gain change of 0.04 % at most, and departs from a line by at most 0.023 mV (0.014
LSB) at mid-scale. The three-device stack gave -0.80 / -0.94 / -1.12 mV at ff_hot (its inner 100 fF
took part of the charge).

## Voltage stress (R10, R17)

Stress bench, benches/sampler_stress.sp (written by benches/gen_sampler_stress.py): a stiff
50 Ohm + 10 pF source with a full-swing 237 kHz sine, four conversions, sample and sample_b in the
logic's order. max_pair_v, the largest terminal-pair voltage of any device (row sampler_stress,
at most 1.5 V, every corner; row sampler_stress_ss_hv, the same at ss_cold's process and passives
at vdd = 1.32 V):

| run | max_pair_v | worst pair |
|---|---|---|
| tt | 1.350 V | XM9 drain-source (g - x) |
| ss_cold | 1.360 V | XM9 drain-source |
| ff_hot | 1.390 V | XM9 gate-bulk, XM8 gate-drain alike |
| ss_cold at vdd 1.32 V | 1.434 V | XM9 drain-source |

signoff sim sampler_stress at each corner and `--corner ss_cold --at vdd=1.32`, 2026-12-25,
schematic. The first landing's bench drove sample_b ahead of sample (1.340 / 1.353 / 1.399 V,
docs/benches.md; 1.458 V at ss, 1.32 V, 0 C, work run); the three-device stack in the logic's
order gave 1.392 V at ff_hot and 1.433 V at ss, 1.32 V, 0 C (work runs).

## LSB node and the carry (R15)

XMln and XMlp hold the LSB node at vrefh while tracking: at 0.45 V the NMOS carries it at ss_cold
(15.6 kOhm*um); 1 um each settles 1.7 pF from 0.9 V or 0 V to within 0.2 mV in 244 ns of the
500 ns at ss_cold (first landing's sizing run). In hold, XMln leaks into an LSB node near 0 V:
1.09 nA at 0.02 V, 0.13 nA at 0.1 V, under 0.01 nA above 0.2 V; XMlp adds 0.01 to 0.05 nA
(DC work run, ff_hot). An LSB-node charge reaches the top divided by about 32.

Carry bench at ff_hot, trim code 8 (work run: a copy of benches/carry.sp as of commit c8fdd19, which
has no comparator, with this sampler): carry_error_lsb 0.239 with the three-device stack (widths
1.239 / 1.239 / 0.924 / 0.925 for codes 64, 959, 63, 960), 0.134 with the T-switch (1.134 / 1.134 /
1.034 / 1.034; also signoff sim carry --corner ff_hot at commit 50dff8d: 0.134). Same copy, this
sampler: 0.034 at tt (1.034 / 1.034 / 1.030 / 1.030), 0.022 at ss_cold (1.022 / 1.022 / 1.015 /
1.015); at ff_hot, trim code 0: 0.834 (0.277 / 0.277 / 0.166 / 0.166), trim code 15: 0.829 (1.829 /
1.829 / 1.738 / 1.738). The codes 0 and 15 show the trim's reach at ff_hot; the difference between
codes 64/959 and 63/960 is 0.11, 0.10 and 0.09 LSB at codes 0, 8 and 15.

Where the rest comes from (probe copy of the same run at ff_hot, code 8, with zero-volt sources in
the sampler's and the trim switches' connections to the LSB nodes; currents averaged over the
quiet 80 ns of each decision cycle from D6 to D0):
- the top-side leakage is now 0.02 nA a side (was the R14 mechanism: the carry bench's lower input
  of 78 mV sits under a top shifted to about 0.50 V);
- the 1.034 of codes 63 and 960 is the array's own part (the cdac's weight bench gives +0.030 at
  ff_hot) with the two LSB nodes' leakage nearly equal;
- codes 64 and 959 keep 0.10 LSB more: the shifted side's LSB node sits at 0.88 V and loses 3.3 nA
  to the trim switches (spice/cdac.sp: the off shunts' grounding NMOS and the on shunt's
  transmission gate, each with 0.88 V across it at Vgs = 0), while the other side's LSB node falls
  from 0.44 to 0.03 V and loses 2.3 to 0.6 nA to them; the sampler's XMln puts 0.03 to 0.8 nA back
  into that node at its lowest. About 2.3 nA of difference over 750 ns, divided by 32 at the top:
  0.1 LSB. The trim switches are the cdac's; the sampler's own share, XMln's current, is about -0.01
  LSB by the same estimate.

## In the converter

signoff sim convert --corner ff_hot at commit 50dff8d (2026-12-25, schematic, about 15 minutes):
fit_error_lsb 0.70, codes 698, 47, 976, 387 for +0.30, -0.75, +0.75, -0.20 V, cm_max_v 0.6859,
cm_swing_mv 212.9, the first conversion after a cold start included; the same codes as with the
three-device stack (docs/benches.md). tt and ss_cold were not rerun with this sampler.

## Design history

- Three 0.3/0.13 um in series with 100 fF on each inner node (first landing): droop at most 0.19 mV
  over the hold at ff_hot without the level shift (its design runs), 1.80 mV after it at 5 mV (R14).
  A single 0.5 um switch leaked 1.2 nA at ff_hot with the top or the input at 0 V. Replaced by the
  T-switch.
- Clamp gate from a weak inverter: a 0.15/0.5 um pull-up left 0.08 ns (ff_hot) and 0.16 ns (tt)
  between g below 0.1 V and k at 0.3 V; 0.15/1 um leaves 0.42 and 0.67 ns.
- XM1a at 0.15 um: less charge at the end of track (-1.20 against -1.75 mV at 5 mV, ff_hot), but
  more leakage before the shift (0.155 against 0.134 mV): kept at 0.3 um.

See docs/failures.md (Sampler) for the failures met on the way.

## Not covered here

- Crossings other than ss, 1.32 V, 0 C (the project's list of crossings is not run yet).
- The droop bench's top carries a linear 28 fF for the comparator and wiring; the converter's own
  benches (convert, carry with the comparator) see the real load.
- Layout: the schematic carries the kit's cparasitic estimates for g, ct, cb, n1 and k.
