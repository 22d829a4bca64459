* driver: three-level bottom-plate driver for one capacitor plate (design notes: docs/driver.md).
* Ports: shift dn (logic), bot (plate: (0,0) vrefh, (0,1) vss, (1,0) vref, (1,1) vrefh), vref vrefh, vdd vss.
.subckt driver shift dn bot vref vrefh vdd vss

* --- output switches (L at minimum for on-resistance; leakage checked at ff_hot) ---
* to vref: PMOS 2.5 um (1.4 / 1.6 / 1.1 kOhm at tt / ss_cold / ff_hot): the level shift settles
* a 16 Cu plate to 0.1 LSB in 15 ns at ss_cold (1 um took 34 ns); body at vdd (bot <= vref < vdd)
XMref  bot pg  vref  vdd sg13_lv_pmos w=2.5u l=0.13u
* to vrefh, a TG: the NMOS carries 0.45 V at ss_cold (5 um: vref->vrefh in 19.5 ns; 2 um took
* 56 ns); the PMOS 1.5 um speeds the first part of a fall from vref; bodies at the rails
XMhn   bot hn  vrefh vss sg13_lv_nmos w=5u   l=0.13u
XMhp   bot hp  vrefh vdd sg13_lv_pmos w=1.5u l=0.13u
* to vss: NMOS 0.55 um, the vref PMOS's hold resistance (1.3 / 1.7 / 1.4 kOhm), so that a plate
* pair that one decision split (vref on the shifted side, vss on the other) returns the
* comparator's kick equally on both sides; vrefh->0 at ss_cold: 8 ns at 1 um, 16 ns at 0.5 um
XMgnd  bot ng  vss   vss sg13_lv_nmos w=0.55u l=0.13u

* --- input inverters (minimum; loads are a few fF) ---
XMi1n sb shift vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMi1p sb shift vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XMi2n db dn    vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMi2p db dn    vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* --- a = NOR(sb, dn) = shift & !dn ---
XMa1 a  sb  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMa2 a  dn  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMa3 a1 sb  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XMa4 a  dn  a1  vdd sg13_lv_pmos w=0.6u  l=0.13u
* --- b = NOR(shift, db) = !shift & dn ---
XMb1 b  shift vss vss sg13_lv_nmos w=0.3u l=0.13u
XMb2 b  db    vss vss sg13_lv_nmos w=0.3u l=0.13u
XMb3 b1 shift vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMb4 b  db    b1  vdd sg13_lv_pmos w=0.6u l=0.13u

* --- pg = NAND3(a, hp, ngb): vref PMOS gate (low = on); drives the 2.5 um PMOS, about 5 fF ---
XMp1 pg a   vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XMp2 pg hp  vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XMp3 pg ngb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XMp4 pg  a   p1  vss sg13_lv_nmos w=0.45u l=0.13u
XMp5 p1  hp  p2  vss sg13_lv_nmos w=0.45u l=0.13u
XMp6 p2  ngb vss vss sg13_lv_nmos w=0.45u l=0.13u
* pgb = !pg (high while the vref switch is on), used by the TG and vss-switch interlocks
XMp7 pgb pg vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMp8 pgb pg vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* --- ngb = NAND3(b, hp, pg); ng = !ngb: vss NMOS gate (high = on) ---
XMg1 ngb b   vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XMg2 ngb hp  vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XMg3 ngb pg  vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XMg4 ngb b   g1  vss sg13_lv_nmos w=0.45u l=0.13u
XMg5 g1  hp  g2  vss sg13_lv_nmos w=0.45u l=0.13u
XMg6 g2  pg  vss vss sg13_lv_nmos w=0.45u l=0.13u
XMg7 ng  ngb vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMg8 ng  ngb vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* --- hn = NOR4(a, b, pgb, ng): TG NMOS gate (high = on); drives the 5 um NMOS (~10 fF) + the hp
* inverter; four series PMOS at 1.2 um keep its rise near 1 ns at ss_cold ---
XMh1 hn a   vss vss sg13_lv_nmos w=0.3u l=0.13u
XMh2 hn b   vss vss sg13_lv_nmos w=0.3u l=0.13u
XMh3 hn pgb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMh4 hn ng  vss vss sg13_lv_nmos w=0.3u l=0.13u
XMh5 h1 a   vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMh6 h2 b   h1  vdd sg13_lv_pmos w=1.2u l=0.13u
XMh7 h3 pgb h2  vdd sg13_lv_pmos w=1.2u l=0.13u
XMh8 hn ng  h3  vdd sg13_lv_pmos w=1.2u l=0.13u
* hp = !hn: TG PMOS gate (low = on)
XMh9  hp hn vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMh10 hp hn vdd vdd sg13_lv_pmos w=0.45u l=0.13u
.ends driver
