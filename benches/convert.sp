Elmtap convert: six DC inputs, converted two at a time from a cold start, logic in d_cosim
* The converter and sources of benches/converter_harness.sp (elmtap_core on transistors, the
* logic in d_cosim, cold start). The six inputs below reach both ends (+-0.80 V, where the top
* plates come nearest the rails after the level shift) and give every bit from D2 up both values,
* so that a stuck bit moves some conversion by 4 LSB or more from the line through the others
* (tests/test_benches.py checks this for every such bit). Inputs 1, 4, 5 at 0.475 V common mode,
* 2, 3, 6 at 0.425 V. The parameter part picks a run's two: part 1 converts inputs 1 and 2, part
* 2 inputs 3 and 4, part 3 inputs 5 and 6, each run from its own cold start; the second input is
* applied during the first conversion's hold. No run starts at an end of the range (a cold start
* there stopped with 'timestep too small': docs/failures.md). The bench (benches/convert_bench.py)
* runs the three parts side by side.
* Writes conversions.txt (each conversion's input and code, and the comparator's input common
* mode where its latch splits at each decision), and prints the extremes of both top plates and
* both LSB nodes over the run and rail_excursion_mv, the farthest any of them goes below vss or
* above vdd (0 when none leaves the rails); the bench prints fit_error_lsb, cm_swing_mv and
* cm_max_v over the three runs (benches/convert_figures.py).
.include $ROOT/benches/converter_harness.sp
.param vd1=0.31  cm1=0.475
.param vd2=-0.80 cm2=0.425
.param vd3=-0.01 cm3=0.425
.param vd4=0.80  cm4=0.475
.param vd5=0.67  cm5=0.475
.param vd6=-0.70 cm6=0.425
.param part=1
.param vda={part==1 ? vd1 : part==2 ? vd3 : vd5} cma={part==1 ? cm1 : part==2 ? cm3 : cm5}
.param vdb={part==1 ? vd2 : part==2 ? vd4 : vd6} cmb={part==1 ? cm2 : part==2 ? cm4 : cm6}
.param na={2*part-1} nb={2*part}
* the first conversion tracks from 562.5 ns and samples 500 ns later; the second input is set
* 600 ns after that sampling instant, at tc2
.param tc2=1.66u tramp=20n

Vinp vinp_s 0 pwl(0 {cma+vda/2} {tc2} {cma+vda/2} {tc2+tramp} {cmb+vdb/2})
Vinn vinn_s 0 pwl(0 {cma-vda/2} {tc2} {cma-vda/2} {tc2+tramp} {cmb-vdb/2})

* largest step 1 ns (ngspice's default is the print step); edges are resolved by the
* truncation-error control
.tran 1n 4.6u

.csparam nconv=2 vda={vda} vdb={vdb} cma={cma} cmb={cmb} na={na} nb={nb}
* ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole circuit when it
* holds XSPICE devices (here the logic's bridges); xtrtol keeps the default that the decks without
* them run at: a third fewer Newton iterations and 40 % less time, same codes (docs/benches.md)
.control
set xtrtol=7
run
echo "# convert.sp, its inputs $&na and $&nb as 1 and 2: input n vd cm; then benches/read_conversions.ctl's lines" > conversions.txt
echo "input 1 $&vda $&cma" >> conversions.txt
echo "input 2 $&vdb $&cmb" >> conversions.txt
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
