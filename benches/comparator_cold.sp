Elmtap comparator cold start: the first decision 1 us after power-up, well bias starting at vdd
* The converter's first decision comes about 1.0 us after power-up (reset 200 ns, then the first
* track of 500 ns and the hold to D9). Here the comparator's pair well nb starts at vdd (its hold
* capacitor uncharged) and the clock runs from t = 0, the worst case for the well bias (every
* evaluation disturbs it). Two copies as in the comparator bench (0.5 LSB of overdrive at common
* mode 0.72 V, inputs on 0.43 pF through 1 kOhm, clock 8 MHz through 100 Ohm with 1 ns edges,
* outputs on 10 fF); the overdrive changes sign every cycle (set in the reset half), so that every
* decision flips the SR latch, copy B in the opposite phase to copy A.
* Prints cold_delay_ns: clock rise (50 %) to the deciding output's rise (50 %) at the ninth clock
* edge, 1.005 us, the larger of the two copies; a copy that decides wrong or not at all within
* 40 ns leaves no figure, and the row fails. Also prints nb_mv_1us, the well bias' distance from
* its settled value (taken 3 us on) just before that edge.
.param cm=0.72 vod={1.8/1024/2}
Vdd vdd 0 {vdd}
Vck ck0 0 pulse(0 {vdd} 5n 1n 1n 61.5n 125n)
Rck ck0 clk 100
* overdrive: inp above inn in cycles 0, 2, 4, ... (clock rise at 5 + 125 n ns), below in the odd
* ones; it changes 40 ns into each reset half, with 1 ns edges
VpA inpA0 0 pulse({cm+vod/2} {cm-vod/2} 107.5n 1n 1n 124n 250n)
VnA innA0 0 pulse({cm-vod/2} {cm+vod/2} 107.5n 1n 1n 124n 250n)
VpB inpB0 0 pulse({cm-vod/2} {cm+vod/2} 107.5n 1n 1n 124n 250n)
VnB innB0 0 pulse({cm+vod/2} {cm-vod/2} 107.5n 1n 1n 124n 250n)
RpA inpA0 inpA 1k
RnA innA0 innA 1k
CtpA inpA 0 0.43p
CtnA innA 0 0.43p
XA inpA innA clk outpA outnA vdd 0 comparator
RpB inpB0 inpB 1k
RnB innB0 innB 1k
CtpB inpB 0 0.43p
CtnB innB 0 0.43p
XB inpB innB clk outpB outnB vdd 0 comparator
XC1 outpA 0 cparasitic c=10f
XC2 outnA 0 cparasitic c=10f
XC3 outpB 0 cparasitic c=10f
XC4 outnB 0 cparasitic c=10f
* cold start: both wells at vdd; A's latch holds outn, B's outp
.ic v(xA.nb)={vdd} v(xB.nb)={vdd} v(outpA)=0 v(outnA)={vdd} v(outpB)={vdd} v(outnB)=0
.save vdd clk outpA outnA outpB outnB xA.nb
.tran 1n 4.05u
.control
run
let half = v(vdd)[0]/2
* the ninth rise (n = 8, 1.005 us): cycle 8 is even, A decides P, B decides N
let tck = -1
let ta = -1
let tb = -1
meas tran tck when v(clk)=half rise=9
meas tran ta when v(outpA)=half rise=1 from=1.0u to=1.045u
meas tran tb when v(outnB)=half rise=1 from=1.0u to=1.045u
meas tran wa find v(outnA) at=1.045u
meas tran wb find v(outpB) at=1.045u
meas tran nb1 find v(xA.nb) at=1.004u
meas tran nb3 find v(xA.nb) at=4.004u
if (tck > 0.99u) & (ta > tck) & (tb > tck) & (wa < half) & (wb < half)
  let d = (ta - tck)*1e9
  if (tb - tck)*1e9 > d
    let d = (tb - tck)*1e9
  end
  let e = (nb1 - nb3)*1e3
  echo "cold_delay_ns = $&d"
  echo "nb_mv_1us = $&e"
else
  echo "no decision, or a wrong one, at 1 us: no cold_delay_ns"
end
.endc
.end
