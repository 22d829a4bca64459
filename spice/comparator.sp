* comparator: PMOS-input double-tail dynamic comparator with an SR latch (design notes: docs/comparator.md).
* Ports: inp inn (top plates), clk (high = evaluate), outp outn (outp high when inp > inn), vdd vss.
.subckt comparator inp inn clk outp outn vdd vss

* --- clock: ckb = NOR(clk, ckd) drives the stage-1 tail and the reset gates, ck2 = !ckb the latch's
* reset; evaluation starts with clk's rise, reset waits for ckd, clk delayed on its fall only, so
* the drivers' moves at that edge end before the reset's charge reaches the top plates (R24)
* delay: a weak 0.15/6 um pull-up into the next gate, clk's fall to ckb's rise 3.0 ns at tt, 4.4 at
* ss_cold, 2.7 at ff_hot; the drivers' break-before-make ends 0.35 to 0.75 ns after the clock's fall
XMdP  ckdb clk  vdd vdd sg13_lv_pmos w=0.15u l=6u
XMdN  ckdb clk  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMeN  ckd  ckdb vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMeP  ckd  ckdb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
* NOR: the clk NMOS as the former inverter's, 1 um, so the evaluation starts as soon; series PMOS
* 2 um each, the reset's edge is not timed
XMiN  ckb clk vss vss sg13_lv_nmos w=1u l=0.13u
XMiNd ckb ckd vss vss sg13_lv_nmos w=1u l=0.13u
XMiPd ck1 ckd vdd vdd sg13_lv_pmos w=2u l=0.13u
XMiP  ckb clk ck1 vdd sg13_lv_pmos w=2u l=0.13u
* ck2: minimum inverter, two 0.3 um gates to drive
XMjN  ck2 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMjP  ck2 ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* kick cancellation, one a side: ckb falls 1.2 V as the pair turns on and pulls the top plates up;
* 2 x 2 um MIM (6.3 fF) takes the common mode at D8's decision from 0.704 to 0.684 V at tt (row
* cm_max, R29) and lifts them at the reset's edge as the pair lets go (R24); costs 1.4 % of alpha
XCkp  inp ckb cap_cmim w=2u l=2u
XCkn  inn ckb cap_cmim w=2u l=2u

* --- well bias nb of the input pair and cascodes: one PMOS diode below vdd
* diode: 2 um rather than 8 um gives 0.05 V more forward bias at ss_cold (0.8 ns less delay)
XMb   nb  nb  vdd vdd sg13_lv_pmos w=2u l=0.13u
* sink: 0.15 um, 80 um long in all (eight of 10 um, the longest the model covers): 0.22..0.34 uA
XMw0  nb  vdd k1  vss sg13_lv_nmos w=0.15u l=10u
XMw1  k1  vdd k2  vss sg13_lv_nmos w=0.15u l=10u
XMw2  k2  vdd k3  vss sg13_lv_nmos w=0.15u l=10u
XMw3  k3  vdd k4  vss sg13_lv_nmos w=0.15u l=10u
XMw4  k4  vdd k5  vss sg13_lv_nmos w=0.15u l=10u
XMw5  k5  vdd k6  vss sg13_lv_nmos w=0.15u l=10u
XMw6  k6  vdd k7  vss sg13_lv_nmos w=0.15u l=10u
XMw7  k7  vdd vss vss sg13_lv_nmos w=0.15u l=10u
* hold: 12 x 12 um MIM (0.2 pF) against the wells' charge at each edge (5 x 5 um let nb move 0.1..0.3 V)
XCnb  vdd nb  cap_cmim w=12u l=12u

* --- stage 1 ---
* tail: a weak switch that degenerates the pair at the low common mode (gain close to the high
* one's); 0.6/0.3 um for the cascodes' headroom at ss_cold (0.4/0.3 um: 9.0 ns with them)
XMt   ts  ckb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
* input pair: L = 0.3 um has the lowest |Vth| at ss_cold; 4.8 um2 (sigma Vth 1.0 mV); four
* fingers with shared drains; wells at nb
XM1   c1  inp ts  nb  sg13_lv_pmos w=16u l=0.3u ng=4
XM2   c2  inn ts  nb  sg13_lv_pmos w=16u l=0.3u ng=4
* cascodes, gates at vss: hold the pair's drains while d1/d2 integrate, so the pair's gate-drain
* charge no longer follows d1/d2 onto the top plates (kick 4x smaller); 2/0.3 um, wells at nb:
* the least that keeps the ss_cold delay under 8 ns (8/0.13 um: 10.6 ns; 1/0.3 um: weaker cut)
XMc1  d1  vss c1  nb  sg13_lv_pmos w=2u l=0.3u
XMc2  d2  vss c2  nb  sg13_lv_pmos w=2u l=0.3u
* the pair's drains are shorted together in reset (XMqe below), not pulled to vss: no memory of
* the last decision (floating apart, they kept 0.06 vs 0.26 V and 1.5 LSB of it), and they start
* at about the cascodes' threshold, so their charging no longer adds 0.7 ns at ss_cold
* hold of the integrating nodes: d1/d2 stay at vss until ckr falls (below), so stage 1 integrates
* only after the pair has turned on and the plates have returned its charge through their
* drivers. That return, through unequal impedances (vref PMOS, vrefh gate, vss NMOS), had moved
* D8's threshold by -0.55 LSB at tt and D6's by -0.27 LSB at ff_hot; now within 0.02 LSB.
* 2/0.13 um: d1/d2 under 6 mV at 0.72 V common mode while the pair's current flows (0.5 um: 75 mV
* at ff_hot, and up to 0.43 LSB of offset change over the 10 samples at tt)
XMr1  d1  ckr vss vss sg13_lv_nmos w=2u l=0.13u
XMr2  d2  ckr vss vss sg13_lv_nmos w=2u l=0.13u

* --- stage 2: a latch released by d1/d2 themselves ---
* feet: 4/0.4 um (sigma Vth 3.1 mV), the largest term of the offset change; stage 1 no longer
* counts the pair's drains charging from vss, which halved its gain, so the feet doubled from
* 2 um (offset change over 10 samples at tt: 0.19 LSB at most, 0.27 with 2 um; 1/0.13 um gave
* 0.8 mV at 3 sigma); L = 0.4 um has the lower threshold and releases the latch sooner at ss_cold
XMi1  x1  d1  vss vss sg13_lv_nmos w=4u l=0.4u
XMi2  x2  d2  vss vss sg13_lv_nmos w=4u l=0.4u
* latch NMOS 2/0.26 um (sigma Vth 5.4 mV, the second term); PMOS 0.6 um, a light load on lp/ln
XMna  lp  ln  x1  vss sg13_lv_nmos w=2u l=0.26u
XMnb  ln  lp  x2  vss sg13_lv_nmos w=2u l=0.26u
XMpa  lp  ln  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpb  ln  lp  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* reset of lp/ln to vdd while ck2 is low: near minimum, 59 ns to do it
XMp1  lp  ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMp2  ln  ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* --- equal inverters on lp/ln (the same load whatever the SR state), small to load the latch lightly
XBpn  sp  lp  vss vss sg13_lv_nmos w=0.3u l=0.13u
XBpp  sp  lp  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XBnn  sn  ln  vss vss sg13_lv_nmos w=0.3u l=0.13u
XBnp  sn  ln  vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* --- NOR SR latch, holds the decision through reset: NMOS 0.5 um, the two series PMOS 1.5 um
* each, to drive a 10 fF logic input
XS1n  outn sn   vss vss sg13_lv_nmos w=0.5u l=0.13u
XS2n  outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u
XS1p  s1   sn   vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XS2p  outn outp s1  vdd sg13_lv_pmos w=1.5u l=0.13u
XS3n  outp sp   vss vss sg13_lv_nmos w=0.5u l=0.13u
XS4n  outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u
XS3p  s2   sp   vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XS4p  outp outn s2  vdd sg13_lv_pmos w=1.5u l=0.13u

* --- delayed start of stage 1's integration
* the pair's drains shorted in reset (see above); minimum
XMqe  c1  ckb c2  vss sg13_lv_nmos w=0.3u l=0.13u
* ckr = ckb delayed on its fall only, 2.0 / 3.0 / 1.7 ns after clk's rise at tt / ss_cold /
* ff_hot: a weak 0.15/4 um pull-up (0.15/2 um, 1.2 ns at tt, fell within the pair's turn-on and
* moved nothing), then three inverters of rising size for a sharp edge (one minimum inverter
* released d1/d2 over about 0.3 ns, and the feet's and holds' mismatch gave up to 2 LSB of offset
* change); ckr rises with ckb, so the reset is not delayed further
XMxP  ckx ckb vdd vdd sg13_lv_pmos w=0.15u l=4u
XMxN  ckx ckb vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMaP  cka ckx vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XMaN  cka ckx vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMbP  ckc cka vdd vdd sg13_lv_pmos w=0.9u  l=0.13u
XMbN  ckc cka vss vss sg13_lv_nmos w=0.6u  l=0.13u
XMyP  ckr ckc vdd vdd sg13_lv_pmos w=1.8u  l=0.13u
XMyN  ckr ckc vss vss sg13_lv_nmos w=1.2u  l=0.13u

* --- estimated wire loads until drawn (compact layout: 0.5 fF on the integrating nodes)
XCd1  d1  vss cparasitic c=0.5f
XCd2  d2  vss cparasitic c=0.5f
XCc1  c1  vss cparasitic c=0.3f
XCc2  c2  vss cparasitic c=0.3f
XClp  lp  vss cparasitic c=1f
XCln  ln  vss cparasitic c=1f
XCts  ts  vss cparasitic c=1f
XCck  ckb vss cparasitic c=1f
XCcr  ckr vss cparasitic c=1f
.ends comparator
