Elmtap agree: sixteen DC inputs converted on transistors at typical, two of a part's four
* The converter and sources of benches/converter_harness.sp (elmtap_core on transistors, the
* logic in d_cosim through sg13g2 cells, cold start, 1 kOhm inputs, 50 Ohm references, 100 Ohm
* clock with 1 ns edges), all inputs at 0.45 V common mode. Sixteen differential inputs, +-0.80 V
* among them (near the converter's own full scale, where the top plate's nonlinear charge shows),
* four a part (signoff's parameter part), two a run (the parameter half: inputs 1 and 2 of the
* part, or 3 and 4), each run from its own cold start:
*   part 1: -0.80  0.25 -0.10  0.60      inputs 1..4
*   part 2:  0.80 -0.40  0.12 -0.55      inputs 5..8
*   part 3: -0.70  0.45 -0.03  0.35      inputs 9..12
*   part 4:  0.72 -0.20  0.02 -0.30      inputs 13..16
* Writes conversions.txt. The bench (benches/agree_bench.py) runs a part's two halves side by
* side, the model's block simulations beside them, and prints each input's code from both and
* code_diff_lsb (benches/agree_figures.py, model/agree.py).
.include $ROOT/benches/converter_harness.sp
.param part=1
.param vd1={part==1 ? -0.8 : part==2 ? 0.8 : part==3 ? -0.7 : 0.72}
.param vd2={part==1 ? 0.25 : part==2 ? -0.4 : part==3 ? 0.45 : -0.2}
.param vd3={part==1 ? -0.1 : part==2 ? 0.12 : part==3 ? -0.03 : 0.02}
.param vd4={part==1 ? 0.6 : part==2 ? -0.55 : part==3 ? 0.35 : -0.3}
.param half=1
.param vda={half==1 ? vd1 : vd3} vdb={half==1 ? vd2 : vd4}
* the first conversion tracks from 562.5 ns and samples 500 ns later; the second input is set
* 600 ns after that sampling instant, at tc2
.param tc2=1.66u tramp=20n cm=0.45

Vinp vinp_s 0 pwl(0 {cm+vda/2} {tc2} {cm+vda/2} {tc2+tramp} {cm+vdb/2})
Vinn vinn_s 0 pwl(0 {cm-vda/2} {tc2} {cm-vda/2} {tc2+tramp} {cm-vdb/2})

* largest step 1 ns (ngspice's default is the print step); edges are resolved by the
* truncation-error control
.tran 1n 4.6u

.csparam nconv=2 part={part} half={half} vda={vda} vdb={vdb} cm={cm}
* ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole circuit when it
* holds XSPICE devices (here the logic's bridges); xtrtol keeps the default that the decks without
* them run at: a third fewer Newton iterations and 40 % less time, same codes (docs/benches.md)
.control
set xtrtol=7
run
let k1 = 4*(part - 1) + 2*(half - 1) + 1
let k2 = k1 + 1
echo "# agree.sp: input n vd cm K (K: the input's number of 16); then read_conversions.ctl's lines" > conversions.txt
echo "input 1 $&vda $&cm $&k1" >> conversions.txt
echo "input 2 $&vdb $&cm $&k2" >> conversions.txt
.endc
.include $ROOT/benches/read_conversions.ctl
.end
