# Elmtap tops: elmtap and elmtap_core

Design notes of the two top-level subcircuits (spice/elmtap.sp, spice/elmtap_core.sp). Neither is
a cell of the sign-off: the benches include them, and the leaf cells below them are judged.

## elmtap_core

The converter's analog part, every block on transistors, without the SAR logic: the benches whose
logic runs in d_cosim (convert, sine, agree) drive its logic ports through sg13g2 buffers
(benches/elmtap_cosim.sp), and the carry bench drives them from forced paths
(benches/gen_carry.py).

| port | meaning |
|---|---|
| vinp, vinn | inputs, 0..0.9 V each about Vref/2 |
| vref, vrefh | the reference (0.9 V) and its half (0.45 V), supplied from outside |
| sample .. trim_b | the logic's outputs, full swing, from sg13g2 cells |
| comp_p, comp_n | the comparator's decision to the logic |

vrefh must lie within vref/2 +- 0.25 mV: capacitors on the shifted side move by vref - vrefh,
those on the other side by vrefh, so an error e in vrefh = (vref/2)(1 + e) gives codes 767/768
and 255/256 widths of 1 +- 255e LSB (e = 0.1 % is 0.26 LSB of DNL), which trim cannot correct.
The tolerance, +-0.25 mV (e = +-0.056 %, +-0.14 LSB at those codes), is set with the model: its
DNL and INL at both limits are the project's rows dnl_vrefh_lo/hi and inl_vrefh_lo/hi, over the
dnl row's ten mismatch samples (docs/model.md).

Bit map (architecture): the P side's plates bp7..bp0 and btp are driven from (shift_p, dn_p[k]);
the terminator's driver has dn tied low. Every plate sits at vrefh while tracking; the side found
lower in D9 shifts to vref; after D(k+1) b[k] on the side found higher drops by vref/2. The
comparator's outp is high when topp is above topn: D = 1, the P input was higher.

Wire loads (kit cparasitic, estimates until the converter is drawn): each logic line to its blocks
about 100 um of Metal2 at about 0.1 fF/um (comp_clk, sample and sample_b run to both samplers or
the comparator: 15 fF); each comparator output to the logic 5 fF. The array is drawn and its own
wiring comes from its extraction; the routes between its ports and the other blocks are
estimated below, from the placement, and are not yet in spice/elmtap_core.sp (signoff/pending:
route_loads).

### Placement (planned; only the array is drawn)

The array (layout/cdac.py, 74.4 x 122.7 um) has its ports where the drawing puts them (`make
layout`, build/layout/cdac.gds): topp and topn on TopMetal1 in the outer columns 0 and 7, 20 um
below the top edge (x = 2.85 and 55.35 um, 52.5 um apart); lsbp and lsbn in the same columns,
40 um below the top edge; the 18 bottom plates on Metal4 at the bottom edge, P's nine under the
left dummy column (x = -7.7 to -2.1 um), N's nine mirrored under the right one. Around it:

    sampler P        comparator        sampler N         above the top edge; the comparator on
         |  \______  (inp, inn)  ______/  |               the mirror axis (x = 29.1 um)
         |   topp   \_________/   topn    |
       lsbp                               lsbn            up the array's left and right sides
    +------------------- cdac --------------------+
    |  P port columns ... N port columns          |
    +---------------------------------------------+
      9 P drivers (b7 .. bt)   9 N drivers (mirror)       a row under the bottom edge

Each side is the other's mirror, so each P route has an N twin of the same length and
surroundings (R22 asks for equal loads on the two top nodes). Capacitance per length from the
kit's Magic extraction coefficients (libs.tech/magic/ihp-sg13g2-extract.tech), by extracting
100 um test lines of 0.3 um Metal3 with Magic (scratch run, 2026-12-25): alone 0.066 fF/um;
between grounded Metal3 shields 1 um away 0.092 fF/um; between shields 0.6 um away, or in the
middle of a bus of tracks 0.6 um apart, 0.144 fF/um; 0.3 um Metal4 alone 0.061 fF/um.

| route | length | per um | estimated load |
|---|---|---|---|
| top plate to its sampler and to the comparator (shielded both sides) | ~20 um out of the array, ~3 um to the sampler, ~26 um to the axis: ~50 um | 0.092 fF | 5 fF each side |
| LSB node to its sampler's hold switch (shielded) | ~11 um out of the array's side, ~43 um up, ~3 um: ~55 um | 0.092 fF | 5 fF each side |
| bottom plate to its driver (bus of Metal3 tracks) | b7 ~7 um (its driver nearest its port) to bt ~34 um (farthest), ~3.4 um more a driver | 0.144 fF | 1, 1.5, 2, 2.5, 3, 3.5, 4, 4.5, 5 fF (b7..b0, bt), the same on N |

The route loads would count against the top node as part of alpha: the top plate's 5 fF lowers alpha by
about 1 % (the top node is about 400 fF). The LSB node's 5 fF moves the bridge's carry as an added
shunt of about 0.06 LSB (trim0's 7.7 fF shunt is a 0.090 LSB step). The trim shunts' free plates
(fp, fn) go straight down to their ports at the bottom edge; the trim switches sit under them and
their routes (a few um) carry no estimate yet.

## elmtap

The converter at the top level: elmtap_core, the SAR logic as the kit's standard cells
(build/logic/sar_logic.sp, written by `make synth` from rtl/sar_logic.sv through
flow/netlist_spice.py), and one sg13g2_buf_2 on each of the 29 logic lines into the analog. The
drivers' inputs and the sampler's and comparator's clocks load a logic cell with up to 60 fF; the
buffer gives them sharp edges and keeps the analog's load off the logic's storage cells.

| port | meaning |
|---|---|
| vinp, vinn | inputs, 0..0.9 V each about Vref/2 (differential full scale +-alpha*vref) |
| vref, vrefh | 0.9 V and its half within +-0.25 mV (see above on vrefh's tolerance) |
| clk | 8 MHz, 16 cycles a conversion (500 kS/s); rst_n low holds the converter in reset |
| trim3..trim0 | the bridge trim code (trim/ holds the committed code) |
| data9..data0, valid | offset-binary code, valid high for one cycle after each conversion |
