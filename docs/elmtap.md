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

vrefh must be exactly half of vref: capacitors on the shifted side move by vref - vrefh, those on
the other side by vrefh, so an error e in vrefh = (vref/2)(1 + e) gives codes 767/768 and 255/256
widths of 1 +- 255e LSB (e = 0.1 % is 0.26 LSB of DNL), which trim cannot correct. The error
allowed at these ports, and its share of the DNL budget, is stated with the model (listed in
signoff/pending as vrefh_tolerance).

Bit map (architecture): the P side's plates bp7..bp0 and btp are driven from (shift_p, dn_p[k]);
the terminator's driver has dn tied low. Every plate sits at vrefh while tracking; the side found
lower in D9 shifts to vref; after D(k+1) b[k] on the side found higher drops by vref/2. The
comparator's outp is high when topp is above topn: D = 1, the P input was higher.

Wire loads (kit cparasitic, estimates until the converter is drawn): each logic line to its blocks
about 100 um of Metal2 at about 0.1 fF/um (comp_clk, sample and sample_b run to both samplers or
the comparator: 15 fF); each comparator output to the logic 5 fF. The array's own nets carry their
loads in spice/cdac.sp until it is drawn.

## elmtap

The converter at the top level: elmtap_core, the SAR logic as the kit's standard cells
(build/logic/sar_logic.sp, written by `make synth` from rtl/sar_logic.sv through
flow/netlist_spice.py), and one sg13g2_buf_2 on each of the 29 logic lines into the analog. The
drivers' inputs and the sampler's and comparator's clocks load a logic cell with up to 60 fF; the
buffer gives them sharp edges and keeps the analog's load off the logic's storage cells.

| port | meaning |
|---|---|
| vinp, vinn | inputs, 0..0.9 V each about Vref/2 (differential full scale +-alpha*vref) |
| vref, vrefh | 0.9 V and exactly its half (see above on vrefh's tolerance) |
| clk | 8 MHz, 16 cycles a conversion (500 kS/s); rst_n low holds the converter in reset |
| trim3..trim0 | the bridge trim code (trim/ holds the committed code) |
| data9..data0, valid | offset-binary code, valid high for one cycle after each conversion |
