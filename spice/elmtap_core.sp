* elmtap_core: the converter's analog part, without the SAR logic (design notes: docs/elmtap.md).
* Not a cell: benches include it. vrefh must lie within vref/2 +- 0.25 mV (docs/elmtap.md).
.subckt elmtap_core vinp vinn vref vrefh sample sample_b comp_clk shift_p shift_n
+ dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+ trim3 trim2 trim1 trim0 trim_b3 trim_b2 trim_b1 trim_b0 comp_p comp_n vdd vss

* sampling switches, one a side; each holds its LSB node at vrefh while tracking
xsp vinp topp lsbp sample sample_b vrefh vdd vss sampler
xsn vinn topn lsbn sample sample_b vrefh vdd vss sampler

* both sides' arrays, bridges and trim shunts (capacitors only; fp/fn are the shunts' free plates)
xdac topp topn lsbp lsbn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 btp
+ bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 btn fp3 fp2 fp1 fp0 fn3 fn2 fn1 fn0 vss cdac

* the trim shunts' switches, one set a side: an on shunt's free plate to vss, an off one's shorted
* to its LSB node (no plate floats); both sides take the same registered code
xtsp lsbp fp3 fp2 fp1 fp0 trim3 trim2 trim1 trim0 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss trim_switches
xtsn lsbn fn3 fn2 fn1 fn0 trim3 trim2 trim1 trim0 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss trim_switches

* three-level bottom-plate drivers, one a plate
xdp7 shift_p dn_p7 bp7 vref vrefh vdd vss driver
xdp6 shift_p dn_p6 bp6 vref vrefh vdd vss driver
xdp5 shift_p dn_p5 bp5 vref vrefh vdd vss driver
xdp4 shift_p dn_p4 bp4 vref vrefh vdd vss driver
xdp3 shift_p dn_p3 bp3 vref vrefh vdd vss driver
xdp2 shift_p dn_p2 bp2 vref vrefh vdd vss driver
xdp1 shift_p dn_p1 bp1 vref vrefh vdd vss driver
xdp0 shift_p dn_p0 bp0 vref vrefh vdd vss driver
xdpt shift_p vss btp vref vrefh vdd vss driver
xdn7 shift_n dn_n7 bn7 vref vrefh vdd vss driver
xdn6 shift_n dn_n6 bn6 vref vrefh vdd vss driver
xdn5 shift_n dn_n5 bn5 vref vrefh vdd vss driver
xdn4 shift_n dn_n4 bn4 vref vrefh vdd vss driver
xdn3 shift_n dn_n3 bn3 vref vrefh vdd vss driver
xdn2 shift_n dn_n2 bn2 vref vrefh vdd vss driver
xdn1 shift_n dn_n1 bn1 vref vrefh vdd vss driver
xdn0 shift_n dn_n0 bn0 vref vrefh vdd vss driver
xdnt shift_n vss btn vref vrefh vdd vss driver

* comparator on the top plates
xcmp topp topn comp_clk comp_p comp_n vdd vss comparator

* wire loads, estimates until drawn: ~100 um of Metal2 a logic line at ~0.1 fF/um (15 fF to
* both samplers or the comparator), 5 fF a decision line
xw_sample sample vss cparasitic c=15f
xw_sample_b sample_b vss cparasitic c=15f
xw_comp_clk comp_clk vss cparasitic c=15f
xw_shift_p shift_p vss cparasitic c=12f
xw_shift_n shift_n vss cparasitic c=12f
xw_comp_p comp_p vss cparasitic c=5f
xw_comp_n comp_n vss cparasitic c=5f
.ends elmtap_core
