Elmtap convert: six DC inputs converted back to back from a cold start, logic in d_cosim
* The converter and sources of benches/converter_harness.sp (elmtap_core on transistors, the
* logic in d_cosim, cold start). Each input is applied during the previous conversion's hold;
* conversions 1, 3, 5 at 0.475 V common mode, 2, 4, 6 at 0.425 V. The inputs reach both ends
* (+-0.80 V, where the top plates come nearest the rails after the level shift) and give every
* bit from D2 up both values, so that a stuck bit moves some conversion by 4 LSB or more from the
* line through the others (tests/test_benches.py checks this for every such bit).
* Writes conversions.txt (each conversion's input and code, and the comparator's input common
* mode where its latch splits at each decision); benches/convert_figures.py prints
* fit_error_lsb, cm_swing_mv and cm_max_v from it. The deck prints the extremes of both top
* plates and both LSB nodes over the run, and rail_excursion_mv, the farthest any of them goes
* below vss or above vdd (0 when none leaves the rails).
.include $ROOT/benches/converter_harness.sp
.param vd1=0.31  cm1=0.475
.param vd2=-0.80 cm2=0.425
.param vd3=0.80  cm3=0.475
.param vd4=-0.70 cm4=0.425
.param vd5=0.67  cm5=0.475
.param vd6=-0.01 cm6=0.425
* conversion n tracks from 562.5 + 2000 (n - 1) ns and samples 500 ns later; its input is set
* 600 ns after the previous sampling instant, at tc_n
.param tc2=1.66u tc3=3.66u tc4=5.66u tc5=7.66u tc6=9.66u tramp=20n

Vinp vinp_s 0 pwl(0 {cm1+vd1/2} {tc2} {cm1+vd1/2} {tc2+tramp} {cm2+vd2/2} {tc3} {cm2+vd2/2}
+ {tc3+tramp} {cm3+vd3/2} {tc4} {cm3+vd3/2} {tc4+tramp} {cm4+vd4/2} {tc5} {cm4+vd4/2}
+ {tc5+tramp} {cm5+vd5/2} {tc6} {cm5+vd5/2} {tc6+tramp} {cm6+vd6/2})
Vinn vinn_s 0 pwl(0 {cm1-vd1/2} {tc2} {cm1-vd1/2} {tc2+tramp} {cm2-vd2/2} {tc3} {cm2-vd2/2}
+ {tc3+tramp} {cm3-vd3/2} {tc4} {cm3-vd3/2} {tc4+tramp} {cm4-vd4/2} {tc5} {cm4-vd4/2}
+ {tc5+tramp} {cm5-vd5/2} {tc6} {cm5-vd5/2} {tc6+tramp} {cm6-vd6/2})

* largest step 1 ns (ngspice's default is the print step); edges are resolved by the
* truncation-error control
.tran 1n 12.6u

.csparam nconv=6 vd1={vd1} vd2={vd2} vd3={vd3} vd4={vd4} vd5={vd5} vd6={vd6}
.csparam cm1={cm1} cm2={cm2} cm3={cm3} cm4={cm4} cm5={cm5} cm6={cm6}
* ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole circuit when it
* holds XSPICE devices (here the logic's bridges); xtrtol keeps the default that the decks without
* them run at: a third fewer Newton iterations and 40 % less time, same codes (docs/benches.md)
.control
set xtrtol=7
run
echo "# convert.sp: input n vd cm; then benches/read_conversions.ctl's lines" > conversions.txt
echo "input 1 $&vd1 $&cm1" >> conversions.txt
echo "input 2 $&vd2 $&cm2" >> conversions.txt
echo "input 3 $&vd3 $&cm3" >> conversions.txt
echo "input 4 $&vd4 $&cm4" >> conversions.txt
echo "input 5 $&vd5 $&cm5" >> conversions.txt
echo "input 6 $&vd6 $&cm6" >> conversions.txt
let vtop = v(vdd)[0]
let top_min_v = vecmin(v(xh.xcore.topp))
let top_max_v = vecmax(v(xh.xcore.topp))
let topn_min = vecmin(v(xh.xcore.topn))
let topn_max = vecmax(v(xh.xcore.topn))
if topn_min < top_min_v
  let top_min_v = topn_min
end
if topn_max > top_max_v
  let top_max_v = topn_max
end
let lsb_min_v = vecmin(v(xh.xcore.lsbp))
let lsb_max_v = vecmax(v(xh.xcore.lsbp))
let lsbn_min = vecmin(v(xh.xcore.lsbn))
let lsbn_max = vecmax(v(xh.xcore.lsbn))
if lsbn_min < lsb_min_v
  let lsb_min_v = lsbn_min
end
if lsbn_max > lsb_max_v
  let lsb_max_v = lsbn_max
end
let rail_excursion_mv = 0
if -1e3*top_min_v > rail_excursion_mv
  let rail_excursion_mv = -1e3*top_min_v
end
if -1e3*lsb_min_v > rail_excursion_mv
  let rail_excursion_mv = -1e3*lsb_min_v
end
if 1e3*(top_max_v - vtop) > rail_excursion_mv
  let rail_excursion_mv = 1e3*(top_max_v - vtop)
end
if 1e3*(lsb_max_v - vtop) > rail_excursion_mv
  let rail_excursion_mv = 1e3*(lsb_max_v - vtop)
end
echo "top_min_v = $&top_min_v"
echo "top_max_v = $&top_max_v"
echo "lsb_min_v = $&lsb_min_v"
echo "lsb_max_v = $&lsb_max_v"
echo "rail_excursion_mv = $&rail_excursion_mv"
.endc
.include $ROOT/benches/read_conversions.ctl
.end
