* Control block included at the end of the convert, sine and agree decks, after their own block
* has run the transient and written its input lines into conversions.txt. Appends, for each of
* the nconv conversions (.csparam nconv):
*   sample n t        the n-th falling edge of the sampling signal (end of track), s
*   code n t c        the n-th rising edge of valid, s, and the code read 20 ns later
*   decision j t cm   the instant the comparator's latch splits in its j-th evaluation (the first
*                     of its nodes lp, ln to fall through vdd/2 after the j-th rising edge of the
*                     comparator clock, and within that high half), s, and the comparator's input
*                     common mode (top plates' mean) at that instant, V: where the decision is made
*   refq n qref qrefh the charge that Vref and Vref/2 deliver into the converter from the end of
*                     track n to the end of track n+1 (one 2 us period: conversion n, its return
*                     and the next track), C; negative where the converter pushes charge back
*                     into the source. Written for n = 1 .. nconv-1.
* ("gt", not ">", in a let: ngspice reads ">" there as an output redirect.)
* Nodes: xh.sample, xh.comp_clk, xh.xcore.topp, xh.xcore.topn, xh.xcore.xcmp.lp, xh.xcore.xcmp.ln,
* data9..data0, valid, i(vref), i(vrefh) (saved by benches/converter_harness.sp). A measure
* that finds nothing writes no line; the figures scripts refuse an incomplete file.
.control
let half = v(vdd)[0]/2
let n = 1
while n <= nconv
  let ts = -1
  meas tran ts when v(xh.sample)=half fall=$&n
  if ts > 0
    echo "sample $&n $&ts" >> conversions.txt
  end
  let tv = -1
  meas tran tv when v(valid)=half rise=$&n
  if tv > 0
    let tr = tv + 20e-9
    let b9 = -1
    let b8 = -1
    let b7 = -1
    let b6 = -1
    let b5 = -1
    let b4 = -1
    let b3 = -1
    let b2 = -1
    let b1 = -1
    let b0 = -1
    meas tran b9 find v(data9) at=$&tr
    meas tran b8 find v(data8) at=$&tr
    meas tran b7 find v(data7) at=$&tr
    meas tran b6 find v(data6) at=$&tr
    meas tran b5 find v(data5) at=$&tr
    meas tran b4 find v(data4) at=$&tr
    meas tran b3 find v(data3) at=$&tr
    meas tran b2 find v(data2) at=$&tr
    meas tran b1 find v(data1) at=$&tr
    meas tran b0 find v(data0) at=$&tr
    if (b9 >= 0) & (b8 >= 0) & (b7 >= 0) & (b6 >= 0) & (b5 >= 0) & (b4 >= 0) & (b3 >= 0) & (b2 >= 0) & (b1 >= 0) & (b0 >= 0)
      let code = 512*(b9 gt half) + 256*(b8 gt half) + 128*(b7 gt half) + 64*(b6 gt half) + 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
      echo "code $&n $&tv $&code" >> conversions.txt
    end
  end
  let n = n + 1
end
let n = 1
while n < nconv
  let m = n + 1
  let ta = -1
  let tb = -1
  meas tran ta when v(xh.sample)=half fall=$&n
  meas tran tb when v(xh.sample)=half fall=$&m
  if (ta > 0) & (tb > 0)
    let qr = 1e9
    let qh = 1e9
    meas tran qr integ i(vref) from=$&ta to=$&tb
    meas tran qh integ i(vrefh) from=$&ta to=$&tb
    if (qr lt 1) & (qh lt 1)
      let qref = -qr
      let qrefh = -qh
      echo "refq $&n $&qref $&qrefh" >> conversions.txt
    end
  end
  let n = n + 1
end
let j = 1
while j <= 10*nconv
  let tk = -1
  meas tran tk when v(xh.comp_clk)=half rise=$&j
  if tk > 0
    let tl = -1
    let tn = -1
    meas tran tl when v(xh.xcore.xcmp.lp)=half fall=1 td=$&tk
    meas tran tn when v(xh.xcore.xcmp.ln)=half fall=1 td=$&tk
    let tsplit = -1
    if (tl gt tk) & (tl lt tk + 62e-9)
      let tsplit = tl
    end
    if (tn gt tk) & (tn lt tk + 62e-9)
      if (tsplit lt 0) | (tn lt tsplit)
        let tsplit = tn
      end
    end
    if tsplit > 0
      let vp = -1e3
      let vn = -1e3
      meas tran vp find v(xh.xcore.topp) at=$&tsplit
      meas tran vn find v(xh.xcore.topn) at=$&tsplit
      if (vp gt -1) & (vn gt -1)
        let cmv = (vp + vn)/2
        echo "decision $&j $&tsplit $&cmv" >> conversions.txt
      end
    end
  end
  let j = j + 1
end
.endc
