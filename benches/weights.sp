Elmtap weights: one array's carry steps at trim codes 0, 15 and the committed code, and the code it needs
* The (extracted) cdac with its two banks of trim switches, one copy, so that in a mismatch sample every figure comes from the
* same draw of its capacitors (the kit draws cap_cmim's mismatch only in simulation: weights read
* from the netlist would be nominal in every sample). One ngspice session: the same transient at
* three trim codes (alterparam and reset keep the sample's mismatch).
* The trim shunts' free plates go through their switches (spice/trim_switches.sp), gates at the
* code's levels; every plate sits at vref/2, driven through 50 Ohm from a source with 1 ns edges.
* The top plates float (100 GOhm to vref/2 sets only their operating point). Each LSB node is held
* at vref/2 by a transmission gate of the kit's devices until 4 ns, as the sampler holds it while
* tracking, then floats: left to a resistor, its operating point was set by the off switches'
* picoamperes and sat at 0.03 to 0.07 V at code 15, so the moves took it to -0.36 V.
* Moves, each side alone as in a conversion, each from vref/2 to 0: 10 ns P b5, 25 ns P b4..b0
* together, 40 ns N b5, 55 ns N b4..b0. A weight is the step of topp - topn from 1 ns before a
* move to 10 ns after its edge (the same figures to 1e-4 LSB as at 5 and 25 ns after, docs/cdac.md).
*   carry error = 32 (w(b5) - w(b4..b0)) / w(b5) - 1   (LSB; b5 is 32 LSB of the LSB sub-array)
* With e0, ec and e15 the errors at codes 0, c (the committed code) and 15, the code a side needs
* is the zero crossing of its error on the line through the two of those three points that
* bracket it: c + (15 - c) ec / (ec - e15) when ec < 0, else c e0 / (e0 - ec). (The bank is not
* quite linear: its smallest shunt's step is about 13 % under its binary share, docs/cdac.md.)
* Prints each side's error at codes 0, 15 and the committed code (trim/trim_code.sp), the
* committed code's larger |error| (carry_error_lsb), each side's needed code, and
* needed_code_low / needed_code_high, the lower and higher of the two sides' (the project's rows:
* within the bank with two codes to spare, 2 to 13).
.include $ROOT/trim/trim_code.sp
.option reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-18
* the operating point at code 0 needs 109 Newton iterations at these tolerances: with the default
* 100 it fell to gmin and source stepping and then a transient operating point (90 s a run)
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
* the trim shunts' switches (spice/trim_switches.sp), their gates at the code's levels: an on
* shunt's free plate to ground, an off one's to its LSB node, the switches' junctions on it; vdd
* through 50 Ohm and the gates through 1 kOhm (with an ideal vdd two samples stopped with
* 'timestep too small' at vdd's branch at the 25 ns edge)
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
.csparam committed={trim_code}

.control
let ok = 1
let cc = committed
set ccs = "$&cc"
set n = 0
* runs 0, 1, 2: codes 0, 15 and the committed code
foreach cd 0 15 $ccs
  alterparam code = $cd
  reset
  tran 0.01n 67n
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
  set ep$n = "$&ep"
  set en$n = "$&en"
  set ok$n = "$&ok"
  let nn = $n + 1
  set n = "$&nn"
end
let ok = $ok0 * $ok1 * $ok2
if ok > 0
  let ep0 = $ep0
  let en0 = $en0
  let ep15 = $ep1
  let en15 = $en1
  let epc = $ep2
  let enc = $en2
  echo carry_p_code0_lsb = $&ep0
  echo carry_n_code0_lsb = $&en0
  echo carry_p_code15_lsb = $&ep15
  echo carry_n_code15_lsb = $&en15
  echo carry_p_committed_lsb = $&epc
  echo carry_n_committed_lsb = $&enc
  let worst = abs(epc)
  if abs(enc) > worst
    let worst = abs(enc)
  end
  echo carry_error_lsb = $&worst
  let cc = committed
  if epc lt 0
    let np = cc + (15 - cc) * epc / (epc - ep15)
  else
    let np = cc * ep0 / (ep0 - epc)
  end
  if enc lt 0
    let nn = cc + (15 - cc) * enc / (enc - en15)
  else
    let nn = cc * en0 / (en0 - enc)
  end
  echo needed_code_p = $&np
  echo needed_code_n = $&nn
  let lo = np
  let hi = nn
  if nn < np
    let lo = nn
    let hi = np
  end
  echo needed_code_low = $&lo
  echo needed_code_high = $&hi
else
  echo a measure failed: no figures
end
.endc
.end
