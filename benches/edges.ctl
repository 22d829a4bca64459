* The search for code edges, included at the end of the carry and thresholds decks after their own
* block, which gives (vectors in the const plot, made before the run):
*   edges   each edge's upper code T (the edge e(T-1/T): the input where the code turns from T-1
*           to T), in the order the search takes them
*   ncap    the most conversions the run makes (.csparam); vddv the supply (.csparam vddv={vdd})
* The deck's sources Vinp and Vinn (inputs at 0.45 V common mode) are set here by alter.
*
* The converter runs from its cold start (benches/converter_harness.sp) with DC inputs, converted
* back to back; conversion n tracks from 562.5 + 2000 (n - 1) ns, samples 500 ns later, decides
* D9..D0 on the comparator clock's rises at 1125 + 2000 (n - 1) + 125 (9 - k) ns, and its valid
* rises at 2437.5 + 2000 (n - 1) ns (rtl/sar_logic.sv). The transient stops at 2500 + 2000 (n - 1)
* ns (a breakpoint of the clock's source: the rise of cycle 15), reads conversion n, sets the next
* input (during the hold, 62.5 ns before the next track begins) and resumes.
*
* Read each conversion:
*   vd, cm      v(vinp) - v(vinn) and their mean at the sampling instant: 2 ns before sample
*               falls through vdd/2, as the switches open (their own edge then draws charge
*               from the inputs for a few ns: the nodes dip by tens of uV, by an amount that
*               depends on the time step, 22 to 320 uV at tt)
*   code        data9..data0, 15 ns after valid's rise
*   r_k         the settled residue: topp - topn 1 ns before the rise of D_k's comparator clock
* and write "conversion = ( n xset vd cm code r9 .. r0 )" to edges.txt (benches/edges.py).
*
* The search. Conversion 1 starts from the cold start: it steers, but takes no part in a bracket
* (nor in benches/edges.py). For every edge, lo is the highest vd whose code is below T and hi the
* lowest at T or above; an edge is done when hi - lo <= w = 0.045 LSB (the figures scripts hold it
* to 0.05 LSB of the converter's own step). The next input serves the first edge in the list that
* is not done, decided by D_k (k: T's lowest set bit), whose path is T's bits above k:
*   g   the predicted edge: where r_k crosses zero on the line through two of the path's
*       readings, the nearest each side of zero, or where all lie on one side the two with the
*       smallest |r_k| (at two inputs; the nominal slope where theirs is off it by over 20 %, or
*       where they lie on one side of zero within 0.2 LSB of each other), or
*       through the one reading with the nominal slope (the settled residue follows the input,
*       about 0.998 V/V): a decision that flips at its settled residue's zero flips there;
*       readings count where r_k lies within 4 LSB of zero; without such a reading on the
*       path, the mirror edge (1024 - T) negated when it is done, else the nearest edge done plus
*       (T - its code) steps measured between the two edges done that lie farthest apart (at
*       least 64 codes), else the D0 residue's zero of the conversion nearest in code plus
*       (T - its D0 edge) nominal steps (1.8 V / 1024 over a gain of 1.10)
*   the next input, 0.4 w from g: with both sides bracketed, on the side whose bound is farther
*   from g (the middle of the bracket where that falls outside it, or after three such tries:
*   bisection), and where g lies beyond a bound, a step from that bound (at most the middle);
*   with one side known, beyond g on the open side, or where that is less than a step from the
*   known side, that step. The step doubles each time it is taken (0.8 w, 1.6 w, 3.2 w ...).
*   With neither side known, g - 0.4 w.
* Conversion 1's readings steer only while no other conversion is on the edge's path.
* The run ends when every edge is done or after ncap conversions, and writes
* "finished = ( N D )": N conversions, D edges done. An undecided search prints no figure: the
* figures script refuses an edge that is not bracketed.
.control
set xtrtol=7
set width=1000
let nedge = length(edges)
let lnom = 1.8/1024/1.10
let w = 0.045*lnom
let hw = 0.4*w
let rwin = 4*1.8/1024
let slope = 0.998
let cm0 = 0.45
let half = vddv/2
let ek = edges*0
let ep = edges*0
let ie = 0
while ie lt nedge
  let tcode = edges[ie]
  let k = 0
  while (tcode/2^(k+1)) eq floor(tcode/2^(k+1))
    let k = k + 1
  end
  let ek[ie] = k
  let ep[ie] = floor(tcode/2^(k+1))
  let ie = ie + 1
end
let lo = edges*0 - 10
let hi = edges*0 + 10
let dn = edges*0
let stp = edges*0 + 2*hw
let ntry = edges*0
let xv = vector(ncap + 1)*0
let cv = vector(ncap + 1)*0
let rr = vector(10*(ncap + 1))*0
echo "# benches/edges.ctl: conversion = ( n xset vd cm code r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 ), V" > edges.txt
print line edges >> edges.txt
* the first input: the first edge's nominal place
let xset = (edges[0] - 512)*lnom
let vps = cm0 + xset/2
let vns = cm0 - xset/2
alter vinp dc = $&vps
alter vinn dc = $&vns
let tstop = 2500e-9
stop when time > $&tstop
run
let n = 1
let ok = 1
let ndone = 0
while n le ncap
  let base = (n - 1)*2e-6
  let topd = v(xh.xcore.topp) - v(xh.xcore.topn)
  * the sampling instant
  let m_ts = -1
  let tw = base + 1000e-9
  meas tran m_ts when v(xh.sample)=half fall=1 td=$&tw
  if (m_ts lt base + 1040e-9) | (m_ts gt base + 1090e-9)
    let ok = 0
    echo "conversion $&n: no sampling instant"
    break
  end
  let m_vp = -1e3
  let m_vn = -1e3
  let tw = m_ts - 2e-9
  meas tran m_vp find v(vinp) at=$&tw
  meas tran m_vn find v(vinn) at=$&tw
  if (m_vp lt -1) | (m_vn lt -1)
    let ok = 0
    echo "conversion $&n: no input at the sampling instant"
    break
  end
  let vd = m_vp - m_vn
  let cmv = (m_vp + m_vn)/2
  * the code, 15 ns after valid's rise
  let m_tv = -1
  let tw = base + 2400e-9
  meas tran m_tv when v(valid)=half rise=1 td=$&tw
  if (m_tv lt base + 2430e-9) | (m_tv gt base + 2470e-9)
    let ok = 0
    echo "conversion $&n: valid did not rise"
    break
  end
  let tr = m_tv + 15e-9
  let code = 0
  let b = 0
  while b lt 10
    let m_b = -1
    meas tran m_b find v(data$&b) at=$&tr
    if m_b lt 0
      let ok = 0
    end
    let code = code + 2^b*(m_b gt half)
    let b = b + 1
  end
  if ok eq 0
    echo "conversion $&n: a data line was not read"
    break
  end
  * each decision's settled residue
  let conversion = vector(15)
  let conversion[0] = n
  let conversion[1] = xset
  let conversion[2] = vd
  let conversion[3] = cmv
  let conversion[4] = code
  let k = 9
  while k ge 0
    let tn = base + 1125e-9 + 125e-9*(9 - k)
    let m_tk = -1
    let tw = tn - 30e-9
    meas tran m_tk when v(xh.comp_clk)=half rise=1 td=$&tw
    if (m_tk lt tn - 30e-9) | (m_tk gt tn + 30e-9)
      let ok = 0
      break
    end
    let m_r = 1e3
    let tw = m_tk - 1e-9
    meas tran m_r find topd at=$&tw
    if abs(m_r) gt 10
      let ok = 0
      break
    end
    let rr[10*n + k] = m_r
    let conversion[5 + 9 - k] = m_r
    let k = k - 1
  end
  if ok eq 0
    echo "conversion $&n: a decision was not read"
    break
  end
  let xv[n] = vd
  let cv[n] = code
  print line conversion >> edges.txt
  * brackets, from conversion 2 on
  let ndone = 0
  let ie = 0
  while ie lt nedge
    if n ge 2
      if code lt edges[ie]
        if vd gt lo[ie]
          let lo[ie] = vd
        end
      else
        if vd lt hi[ie]
          let hi[ie] = vd
        end
      end
    end
    if (hi[ie] - lo[ie]) le w
      let dn[ie] = 1
      let ndone = ndone + 1
    end
    let ie = ie + 1
  end
  let vdmv = vd*1e3
  echo "conversion $&n: vd $&vdmv mV, code $&code; edges done $&ndone of $&nedge"
  if (ndone eq nedge) | (n eq ncap)
    break
  end
  * the first edge not done, its decision and path
  let fe = 0
  while dn[fe] eq 1
    let fe = fe + 1
  end
  let tcode = edges[fe]
  let k = ek[fe]
  let lof = lo[fe]
  let hif = hi[fe]
  * the path's readings: the nearest each side of the settled residue's zero (the highest input
  * with r_k < 0 and the lowest with r_k >= 0), or where all lie on one side, the two with the
  * smallest |r_k| (at two inputs); only readings within rwin (4 LSB) of zero; conversion 1, from
  * the cold start, only while no other such reading is on the path
  let m0 = 1
  let m = 2
  while m le n
    if (floor(cv[m]/2^(k+1)) eq ep[fe]) & (abs(rr[10*m + k]) le rwin)
      let m0 = 2
    end
    let m = m + 1
  end
  let mneg = 0
  let mpos = 0
  let m = m0
  while m le n
    if (floor(cv[m]/2^(k+1)) eq ep[fe]) & (abs(rr[10*m + k]) le rwin)
      if rr[10*m + k] lt 0
        if mneg eq 0
          let mneg = m
        else
          if xv[m] gt xv[mneg]
            let mneg = m
          end
        end
      else
        if mpos eq 0
          let mpos = m
        else
          if xv[m] lt xv[mpos]
            let mpos = m
          end
        end
      end
    end
    let m = m + 1
  end
  let m1 = 0
  let m2 = 0
  let both = 0
  if (mneg gt 0) & (mpos gt 0)
    if xv[mpos] gt xv[mneg]
      let m1 = mneg
      let m2 = mpos
      let both = 1
    end
  end
  if m1 eq 0
    let m = m0
    while m le n
      if (floor(cv[m]/2^(k+1)) eq ep[fe]) & (abs(rr[10*m + k]) le rwin)
        let fm = abs(rr[10*m + k])
        if m1 eq 0
          let m1 = m
        else
          if fm lt abs(rr[10*m1 + k])
            let m2 = m1
            let m1 = m
          else
            if xv[m] ne xv[m1]
              if m2 eq 0
                let m2 = m
              else
                if fm lt abs(rr[10*m2 + k])
                  let m2 = m
                end
              end
            end
          end
        end
      end
      let m = m + 1
    end
    if m2 gt 0
      if xv[m2] eq xv[m1]
        let m2 = 0
      end
    end
  end
  if m1 gt 0
    let g = xv[m1] - rr[10*m1 + k]/slope
    * two readings: the line through both, if its slope is within 20 % of the nominal and the
    * two lie either side of zero or at least 0.2 LSB apart (a slope over a shorter span, carried
    * out to a zero farther off, missed it by 0.13 LSB at ff_hot)
    if m2 gt 0
      let dx = xv[m1] - xv[m2]
      let rp = rr[10*m1 + k]*rr[10*m2 + k]
      if (abs(dx) gt 0.2*lnom) | (rp lt 0)
        let sx = (rr[10*m1 + k] - rr[10*m2 + k])/dx
        if (sx gt 0.8*slope) & (sx lt 1.2*slope)
          let g = xv[m1] - rr[10*m1 + k]/sx
        end
      end
    end
  else
    let g = 1e3
    let mirror = 1024 - tcode
    let ie = 0
    while ie lt nedge
      if (edges[ie] eq mirror) & (dn[ie] eq 1)
        let g = -(lo[ie] + hi[ie])/2
      end
      let ie = ie + 1
    end
    * else from the nearest edge done, with the step between the two farthest apart
    if g gt 100
      let ta = 2000
      let tb = -1
      let tc = -1
      let ie = 0
      while ie lt nedge
        if dn[ie] eq 1
          if edges[ie] lt ta
            let ta = edges[ie]
            let ea = (lo[ie] + hi[ie])/2
          end
          if edges[ie] gt tb
            let tb = edges[ie]
            let eb = (lo[ie] + hi[ie])/2
          end
          if tc lt 0
            let tc = edges[ie]
            let ec = (lo[ie] + hi[ie])/2
          else
            if abs(edges[ie] - tcode) lt abs(tc - tcode)
              let tc = edges[ie]
              let ec = (lo[ie] + hi[ie])/2
            end
          end
        end
        let ie = ie + 1
      end
      if tb - ta ge 64
        let g = ec + (tcode - tc)*(eb - ea)/(tb - ta)
      end
    end
    if g gt 100
      let mc = 1
      let m = 2
      while m le n
        if abs(cv[m] - tcode) lt abs(cv[mc] - tcode)
          let mc = m
        end
        let m = m + 1
      end
      let d0edge = cv[mc] - (cv[mc] % 2) + 1
      let g = xv[mc] - rr[10*mc]/slope + (tcode - d0edge)*lnom
    end
  end
  * the next input: hw = 0.4 w either side of g (two probes bracket it to 0.8 w, leaving room for
  * g's drift between them), on the side whose bound is farther from it
  if (lof gt -5) & (hif lt 5)
    let ntry[fe] = ntry[fe] + 1
    let xset = (lof + hif)/2
    * g beyond a bound: a step from that bound, doubling, at most to the middle
    if g le lof
      if lof + stp[fe] lt xset
        let xset = lof + stp[fe]
        let stp[fe] = 2*stp[fe]
      end
    end
    if g ge hif
      if hif - stp[fe] gt xset
        let xset = hif - stp[fe]
        let stp[fe] = 2*stp[fe]
      end
    end
    if (g gt lof) & (g lt hif) & (ntry[fe] le 3)
      if (hif - g) gt (g - lof)
        if g + hw lt hif - w/20
          let xset = g + hw
        end
      else
        if g - hw gt lof + w/20
          let xset = g - hw
        end
      end
    end
  else
    if lof gt -5
      let xset = g + hw
      if xset lt lof + stp[fe]
        let xset = lof + stp[fe]
        let stp[fe] = 2*stp[fe]
      end
    else
      if hif lt 5
        let xset = g - hw
        if xset gt hif - stp[fe]
          let xset = hif - stp[fe]
          let stp[fe] = 2*stp[fe]
        end
      else
        let xset = g - hw
      end
    end
  end
  * the source's setting: the input aimed at, less the last conversion's difference between the
  * input at its sampling instant and its setting (under 1 uV at tt: the input current through
  * the sources' 1 kOhm)
  let xaim = xset
  let xset = xaim - (vd - conversion[1])
  let gmv = g*1e3
  let xmv = xaim*1e3
  echo "  next: edge $&tcode (D$&k), predicted at $&gmv mV, input aimed at $&xmv mV"
  let vps = cm0 + xset/2
  let vns = cm0 - xset/2
  alter vinp dc = $&vps
  alter vinn dc = $&vns
  delete all
  let tstop = tstop + 2e-6
  stop when time > $&tstop
  resume
  let n = n + 1
end
if ok eq 1
  let finished = vector(2)
  let finished[0] = n
  let finished[1] = ndone
  print line finished >> edges.txt
  echo "search ended after $&n conversions, $&ndone of $&nedge edges bracketed"
else
  echo "the search stopped: a reading failed"
end
.endc
