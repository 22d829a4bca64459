# Driver (spice/driver.sp): design notes

Three-level bottom-plate driver for one capacitor plate of the Elmtap array, one size for all 18
plates.

    bot = vrefh + (shift - dn) * Vref/2
    (shift, dn) = (0,0) vrefh   (0,1) vss   (1,0) vref   (1,1) vrefh

Ports: shift dn (full-swing logic from sg13g2 buffers), bot (plate), vref vrefh, vdd vss.

## Switches

Three switches: a PMOS to vref (Vsg = 0.9 V when on, so a lone PMOS is enough at 1.08 V), a
transmission gate to vrefh (0.45 V sits where neither device is strong: at ss_cold the NMOS carries
it, 15.6 kOhm*um at 0.45 V from build/sizing/ron_ss_cold.csv; the PMOS helps on the way down from
0.9 V), and an NMOS to vss.

Hold resistance of each switch (DC, 1 uA into the plate; scratch runs of the schematic,
2026-12-25):

| switch | tt | ss_cold | ff_hot |
|---|---|---|---|
| vref PMOS 2.5 um | 1380 Ohm | 1628 Ohm | 1147 Ohm |
| vrefh TG, NMOS 5 um + PMOS 1.5 um | 436 Ohm | 1729 Ohm | 251 Ohm |
| vss NMOS 1 um (first landing) | 700 Ohm | 876 Ohm | 724 Ohm |
| vss NMOS 0.55 um (now) | 1337 Ohm | 1715 Ohm | 1363 Ohm |

(The TG's PMOS adds under 1 % at 0.45 V at every corner: it is off there.)

### Why the vss switch matches the vref switch (R23)

At each comparator clock rise the comparator's input pair puts charge on both top plates (its
kick); that charge returns through the bottom plates' drivers, and if one side's plates are held
through more resistance than the other's, the top plates' difference moves while the comparator
integrates: a code-dependent offset. In this switching scheme every decided plate pair is one of
two kinds: the side that moved was the shifted side (vrefh on both sides: TG against TG, equal) or
the unshifted side (vref on the shifted side against vss on the other: PMOS against NMOS). With the
NMOS at 1 um the PMOS held its plate through twice the NMOS's resistance at tt and ss_cold; at
0.55 um the two are within -3..+19 % at the three corners. The plates not yet decided (the shifted
side at vref, the other at vrefh: PMOS against TG) cannot be matched at every corner, since the TG's
NMOS has 0.63 V of gate drive at ss_cold and 0.87 V at ff_hot; their share is left to the
comparator's smaller kick (docs/comparator.md).

A 0.5 um vss switch took 16 ns for vrefh->0 at ss_cold in the first cut's runs (16 Cu plate, to
0.1 LSB; the plan's limit is 30 ns); the 0.55 um switch takes 16.3 ns with the drawn array's
wiring on the plate (below).

## Sizes against settling

**Now (vss NMOS 0.55 um).** One driver (spice/driver.sp as committed) moving the largest plate,
b4's 16 Cu, each unit its own cap_cmim 5.7 x 5.7 um, with b4's wiring from the array's extraction
(107.7 fF, every coupling taken to ground) and its route estimate (2.5 fF, docs/elmtap.md) as one
cparasitic of 110.2 fF, plate to ground. Inputs shift and dn from sg13g2_buf_2 (15 fF of wire on
each), vref and vrefh each through 50 Ohm; settling counted from the driver input's 50 % crossing
to the last time the plate is more than 0.1 LSB (0.176 mV) from its level 95 ns later.
Scratch deck of the schematic, 2026-12-25, gear, reltol 1e-5, steps of at most 50 ps:

| move | ss_cold | tt | ff_hot |
|---|---|---|---|
| vrefh->vref (level shift, (0,0)->(1,0)) | 16.2 ns | 12.2 ns | 9.0 ns |
| vref->vrefh ((1,0)->(1,1)) | 21.3 ns | 5.0 ns | 2.6 ns |
| vrefh->vss ((0,0)->(0,1)) | 16.3 ns | 11.0 ns | 9.6 ns |
| vss->vrefh (return) | 12.0 ns | 3.6 ns | 2.2 ns |

All within the plan's 30 ns. Against the first landing's figures below (1 um vss switch, 16 Cu +
21 fF), vrefh->vss is about twice as slow (8.2 -> 16.3 ns at ss_cold, 5.6 -> 11.0 ns at tt) from
the switch, and every move a little slower from the plate's extracted wiring (about 110 fF where
21 fF was assumed).

**First landing** (the history of the sizes):

One size for all 18 plates, set by the hardest case the plan names: a 16 Cu (800 fF, 880 fF at
cap_wcs) plate taken straight to ground as the load, settling to 0.1 LSB = 0.18 mV of its final
level within 30 ns at ss_cold, vref and vrefh each through 50 Ohm. A 0.45 V step to 0.18 mV is
ln(0.45/0.18m) = 7.8 tau, so tau <= ~3.5 ns, R <= ~4 kOhm into 0.9 pF.

Measured at ss_cold with the first landing's sizes (vss NMOS 1 um), inputs from sg13g2_buf_2
(driver bench drv_ss_cold.sp in the block work folder, 16 Cu + 21 fF to ground): vrefh->vref
14.9 ns, vref->vrefh 19.5 ns, vrefh->0 8.2 ns, 0->vrefh 11.1 ns (the return), direct vref->0
9.8 ns, 0->vref 18.0 ns (tt: 11.2 / 4.7 / 5.6 / 3.5 ns; ff_hot: 8.3 / 2.5 / 4.9 / 2.1). In the
converter (conversion bench cv_ss_cold.sp: the cdac with 18 of these drivers and a sampler
stand-in, b4's plate, codes 362 and 693): level shift 6.2 ns, vref->vrefh 12.5 ns, vrefh->0
6.3 ns, returns (1,1)->(0,0) 10.4, (0,1)->(0,0) 7.5, (1,0)->(0,0) 9.4 ns; the top difference
settles to 0.1 LSB within 8.2 ns of any of these moves. The conversion bench was not rerun
with the 0.55 um switch; the single-plate moves above were.

The first cut (TG NMOS 2 um, vref PMOS 1 um, vss NMOS 0.5 um) took 56 / 34 / 16 ns at ss_cold
(vref->vrefh, vrefh->vref, vrefh->0; ground load), hence the 5 um and 2.5 um switches.

## Break-before-make

From the switch gates themselves (no delay cells): each switch turns on only when the other two
gate nodes already read "off", and the wanted level (a, b, c) turns the old switch off first, so
vref, vrefh and vss never meet, whatever the order or timing of the edges on shift and dn (also
(1,0) <-> (0,1) directly, and glitches):

    a  = shift & !dn         (want vref)      b = !shift & dn   (want vss)
    pg = !(a & hp & ngb)     vref PMOS gate   (on only when the TG PMOS gate is high and ng low)
    ng =  (b & hp & pg)      vss NMOS gate    (on only when the TG is off and pg is high)
    hn = !(a | b | pgb | ng) TG NMOS gate     (on only when pg is high and ng is low)
    hp = !hn                 TG PMOS gate     (the TG's PMOS turns on last and off last)

The loop has one stable state for each input pair (a or b forces it), so it cannot latch up.

Measured with the first landing's sizes (probe copy of the netlist, current of each switch into the
plate): the charge pushed in by one switch while another pulls out, in 11 ns after any edge (all
six transitions, direct (1,0)<->(0,1), 0.5 ns input skews and 0.3 ns glitches): at most 0.19 fC at
ss_cold, 0.53 fC at tt, 0.54 fC at ff_hot, peak 15 uA: gate feedthrough only (an overlap would pass
~300 uA). Off-switch leakage from rail to rail through the plate: 0.1 nA at tt, 14 nA at ff_hot. An
input skew of 0.5 ns on the return (1,1)->(0,0) passes through (0,1) or (1,0): the plate moves 3 mV
at ss_cold, 76 mV at tt, 142 mV at ff_hot and settles again within 3.6 ns.

While the break-before-make gap lasts, the plate floats: the level shift's plates (a whole side)
float for a few hundred ps while the TG's gate finishes its fall, and the comparator's reset
(the same clock edge) pulls charge out of the top plates then. The top plate of a low input dips
below ground there (R24, docs/failures.md): not fixed yet.

## Energy

Energy of 18 drivers + the array, a conversion at tt (vref, vrefh and the drivers' vdd, sum of
|V*Q|), with the 0.55 um vss switch. Scratch deck, 2026-12-25: the 18 drivers (spice/driver.sp),
both samplers, the comparator and the trim switches at code 8 on the array, the logic lines from
sg13g2_buf_2 driven by the logic's sequence for a fixed code (track in cycles 0..3, the shift and
the plates' moves on the falling edges of cycles 4..12, the return on that of cycle 14), inputs
at that code's voltage through 1 kOhm, vref and vrefh through 50 Ohm; the samplers, comparator,
trim switches and buffers on supplies of their own (not counted); the second of two conversions,
2 us from 10 ns before its track:

| array | code 362 | code 693 |
|---|---|---|
| schematic (spice/cdac.sp), no route loads | 1.20 pJ (drivers' vdd 0.79, vref 0.33, vrefh 0.07): 0.60 uW | 1.08 pJ (0.84, 0.23, 0.01): 0.54 uW |
| extracted (Magic, capacitance only) with route load estimates (docs/elmtap.md; not in spice/elmtap_core.sp) | 1.41 pJ (0.79, 0.49, 0.12): 0.70 uW | 1.26 pJ (0.83, 0.40, 0.02): 0.63 uW |

The switch's change alone moved little (schematic array: 1.20 / 1.08 pJ against the first
landing's 1.23 / 1.10 below, which had a sampler stand-in); the drawn array's wiring on the
bottom plates (about 110 fF on b4 alone in the extraction) adds 0.16 to 0.17 pJ on vref and 0.05
on vrefh. The budget of 0.5 uW is missed by 0.13 to 0.20 uW on the extracted array
(signoff/pending: budget_driver_energy). The whole converter's power row has margin (docs/benches.md).

First landing (1 um vss switch, schematic array): 1.23 pJ (code 362) and 1.10 pJ (code 693), i.e. 0.62 and 0.55 uW at
500 kS/s against a budget of 0.5 uW; the drivers' own gates take 0.78-0.83 pJ of it (about 55 fC a
driver for a vrefh->vref->vrefh cycle), the references 0.27-0.45 pJ. Logic devices are near
minimum: the driver's own gate charge is most of the driver energy.
