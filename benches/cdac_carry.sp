Elmtap cdac_carry: each side's carry step on the (extracted) cdac alone, at trim codes 0, 8, 15 and the committed code
* The array alone: four copies, each with its trim shunts' free plates switched as its code says
* through the kit's devices (below). Every plate sits at vref/2, driven through 50 Ohm from a
* source with 1 ns edges. The top plates float (100 GOhm to vref/2 sets only their operating
* point: 45 ms); the LSB nodes are held at vref/2 until 15 ns, then float.
* Moves, each side alone as in a conversion, each from vref/2 to 0: 20 ns P b5, 60 ns P b4..b0
* together, 100 ns N b5, 140 ns N b4..b0. A weight is the step of topp - topn from 1 ns before a
* move to 25 ns after it (an off shunt follows its LSB node through its gate in a few ns).
* carry = (w(b5) - w(b4..b0)) / LSB, LSB = w(b5)/32 (the MSB sub-array's unit is 32 LSB); the
* terminator stays at vref/2, its share of the LSB node included; nominal 1 LSB.
* Prints each side's error (carry - 1) at codes 0, 8 and 15, and carry_error_lsb, the larger
* |error| of the two sides at the committed code (trim/trim_code.sp).
.include $ROOT/trim/trim_code.sp
.option rshunt=1e12 reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-18

.subckt copy dp5 dpl dn5 dnl vh vdd hold hold_b topp topn code=8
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
* each LSB node held at vref/2 until 15 ns by a transmission gate of the kit's devices, as the
* sampler holds it while tracking, then released
xhnp lsbp hold vh 0 sg13_lv_nmos w=0.3u l=0.13u
xhpp lsbp hold_b vh vdd sg13_lv_pmos w=0.3u l=0.13u
xhnn lsbn hold vh 0 sg13_lv_nmos w=0.3u l=0.13u
xhpn lsbn hold_b vh vdd sg13_lv_pmos w=0.3u l=0.13u
xc topp topn lsbp lsbn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 btp bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 btn
+ fp3 fp2 fp1 fp0 fn3 fn2 fn1 fn0 0 cdac
* the code's bits, and the bench's trim switches: the kit's devices at the sizes of
* spice/trim_switches.sp, so that the LSB node carries their junctions as in the converter (an on
* shunt's free plate to ground by an NMOS, an off one's to its LSB node by a transmission gate),
* gates from {vdd} or ground through 1 kOhm
vt3 t30 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t20 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t10 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t00 0 {vdd*(code-2*floor(code/2))}
vb3 b30 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vb2 b20 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vb1 b10 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vb0 b00 0 {vdd*(1-code+2*floor(code/2))}
rt3 t30 t3 1k
rt2 t20 t2 1k
rt1 t10 t1 1k
rt0 t00 t0 1k
rb3 b30 b3 1k
rb2 b20 b2 1k
rb1 b10 b1 1k
rb0 b00 b0 1k
xgp3 fp3 t3 0 0 sg13_lv_nmos w=0.3u l=0.13u
xnp3 fp3 b3 lsbp 0 sg13_lv_nmos w=0.3u l=0.13u
xpp3 fp3 t3 lsbp vdd sg13_lv_pmos w=0.3u l=0.13u
xgp2 fp2 t2 0 0 sg13_lv_nmos w=0.3u l=0.13u
xnp2 fp2 b2 lsbp 0 sg13_lv_nmos w=0.3u l=0.13u
xpp2 fp2 t2 lsbp vdd sg13_lv_pmos w=0.3u l=0.13u
xgp1 fp1 t1 0 0 sg13_lv_nmos w=0.3u l=0.13u
xnp1 fp1 b1 lsbp 0 sg13_lv_nmos w=0.3u l=0.13u
xpp1 fp1 t1 lsbp vdd sg13_lv_pmos w=0.3u l=0.13u
xgp0 fp0 t0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xnp0 fp0 b0 lsbp 0 sg13_lv_nmos w=0.3u l=0.13u
xpp0 fp0 t0 lsbp vdd sg13_lv_pmos w=0.3u l=0.13u
xgn3 fn3 t3 0 0 sg13_lv_nmos w=0.3u l=0.13u
xnn3 fn3 b3 lsbn 0 sg13_lv_nmos w=0.3u l=0.13u
xpn3 fn3 t3 lsbn vdd sg13_lv_pmos w=0.3u l=0.13u
xgn2 fn2 t2 0 0 sg13_lv_nmos w=0.3u l=0.13u
xnn2 fn2 b2 lsbn 0 sg13_lv_nmos w=0.3u l=0.13u
xpn2 fn2 t2 lsbn vdd sg13_lv_pmos w=0.3u l=0.13u
xgn1 fn1 t1 0 0 sg13_lv_nmos w=0.3u l=0.13u
xnn1 fn1 b1 lsbn 0 sg13_lv_nmos w=0.3u l=0.13u
xpn1 fn1 t1 lsbn vdd sg13_lv_pmos w=0.3u l=0.13u
xgn0 fn0 t0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xnn0 fn0 b0 lsbn 0 sg13_lv_nmos w=0.3u l=0.13u
xpn0 fn0 t0 lsbn vdd sg13_lv_pmos w=0.3u l=0.13u
.ends copy

vdd vdd0 0 {vdd}
rdd vdd0 vdd 50
vh vh0 0 {vref/2}
rh vh0 vh 50
vho hold0 0 pwl(0 {vdd} 14n {vdd} 15n 0)
vhb holdb0 0 pwl(0 0 14n 0 15n {vdd})
rho hold0 hold 1k
rhb holdb0 hold_b 1k
vp5 dp50 0 pwl(0 {vref/2} 20n {vref/2} 21n 0)
vpl dpl0 0 pwl(0 {vref/2} 60n {vref/2} 61n 0)
vn5 dn50 0 pwl(0 {vref/2} 100n {vref/2} 101n 0)
vnl dnl0 0 pwl(0 {vref/2} 140n {vref/2} 141n 0)
rp5 dp50 dp5 50
rpl dpl0 dpl 50
rn5 dn50 dn5 50
rnl dnl0 dnl 50
x0 dp5 dpl dn5 dnl vh vdd hold hold_b tp0 tn0 copy code=0
x8 dp5 dpl dn5 dnl vh vdd hold hold_b tp8 tn8 copy code=8
x15 dp5 dpl dn5 dnl vh vdd hold hold_b tp15 tn15 copy code=15
xcc dp5 dpl dn5 dnl vh vdd hold hold_b tpcc tncc copy code={trim_code}
.save v(tp0) v(tn0) v(tp8) v(tn8) v(tp15) v(tn15) v(tpcc) v(tncc)

.control
set num_threads=1
tran 0.01n 170n
let ok = 1
* d[0..7]: topp - topn before and after each move
foreach c 0 8 15 cc
  let d = vector(8)
  let i = 0
  foreach t 19 45 59 85 99 125 139 165
    let vp = 1e3
    let vn = 1e3
    meas tran vp find v(tp$c) at={$t}n
    meas tran vn find v(tn$c) at={$t}n
    if (abs(vp) > 10) | (abs(vn) > 10)
      let ok = 0
    end
    let d[i] = vp - vn
    let i = i + 1
  end
  let w5p = d[0] - d[1]
  let wlp = d[2] - d[3]
  let w5n = d[5] - d[4]
  let wln = d[7] - d[6]
  let ep$c = 32 * (w5p - wlp) / w5p - 1
  let en$c = 32 * (w5n - wln) / w5n - 1
  let lsb$c = 1000 * w5p / 32
end
if ok > 0
  echo carry_p_code0_lsb = $&ep0
  echo carry_n_code0_lsb = $&en0
  echo carry_p_code8_lsb = $&ep8
  echo carry_n_code8_lsb = $&en8
  echo carry_p_code15_lsb = $&ep15
  echo carry_n_code15_lsb = $&en15
  echo an LSB on the top at code 8: $&lsb8 mV
  let worst = abs(epcc)
  if abs(encc) > worst
    let worst = abs(encc)
  end
  echo carry_error_lsb = $&worst
else
  echo a measure failed: no figures
end
.endc
.end
