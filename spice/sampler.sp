* sampler: one side of the Elmtap input sampler (design notes: docs/sampler.md).
* Ports: vin (input pin), top (array top plate), lsb (LSB node), sample (high: track), sample_b,
* vrefh, vdd, vss.
.subckt sampler vin top lsb sample sample_b vrefh vdd vss

* --- main switch: two 0.3/0.13 um in series (a T-switch), bulk = cb. Minimum L leaks least in
* sg13_lv (0.59 nA at Vgs = 0, 0.45 V, ff_hot; 0.69 nA at W = 0.15 um, 1.6 nA at L = 0.18 um).
* Ron sets tau 4.3 to 6.1 ns at ss_cold with 1 kOhm and 0.43 pF.
* top side: in hold its lower terminal stays at or above 0.42 V (top after the shift, or n1)
XM1a top g   n1  cb  sg13_lv_nmos w=0.3u l=0.13u as=0.057p ps=0.38u
* input side: its leakage in hold goes to the clamp, not to the top
XM1b n1  g   vin cb  sg13_lv_nmos w=0.3u l=0.13u ad=0.057p pd=0.38u
* clamp: n1 to vrefh in hold, so XM1a never has a low source under a high top; in the
* substrate's p-well (vin may sit 0.45 V above vrefh in track). 0.3 um settles n1 in 2 to 5 ns
XMk  n1  k   vrefh vss sg13_lv_nmos w=0.3u l=0.13u
* clamp gate k = !sample. Weak slow pull-up (0.15/1 um) so that the clamp turns on 0.4 to 1.0 ns
* after g has fallen below 0.1 V: a clamp on while XM1a conducts would pull the top toward vrefh
XMkp k   sample vdd vdd sg13_lv_pmos w=0.15u l=1u
* turns the clamp off at the start of track
XMkn k   sample vss vss sg13_lv_nmos w=0.3u l=0.13u
* 10 fF on k against the sample edge's feedthrough (with 1 fF, k reached 1.51 V and -0.19 V)
XCk  k   vss cap_cmim w=2.5u l=2.5u

* --- bootstrap capacitor: 150 fF against the load on g (switch gates, XMtg, XMct, XM2, XM6, XM9,
* wiring): g - vin = 1.09 V at tt, 0.98 V at ss_cold with vin = 0.9 V
XCb  ct  cb  cap_cmim w=10u l=10u
* charges Cb in hold (gate g = 0); off in track (gate = source = ct). Minimum size: 150 fF in 1.5 us
XMct ct  g   vdd ct  sg13_lv_pmos w=0.3u l=0.13u
* joins ct to g in track (gate p = cb), off in hold (p = vdd = ct); 0.5 um lifts g to about VDD
* in 0.15 ns, after which g rises with cb over a few ns
XMtg g   p   ct  ct  sg13_lv_pmos w=0.5u l=0.13u

* --- bottom plate / switch well cb
* to vin in track. Weak on purpose (0.15/2): with XCp it makes cb rise more slowly than the top
* settles, so g - top stays near VDD at the start of track
XM2  cb  g   vin cb  sg13_lv_nmos w=0.15u l=2u
* load on cb: sets the ramp with XM2 and takes the charge that lifts g at the start of track
* (with 38 fF cb dipped to -0.13 V at ff_hot and sample - cb reached 1.45 V)
XCp  cb  vss cap_cmim w=8u l=8u
* to 0 V in hold. 1 um pulls cb (150 + 96 fF) down as fast as g falls, so ct follows g at the end
* of track (0.3 um let ct - g reach 1.47 V at ff_hot)
XM3  cb  sample_b vss vss sg13_lv_nmos w=1u l=0.13u

* --- XMtg gate p: cb in track, vdd in hold
* pulls p to cb (0 V) at the start of track; bulk vss (p and cb stay below 1.5 V)
XM8  p   sample cb vss sg13_lv_nmos w=0.3u l=0.13u
* keeps p = cb as cb rises above vdd - Vth; narrow so XM5 overrides it at the end of track
XM6  p   g   cb  cb  sg13_lv_nmos w=0.15u l=0.13u
* p to vdd in hold (XMtg off with ct = vdd)
XM5  p   sample vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* --- gate discharge: cascode at vdd, so no device sees g (up to 2.1 V) against 0 V.
* XM9 wide against XM10 keeps x near vdd - Vth while g is still high (0.3/0.3 gave g - x = 1.49 V)
XM9  g   vdd x   cb  sg13_lv_nmos w=1u l=0.13u
XM10 x   sample_b vss vss sg13_lv_nmos w=0.2u l=0.13u

* --- wire loads until drawn: g, ct, cb, n1 (crosses from the cb well to XMk), k; cb also
* carries its isolated p-well (to vdd)
XCwg g  vss cparasitic c=3f
XCwc ct vss cparasitic c=2f
XCwb cb vss cparasitic c=3f
XCwl cb vdd cparasitic c=15f
XCwn n1 vss cparasitic c=1f
XCwk k  vss cparasitic c=1f

* --- LSB node hold switch: transmission gate to vrefh in track. At 0.45 V the NMOS carries it at
* ss_cold (15.6 kOhm*um); 1 um each settles 1.7 pF from 0.9 V or 0 V to within 0.2 mV in 244 ns of
* the 500 ns (ss_cold). In hold the NMOS leaks up to 1.1 nA into an LSB node near 0 V (ff_hot).
XMln lsb sample   vrefh vss sg13_lv_nmos w=1u l=0.13u
XMlp lsb sample_b vrefh vdd sg13_lv_pmos w=1u l=0.13u
.ends sampler
