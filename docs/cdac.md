# cdac: the capacitor array

Both sides of the Elmtap capacitor array in one block, so that the layout interleaves P and N
units in one common centroid (a bit lands on either side, so P/N weight mismatch is DNL):
`spice/cdac.sp`, cap_cmim only. The trim shunts' switches are the cell `trim_switches`
(`spice/trim_switches.sp`), one instance a side in `spice/elmtap_core.sp`; the shunts' free plates
are cdac ports. The layout is drawn by `layout/cdac.py` (docs/layout.md).

Ports: `topp topn lsbp lsbn bp7..bp0 btp bn7..bn0 btn fp3..fp0 fn3..fn0 vss`. vss reaches only
the drawn dummies and the shield; in the schematic it has no device.

## Per side (P shown; N identical on topn, lsbn, bn*, btn, fn*)

| part | node (PLUS / MINUS) | units | size |
|---|---|---|---|
| MSB sub-array b7, b6, b5 | top / bp7, bp6, bp5 | 4, 2, 1 Cu | 5.7 um square each; b5 5.68 um (0.35 fF less: docs/layout.md) |
| bridge Cb | top / lsb | 1 | 5.99 um square (54.8 fF); 6.01 um before b5 was trimmed, 5.925 um (53.6 fF) before the layout |
| LSB sub-array b4..b0 | lsb / bp4..bp0 | 16, 8, 4, 2, 1 Cu | 5.7 um square each |
| terminator bt (moves only with the level shift) | lsb / btp | 1 Cu | 5.7 um square |
| trim shunts trim0..trim3 | lsb / fp0..fp3 | 1/8, 1/4, 1/2, 1 Cu | 2.215, 2.965, 4.08, 5.7 um |

Cu = 50 fF: cap_cmim 5.7 um x 5.7 um (1.5 fF/um^2 x 32.49 um^2 + 0.04 fF/um x 22.8 um = 49.65 fF).
Every unit is its own instance: m= would share one mismatch draw.

**Orientation.** The kit's cap_cmim has PLUS = the MIM top plate (contacted up to TopMetal1
through Vmim) and MINUS = the Metal5 bottom plate (capacitors_mod.lib: "top ... corresponds to
PLUS"). The model has no plate parasitic ("included by parasitic extraction"); the bottom plate is
the one near the substrate (Metal5 to substrate 7.1 aF/um^2 + 27.5 aF/um, Magic's extraction
rules) and shields the top plate. So PLUS goes to the quiet nodes (top, lsb) and MINUS to the driven
bottom plates; the bridge has MINUS on the LSB node (its bottom-plate parasitic is then part of
C_L, which the trim covers, instead of lowering alpha on the top); the trim shunts have MINUS on
their switched free plates.

**Bridge.** Cb / (Cb + C_L) = 1/32, C_L being everything on the LSB node: 32 Cu, its wiring, the
trim bank at code 8 (1 Cu on) and the switches' junctions; so Cb = C_L/31. The schematic's
5.925 um (53.6 fF) centred the carry error at code 8 with the wiring estimates (zero crossing at
code 7.9, measured before the layout). The extracted array has more on its LSB node than the
estimates (see below), so after the first extraction the bridge was resized, in 5 nm steps of its
side (about 0.09 fF and -0.05 LSB of carry a step): with 5.925 um the first extraction read
+0.69 LSB at code 8 (tt, free plates tied directly to ground or the LSB node, an earlier draw);
6.01 um gave +0.004 at tt with the free plates switched by the kit's devices (cdac_carry). When b5's
unit was trimmed to 5.68 um (it sits in the MSB row whose units couple more to the top,
docs/layout.md), the bridge went to 5.99 um with it, 0.7 % less, so that the LSB sub-array stays
b5's match: -0.014 LSB at code 8, tt (below).

**Trim bank.** Four binary shunts on the LSB node: about 0.1 LSB of carry a code step. A shunt that
is on has its free plate grounded (it adds to C_L); one that is off has its free plate shorted to
the LSB node by a second switch (it adds only its free plate's parasitic), so no plate ever
floats (R7). The three small shunts carry the free plate's parasitic on top of their binary share
(1/8 Cu + 1.5 fF, 1/4 Cu + 1.3 fF, 1/2 Cu + 0.8 fF); trim3 (1 Cu) is the reference. Measured steps on
the extracted array at tt (the cdac_carry deck with codes 1, 2, 4 and 7 in a work copy,
2026-12-25): trim0 0.090, trim1 0.201, trim2 0.418, trim3 0.829 LSB; code 7 to 8 0.130 LSB. The
code is monotonic; trim0 is 13 % under its binary share (its free plate carries about 2.0 fF off
the LSB node, the switches' junctions included, against the 1.5 fF assumed).

## trim_switches

Gates at full logic swing (trim, trim_b from the logic's registers). The free plate must follow
the LSB node over 0..0.9 V when off, which a lone NMOS cannot above about 0.5 V at ss_cold
(build/sizing/ron_ss_cold.csv), so a transmission gate; its PMOS body needs vdd. Sizes: the
switches carry only the shunt's charge (at most 50 fF) when the code changes in tracking, and the
free plate's few fF in a conversion; 0.3/0.13 um gives at most 52 kOhm at 0.45 V (ss_cold), 2.6 ns
into 50 fF, against 500 ns of tracking. Kept small for their junctions on the LSB node (a
voltage-dependent part of C_L) and their leakage. On the extracted array the switches' junctions
are worth about +0.10 LSB of carry at code 8 (tt), +0.13 at code 0, +0.04 at code 15 (cdac_carry
with the free plates tied directly against switched, an earlier draw).

Recorded before the split (carry deck at ff_hot, conversions of each sign, LSB node down to
0.016 V; schematic): an off free plate followed the LSB node to within 7 uV at every decision and
stayed above 0.017 V; the step from code 7 to code 8 in conversions was 0.124 LSB on both sides
against 0.123 LSB from the weight bench, so an off shunt adds nothing after either sign.

## Measured on the schematic, before the layout

From the weight bench of the design work folder (wb_<corner>_<code>.sp, not in the repository):
plates from the bench through 50 Ohm, top floating after a reset to 0.45 V and loaded as in the
converter by estimates outside this block (comparator gate 5 fF, sampler off-switch junction
3 fF), LSB node released from Vref/2; the array with its wire-load estimates (below) and the trim
switches inside it.
- Top step for a 0.45 V plate move, tt: b7..b0 = 212.78 106.39 53.20 26.59 13.29 6.65 3.32
  1.66 mV; b4..b0 together 51.51 mV; whole array (the level shift) 425.54 mV, so alpha = 0.9456 at
  every corner; 1 LSB on the top = 1.662 mV.
- Carry step = w(b5) - w(b4..b0) (1 LSB nominal), error against trim code at tt (shifted and
  unshifted side alike within 0.002): -0.86 -0.75 -0.64 -0.53 -0.42 -0.32 -0.21 -0.11 +0.01 +0.12
  +0.22 +0.32 +0.42 +0.53 +0.63 +0.73 LSB for codes 0..15.
- Code 8 held: +0.012 tt, +0.002/-0.004 ss_cold, +0.027/+0.030 ff_hot (unshifted/shifted side).
- In the converter (carry deck: sampler, this array, 18 drivers, conversions of codes 64, 959,
  63, 960), code 8: widths 1.034/1.030 LSB at tt; at ff_hot 1.24/0.92, of which about 0.23 LSB is
  the top plates' hold droop between D6 and D0 (sampler off-switch leakage), the array's part +0.03.

The carry lands on codes 64j and 64j-1 in this switching scheme (the decision at a multiple of 32
that is odd is taken after b5 has moved, so there the error is 1/31 as large).

The schematic carried the kit's cparasitic wire loads until the array was drawn (they scaled with
cap_cpara): top 12 fF (TopMetal1 joining 7 units and the bridge), lsb 15 fF (= Cp, TopMetal1
joining 32 units, the trim bank and the bridge), each bottom plate 1 fF a unit plus 5 fF of
driver routing, each free plate the shunt's Metal5 area and fringe plus 0.5 fF. They were removed
when the layout passed DRC and LVS: LVS takes them as ideal elements, and every bench now
simulates the extraction.

## Extracted (Magic, capacitance only)

`signoff run signoff/cdac.toml` (2026-12-25, bridge 6.01 um, b5 5.7 um; with 5.99 and 5.68 um a
scratch extraction of the same script reads the top's terms to bp7, bp6, bp5 and lsbp as 3.128,
1.552, 1.048 and 0.476 fF, within 0.002 fF of these): DRC clean, LVS match, 88 cap_cmim
and 42 shorted dummies, wiring 709.0 fF in all (cdac.wiring_fF). Each node's wiring capacitance,
the largest terms (fF; "ground" is vss and the substrate):

| node | total | ground | to its own side | to the other side |
|---|---|---|---|---|
| topp | 16.03 | 6.95 | bp7 3.13, bp6 1.55, bp5 1.05, lsbp 0.47 | topn 2.56, bn7 0.19, bn5 0.09 |
| topn | 16.08 | 7.02 | bn7 3.12, bn6 1.55, bn5 1.08, lsbn 0.47 | topp 2.56, bp7 0.17, bp5 0.05 |
| lsbp | 55.89 | 13.82 | bp4 12.63, bp3 6.37, bp2 3.34, bp1 1.51, bp7 1.26, bp6 1.12, btp 0.77, bp0 0.75, fp3..fp0 1.59, topp 0.47 | lsbn 10.74, bn4 0.84, bn3 0.41 |
| lsbn | 55.92 | 13.84 | (the mirror of lsbp within 0.1) | lsbp 10.74, bp4 0.83, bp3 0.25 |
| fp0 / fp1 / fp2 / fp3 | 2.24 / 2.45 / 3.00 / 4.69 | 1.59 / 1.67 / 1.85 / 3.01 | lsbp 0.26 / 0.34 / 0.47 / 0.52 | |

- Top plate to its LSB node: 0.474 fF a side, of which 0.300 fF is the bridge's own plate-edge
  fringe onto its Metal5 (Magic gives the same 0.300 fF for a lone 6.01 um cap_cmim as the kit's
  PCell draws it, 0.335 fF for a 5.7 um unit) and 0.174 fF the wiring: within R21's 0.3 fF. The
  top of one side to the LSB node of the other: under 0.02 fF.
- P and N top nodes: 16.034 and 16.080 fF, 0.046 fF apart (R22: at most 0.3 fF).
- Each unit gains about 0.79 fF between its plates from its TopMetal1's fringe onto its own Metal5
  edge and the stripe over it, alike in both sub-arrays.
- The LSB nodes couple to each other by 10.7 fF (TopMetal1 stripes of P and N columns side by side,
  2.46 um apart); like capacitance to ground it only moves the carry (+0.018 LSB per fF), which the
  bridge was resized for.
- Free plates: 2.2 to 4.7 fF, 1.6 to 3.0 fF of it to ground.

## Carry on the extracted array

Row `cdac_carry` of signoff/cdac.toml: benches/cdac_carry.sp, the array alone with its free plates
switched through the kit's devices at trim_switches' sizes, its LSB nodes held at vref/2 and
released as the sampler does; each side's carry error (carry step - 1 LSB). From
`signoff run signoff/cdac.toml` in a work copy, 2026-12-25, b5 5.68 um, bridge 5.99 um (P / N
side; with b5 at 5.7 and the bridge at 6.01 um the CI run of 2d74a70 read +0.004 / +0.002, -0.110 /
-0.111 and +0.143 / +0.142 at code 8):

| corner | code 0 | code 8 (committed) | code 15 |
|---|---|---|---|
| tt | -0.844 / -0.845 | -0.014 / -0.015 | +0.643 / +0.642 |
| ss_cold | -0.970 / -0.971 | -0.128 / -0.129 | +0.547 / +0.546 |
| ff_hot | -0.689 / -0.690 | +0.126 / +0.125 | +0.761 / +0.759 |

The row (at most 0.2 LSB at the committed code, every corner) reads 0.129 LSB at ss_cold. The
corners spread the carry by -0.11 and +0.14 LSB about tt: the MIM scales by 1.1 (wcs) or 0.9 (bcs)
and the extracted wiring does not, and the LSB node holds more wiring (about 4 % of C_L) than the
bridge (under 1 %).

In the converter (a work copy of benches/carry.sp with the new cdac ports and the two
trim_switches instances, made before the committed deck had them; the extracted array, samplers,
drivers on transistors; 2026-12-25; the committed carry.sp has since taken the new ports and runs
in CI: docs/benches.md): carry_error_lsb 0.036 at tt, 0.100 at
ss_cold, 0.359 at ff_hot (at ff_hot codes 64 and 959 are 1.359 and 1.343 LSB wide, 63 and 960
1.039 and 1.054: the array's +0.14 and the hold droop). The locked row allows 0.5; the design
target of 0.2 at every corner is missed at ff_hot (0.24 on the schematic).
