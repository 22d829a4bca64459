Elmtap power: the whole converter on transistors, logic included, at 500 kS/s
* elmtap's parts wired exactly as spice/elmtap.sp wires them (tests/test_benches.py compares the
* instance lines), the SAR logic as the kit's standard cells (build/logic/sar_logic.sp), with one
* difference: the logic and its output buffers take their supply from their own source at the
* same voltage, so that their share is measured.
* Sources: inputs through 1 kOhm, vref and vrefh through 50 Ohm, clk 8 MHz through 100 Ohm with
* 1 ns edges, trim pins at the committed code. Start: reset for 200 ns, with initial conditions
* on the bootstrap capacitors (charged, as after a long reset) and the array's nodes (at vrefh).
* One whole conversion is measured, from the start of the first track (the sampling signal's
* first rise) to 2 us later (500 kS/s), input +0.30 V differential.
* Integration: the configuration's (gear, reltol 1e-4), with 1 fF from every node to ground
* (cshunt). Without it the run stops with 'timestep too small' at node vref or clk under gear or
* trapezoidal integration, at a time that moves with each netlist (docs/failures.md). 1 fF a node
* is also a wire estimate for the logic's netlist, which has none of its own: it adds to the
* logic's switching power (9.22 against 7.83 uW for the logic in a trapezoidal run that got to
* 2.56 us), so the figure errs high.
*   power_uw        sum over vdd (core and logic), vref and vrefh of |V * I_avg|
*   logic_uw        the logic's share (with its output buffers), and logic_share_pct = 100 logic_uw / power_uw
.include $ROOT/spice/elmtap_core.sp
.include $ROOT/trim/trim_code.sp
.option rshunt=1e12 cshunt=1e-15
.param cm=0.45 vd=0.30

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vref vref_s 0 {vref}
Rref vref_s vref 50
Vrefh vrefh_s 0 {vref/2}
Rrefh vrefh_s vrefh 50
Vinp vinp_s 0 {cm+vd/2}
Vinn vinn_s 0 {cm-vd/2}
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
Rclk clk_s clk 100
Vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
Vt3 trim3 0 {vdd*floor(trim_code/8)}
Vt2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vt1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vt0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}

* elmtap (spice/elmtap.sp), the logic and its output buffers on vddl
xlogic clk rst_n comp_p comp_n trim3 trim2 trim1 trim0 l_sample l_sample_b l_comp_clk l_shift_p l_shift_n
+ l_dn_p7 l_dn_p6 l_dn_p5 l_dn_p4 l_dn_p3 l_dn_p2 l_dn_p1 l_dn_p0 l_dn_n7 l_dn_n6 l_dn_n5 l_dn_n4 l_dn_n3 l_dn_n2 l_dn_n1 l_dn_n0
+ l_tr3 l_tr2 l_tr1 l_tr0 l_trb3 l_trb2 l_trb1 l_trb0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vddl 0 sar_logic
xbuf_sample sample l_sample vddl 0 sg13g2_buf_2
xbuf_sample_b sample_b l_sample_b vddl 0 sg13g2_buf_2
xbuf_comp_clk comp_clk l_comp_clk vddl 0 sg13g2_buf_2
xbuf_shift_p shift_p l_shift_p vddl 0 sg13g2_buf_2
xbuf_shift_n shift_n l_shift_n vddl 0 sg13g2_buf_2
xbuf_dn_p7 dn_p7 l_dn_p7 vddl 0 sg13g2_buf_2
xbuf_dn_p6 dn_p6 l_dn_p6 vddl 0 sg13g2_buf_2
xbuf_dn_p5 dn_p5 l_dn_p5 vddl 0 sg13g2_buf_2
xbuf_dn_p4 dn_p4 l_dn_p4 vddl 0 sg13g2_buf_2
xbuf_dn_p3 dn_p3 l_dn_p3 vddl 0 sg13g2_buf_2
xbuf_dn_p2 dn_p2 l_dn_p2 vddl 0 sg13g2_buf_2
xbuf_dn_p1 dn_p1 l_dn_p1 vddl 0 sg13g2_buf_2
xbuf_dn_p0 dn_p0 l_dn_p0 vddl 0 sg13g2_buf_2
xbuf_dn_n7 dn_n7 l_dn_n7 vddl 0 sg13g2_buf_2
xbuf_dn_n6 dn_n6 l_dn_n6 vddl 0 sg13g2_buf_2
xbuf_dn_n5 dn_n5 l_dn_n5 vddl 0 sg13g2_buf_2
xbuf_dn_n4 dn_n4 l_dn_n4 vddl 0 sg13g2_buf_2
xbuf_dn_n3 dn_n3 l_dn_n3 vddl 0 sg13g2_buf_2
xbuf_dn_n2 dn_n2 l_dn_n2 vddl 0 sg13g2_buf_2
xbuf_dn_n1 dn_n1 l_dn_n1 vddl 0 sg13g2_buf_2
xbuf_dn_n0 dn_n0 l_dn_n0 vddl 0 sg13g2_buf_2
xbuf_tr3 tr3 l_tr3 vddl 0 sg13g2_buf_2
xbuf_tr2 tr2 l_tr2 vddl 0 sg13g2_buf_2
xbuf_tr1 tr1 l_tr1 vddl 0 sg13g2_buf_2
xbuf_tr0 tr0 l_tr0 vddl 0 sg13g2_buf_2
xbuf_trb3 trb3 l_trb3 vddl 0 sg13g2_buf_2
xbuf_trb2 trb2 l_trb2 vddl 0 sg13g2_buf_2
xbuf_trb1 trb1 l_trb1 vddl 0 sg13g2_buf_2
xbuf_trb0 trb0 l_trb0 vddl 0 sg13g2_buf_2
xcore vinp vinn vref vrefh sample sample_b comp_clk shift_p shift_n
+ dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+ tr3 tr2 tr1 tr0 trb3 trb2 trb1 trb0 comp_p comp_n vdd 0 elmtap_core

* a logic output's load: each data pin drives 5 fF
xl0 data0 0 cparasitic c=5f
xl1 data1 0 cparasitic c=5f
xl2 data2 0 cparasitic c=5f
xl3 data3 0 cparasitic c=5f
xl4 data4 0 cparasitic c=5f
xl5 data5 0 cparasitic c=5f
xl6 data6 0 cparasitic c=5f
xl7 data7 0 cparasitic c=5f
xl8 data8 0 cparasitic c=5f
xl9 data9 0 cparasitic c=5f
xlv valid 0 cparasitic c=5f

.ic v(xcore.xsp.ct)={vdd} v(xcore.xsp.cb)=0 v(xcore.xsn.ct)={vdd} v(xcore.xsn.cb)=0
.ic v(xcore.topp)={cm} v(xcore.topn)={cm} v(xcore.lsbp)={vref/2} v(xcore.lsbn)={vref/2}
.save vdd vddl vref_s vrefh_s sample i(vdd) i(vddl) i(vref) i(vrefh)
* largest step 1 ns (ngspice's default is the print step); edges are resolved by the
* truncation-error control
.tran 1n 2.65u

.control
run
let half = v(vdd)[0]/2
let t0 = -1
meas tran t0 when v(sample)=half rise=1
let t1 = t0 + 2u
let tend = time[length(time)-1]
* a run stopped early leaves the measures integrating to its last point: no figure then
if tend < t1
  let t0 = -1
  echo "the run stopped at $&tend s, before the conversion's end: no power figure"
end
if t0 > 0
  meas tran q_vdd integ i(vdd) from=$&t0 to=$&t1
  meas tran q_vddl integ i(vddl) from=$&t0 to=$&t1
  meas tran q_vref integ i(vref) from=$&t0 to=$&t1
  meas tran q_vrefh integ i(vrefh) from=$&t0 to=$&t1
  let core_uw = abs(v(vdd)[0]*q_vdd)/2u*1e6
  let logic_uw = abs(v(vddl)[0]*q_vddl)/2u*1e6
  let ref_uw = abs(v(vref_s)[0]*q_vref)/2u*1e6
  let refh_uw = abs(v(vrefh_s)[0]*q_vrefh)/2u*1e6
  let power_uw = core_uw + logic_uw + ref_uw + refh_uw
  let logic_share_pct = 100*logic_uw/power_uw
  echo "core_uw = $&core_uw"
  echo "vref_uw = $&ref_uw"
  echo "vrefh_uw = $&refh_uw"
  echo "logic_uw = $&logic_uw"
  echo "power_uw = $&power_uw"
  echo "logic_share_pct = $&logic_share_pct"
else
  echo "the converter never started tracking: no power figure"
end
.endc
.end
