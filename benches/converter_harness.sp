* converter_harness: what the convert, sine and agree decks share. The deck itself gives the
* inputs' sources vinp_s and vinn_s, the run's length (.tran) and its own control block.
* - The converter: elmtap_core on transistors, the SAR logic's synthesised netlist in d_cosim,
*   through sg13g2 cells (benches/elmtap_cosim.sp), the committed trim code on its pins.
* - Sources: each input through 1 kOhm, vref and vrefh through 50 Ohm each, clk 8 MHz through
*   100 Ohm with 1 ns edges; reset held for 200 ns.
* - Cold start: both bootstrap capacitors empty and the comparator's input-pair well at vdd
*   (its bias not yet settled) when the run begins.
.include $ROOT/spice/elmtap_core.sp
.include $ROOT/benches/elmtap_cosim.sp
.include $ROOT/trim/trim_code.sp

Vdd vdd 0 {vdd}
Vref vref_s 0 {vref}
Rref vref_s vref 50
Vrefh vrefh_s 0 {vref/2}
Rrefh vrefh_s vrefh 50
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
Rclk clk_s clk 100
Vrst rst_s 0 pwl(0 0 200n 0 201n {vdd})
Vt3 t3 0 {vdd*floor(trim_code/8)}
Vt2 t2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vt1 t1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vt0 t0 0 {vdd*(trim_code-2*floor(trim_code/2))}

* the converter, its logic in d_cosim
xh vinp vinn vref vrefh clk rst_s t3 t2 t1 t0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd 0 elmtap_cosim
.model sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_logic_cosim.vvp"]
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* The switched-capacitor nodes (top plates, LSB nodes, the sampler's stack) have no DC path in
* reset but the off devices: the operating point ends in NaN without a shunt. 1 TOhm from every
* node to ground draws at most 0.9 pA, under 1 % of the sampler's own leakage budget (0.15 nA).
.option rshunt=1e12

.ic v(xh.xcore.xsp.ct)=0 v(xh.xcore.xsp.cb)=0 v(xh.xcore.xsn.ct)=0 v(xh.xcore.xsn.cb)=0
.ic v(xh.xcore.xcmp.nb)={vdd}

* what benches/read_conversions.ctl reads (the latch's nodes lp/ln: where the decision is made),
* the plates whose extremes the convert bench prints, and the references' currents (their charge
* a conversion)
.save vdd xh.comp_clk xh.sample xh.xcore.topp xh.xcore.topn xh.xcore.lsbp xh.xcore.lsbn
+ xh.xcore.xcmp.lp xh.xcore.xcmp.ln
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid i(vref) i(vrefh)
