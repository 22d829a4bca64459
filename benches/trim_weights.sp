Elmtap trim weights: both sides' carry errors at each of the 16 trim codes, one session
* Run only by the trim procedure (benches/trim.py), which puts the corner's header and the cells'
* netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST: the extracted cdac, trim_switches) in front of it.
* The weights bench's circuit (benches/weights.sp, which says why each part is there): one copy of
* the array with its two banks of trim switches, every plate at vref/2 through 50 Ohm, top plates
* floating, each LSB node held at vref/2 by a transmission gate of the kit's devices until 4 ns.
* Moves, each side alone, each from vref/2 to 0: 10 ns P b5, 25 ns P b4..b0 together, 40 ns N b5,
* 55 ns N b4..b0. A weight is the step of topp - topn from 1 ns before a move to 10 ns after its
* edge. One session: the same 67 ns transient at codes 0..15 (alterparam and reset).
*   carry error = 32 (w(b5) - w(b4..b0)) / w(b5) - 1   (LSB; b5 is 32 LSB of the LSB sub-array)
* This is the error of the carry step at the codes 64j - 1 / 64j (model/README.md), where the
* bridge's error lands. Prints one line a code, "trim_table CODE P N OK" (OK 1 when every read
* was a voltage), and "trim_table_end 16" after the last.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-18
* the operating point at code 0 needs 109 Newton iterations at these tolerances (benches/weights.sp)
.option itl1=500
.param code=8
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

vh vh0 0 {vref/2}
rh vh0 vh 50
vp5 dp50 0 pwl(0 {vref/2} 10n {vref/2} 11n 0)
vpl dpl0 0 pwl(0 {vref/2} 25n {vref/2} 26n 0)
vn5 dn50 0 pwl(0 {vref/2} 40n {vref/2} 41n 0)
vnl dnl0 0 pwl(0 {vref/2} 55n {vref/2} 56n 0)
rdp5 dp50 dp5 50
rdpl dpl0 dpl 50
rdn5 dn50 dn5 50
rdnl dnl0 dnl 50
* plates: b7, b6 and the terminator stay at vref/2, b5 and b4..b0 move
rp7 vh bp7 50
rp6 vh bp6 50
rp5 dp5 bp5 50
rp4 dpl bp4 50
rp3 dpl bp3 50
rp2 dpl bp2 50
rp1 dpl bp1 50
rp0 dpl bp0 50
rpt vh btp 50
rn7 vh bn7 50
rn6 vh bn6 50
rn5 dn5 bn5 50
rn4 dnl bn4 50
rn3 dnl bn3 50
rn2 dnl bn2 50
rn1 dnl bn1 50
rn0 dnl bn0 50
rnt vh btn 50
rtp topp vh 1e11
rtn topn vh 1e11
* each LSB node held at vref/2 until 4 ns, gates from {vdd} or ground through 1 kOhm
vho hold0 0 pwl(0 {vdd} 3n {vdd} 4n 0)
vhb holdb0 0 pwl(0 0 3n 0 4n {vdd})
rho hold0 hold 1k
rhb holdb0 hold_b 1k
xhnp lsbp hold vh 0 sg13_lv_nmos w=0.3u l=0.13u
xhpp lsbp hold_b vh vdd sg13_lv_pmos w=0.3u l=0.13u
xhnn lsbn hold vh 0 sg13_lv_nmos w=0.3u l=0.13u
xhpn lsbn hold_b vh vdd sg13_lv_pmos w=0.3u l=0.13u
xc topp topn lsbp lsbn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 btp bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 btn
+ fp3 fp2 fp1 fp0 fn3 fn2 fn1 fn0 0 cdac
* the trim shunts' switches (spice/trim_switches.sp), gates at the code's levels through 1 kOhm,
* vdd through 50 Ohm (as in benches/weights.sp)
vdd vdd0 0 {vdd}
rdd vdd0 vdd 50
vt3 t30 0 {vdd*b3}
vt2 t20 0 {vdd*b2}
vt1 t10 0 {vdd*b1}
vt0 t00 0 {vdd*b0}
vtb3 tb30 0 {vdd*(1-b3)}
vtb2 tb20 0 {vdd*(1-b2)}
vtb1 tb10 0 {vdd*(1-b1)}
vtb0 tb00 0 {vdd*(1-b0)}
rt3 t30 t3 1k
rt2 t20 t2 1k
rt1 t10 t1 1k
rt0 t00 t0 1k
rtb3 tb30 tb3 1k
rtb2 tb20 tb2 1k
rtb1 tb10 tb1 1k
rtb0 tb00 tb0 1k
xtp lsbp fp3 fp2 fp1 fp0 t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd 0 trim_switches
xtn lsbn fn3 fn2 fn1 fn0 t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd 0 trim_switches
.save v(topp) v(topn)

.control
set num_threads=1
foreach cd 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $cd
  reset
  tran 0.01n 67n
  let ok = 1
  let d = vector(8)
  let k = 0
  foreach t 9 21 24 36 39 51 54 66
    let vp = 1e3
    let vn = 1e3
    meas tran vp find v(topp) at={$t}n
    meas tran vn find v(topn) at={$t}n
    if (abs(vp) > 10) | (abs(vn) > 10)
      let ok = 0
    end
    let d[k] = vp - vn
    let k = k + 1
  end
  let ep = 32 * (d[0] - d[1] - d[2] + d[3]) / (d[0] - d[1]) - 1
  let en = 32 * (d[5] - d[4] - d[7] + d[6]) / (d[5] - d[4]) - 1
  echo trim_table $cd $&ep $&en $&ok
end
echo trim_table_end 16
.endc
.end
