# Layout

Only the capacitor array is drawn so far. `make layout` runs `layout/cdac.py` (one gdstk script)
and writes build/layout/cdac.gds (not committed) and the picture below, docs/cdac_layout.png.
The other blocks are simulated from their schematics.

![cdac layout](cdac_layout.png)

docs/cdac_layout.png: written by layout/cdac.py (`make layout`), 2026-12-25; Metal3 and Metal4
yellow and blue, Metal5 grey, MIM red, TopMetal1 green.

## cdac

74.40 um x 122.68 um = 9127 um^2 (cdac.area_um2), 130 cap_cmim: 88 of the schematic and 42 dummies.

**Units.** Each cap_cmim is drawn as the kit's KLayout PCell draws it
(libs.tech/klayout/python/sg13g2_pycell_lib/ihp/cmim_code.py; the script's units were compared
with the PCell's shapes for every size used): MIM, Metal5 enclosing it by 0.6 um (MIM.c), Vmim
squares of 0.42 um 0.84 um apart and 0.36 um or more inside the MIM (MIM.d), TopMetal1 over them.
The Metal5 of a driven unit reaches 1.1 um below its MIM for two Via4s, 0.81 um or more from the
MIM (Magic's MIM.i). Pitch 7.5 um x 8.0 um: Metal5 plates 0.6 um apart, TopMetal1 plates 2.46 um.

**Grid.** Columns 0..7 are P P N N P P N N between two dummy columns; the N half is the P half
mirrored, so both sides see the same wiring (their top nodes differ by 0.046 fF). Rows, bottom to
top: dummies; the trim row (each side's four shunts in its four columns, each MIM centred in its
cell); the LSB rows r1..r8; a band with the LSB stripes' vias and the grounded shield; the MSB rows
m0 (with the bridge) and m1; a band with the top stripes' vias; dummies. In each row and side,
the units of each bit are paired about the side's centroid (column 2.5 for P, 4.5 for N; row 4.5
of the LSB rows, the middle of m0 and m1):

| P | column 0 | 1 | 4 | 5 |
|---|---|---|---|---|
| m1 | b6 | b7 | b7 | b5 |
| m0 | bridge | b7 | b7 | b6 |
| r8 | b2 | b4 | b4 | b3 |
| r7 | b3 | b4 | b4 | b2 |
| r6 | b1 | b4 | b4 | b3 |
| r5 | b3 | b4 | b4 | bt |
| r4 | b0 | b4 | b4 | b3 |
| r3 | b3 | b4 | b4 | b1 |
| r2 | b2 | b4 | b4 | b3 |
| r1 | b3 | b4 | b4 | b2 |
| trim row | trim3 | trim2 | trim1 | trim0 |

N: the same with column c at 7 - c.

**Top plates (PLUS) on TopMetal1 to the quiet nodes.** Each column's plates are joined by a
TopMetal1 stripe (2 um between plates): lsb from the trim row to the band above r8, top from m0 to
the band above m1. A stripe ends on a TopVia1 and a Metal5 landing; each side's two adjacent
columns are joined on TopMetal1, the two pairs by one Metal3 link (Via4, a Metal4 stub, Via3). The
sides' top links overlap by one column: they run 2.5 um apart and 4.5 um clear of everything else,
and P's stubs rise as high as N's, so that both links see the same (the first draw, with the links
0.6 um apart beside the landings, gave the top nodes 0.49 fF apart and 5.5 fF of P-N coupling).

**Shield (R21).** A grounded TopMetal1 strip, 1.64 um wide, runs across the array between the LSB
stripes' ends and the MSB rows' plates, 1.64 um from both; without it the top plates' metal sees
the LSB stripes across 4.9 um of band (0.6 fF a side more, the planted fault below). The bridge
sits in m0's outer column, its Metal5 strapped down under the strip to its column's LSB landing:
beside it only a dummy column, its own column's top stripe and one unit of its own side.

**The MSB rows' bottom plates and the top (b5 trimmed).** The model read b7 and b6 each about
0.42 LSB short of b5 plus the LSB sub-array (docs/model.md). Extraction of scratch copies of this
script (Magic, 2026-12-25), each with one unit's bottom plate left unconnected so that its coupling
to the top stands alone: a unit in m0 couples 0.532 fF to the top, one in m1 1.002 to 1.020 fF.
Most of the difference comes from the top band above m1: without its Metal5 landings m1 reads
0.919, without their TopVia1s 0.862, and with the whole band 4 um higher still 0.839; the stripe
over m0's lower Metal5 edge would add 0.16 to m0 but cannot be drawn there (1.64 um from the
shield). b7 and b6 have half their units in m1 and b5 its only one, so b5 weighed about 0.24 fF
more a unit than they, and the bridge, centred on b5, made the LSB sub-array as heavy. Drawn now:
b5's unit 5.68 um square (0.35 fF less) and the bridge 5.99 um (0.7 % less, the LSB sub-array
scaled alike, the carry kept at code 8). With it (`signoff sim signoff/elmtap.toml model --corner
tt --samples 0`, 2026-12-25, extracted array): DNL 0.260 LSB (0.550 before), INL 0.225 (0.452),
SNDR 59.12 dB (58.24); the trim bench still finds code 8 (largest carry error 0.015 LSB, the
converter's carry run 0.133 LSB); `signoff run signoff/cdac.toml`: DRC, LVS, cdac_carry 0.129 LSB
at most (ss_cold), its planted fault caught.

**Bottom plates (MINUS) from below.** Two Via4s under each driven plate, a Metal4 stub down to a
Metal3 track under the row (P's in the even slots, N's in the odd, 0.6 um apart), each track out to
its net's Metal4 bus under the dummy column of its side (P left, N right), the buses down to the
ports at the bottom edge. The trim shunts' free plates go straight down on Metal4 to their own
ports at the bottom edge (2.2 to 4.7 fF on each; through the row tracks and buses the first draw
put 10 to 14 fF on them, which made trim0's step negative: docs/failures.md).

**Dummies.** The ring of 42 units, each with PLUS and MINUS tied to vss by its own TopVia1 (1.53 um
from its Vmim), their TopMetal1 joined into one grounded ring that also holds the shield.
LVS drops them as shorted devices.

**Ports.** Every port is labelled in the top cell on its pin's metal, as the kit's cells are:
a pin shape on the metal's pin layer (x/2) and the text on its text layer (x/25). topp, topn,
lsbp, lsbn and vss on TopMetal1 (126); the 18 bottom plates and 8 free plates on Metal4 (50) at
the bottom edge.

## Checks

signoff/cdac.toml (kind analog, ihp-sg13g2, the three locked corners): DRC with the kit's KLayout
decks (main and maximal; density rules are not run, antenna rules neither), LVS (Magic's
extraction against spice/cdac.sp by netgen), extraction with capacitance only, the row
`cdac_carry` and the planted fault. `signoff run signoff/cdac.toml`, 2026-12-25: SIGNOFF PASS
(DRC clean, LVS match, carry row 0.143 LSB at most, at ff_hot; fault caught). No limits file is
locked for this configuration; its corners are copies of the three locked ones.

Rules the script keeps that the KLayout decks do not check, both from Magic's rules: Via4 0.81 um
or more from a MIM (MIM.i), and TopVia1 1.17 um or more from the MiM contact (Vmim grown by
0.36 um). The kit's PCell draws the
1/8 Cu shunt's TopMetal1 1.26 um wide, under TM1.a's 1.64 um; the script widens it with the
column's stripe.

**Planted fault** (tests/faults/cdac_shield.patch, `make layout`): the shield strip left out.
The top-to-LSB coupling grows from 0.47 to 1.07 fF a side and the cdac_carry row fails at every
corner (0.25 to 0.44 LSB against 0.2); DRC and LVS still pass.

signoff/elmtap.toml takes the array's layout (build/layout/cdac.gds), so every bench of the
models configuration simulates the extraction.
