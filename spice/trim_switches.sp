* trim_switches: one side's four trim-shunt switches of the Elmtap array (the shunts are in cdac).
* Ports: lsb (the side's LSB node), f3..f0 (the shunts' free plates), trim3..trim0 (1 = shunt on),
* trim_b3..trim_b0 (complements), vdd, vss. Notes: docs/cdac.md.
.subckt trim_switches lsb f3 f2 f1 f0 trim3 trim2 trim1 trim0 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss

* on (trimk = 1): free plate to vss; 0.3/0.13 um: 3 kOhm at 0 V (ss_cold), 0.15 ns into 50 fF
xmg0 f0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
* off (trimk = 0): free plate shorted to lsb by a transmission gate, which follows the LSB node
* over 0..0.9 V where a lone NMOS stops near 0.5 V at ss_cold; small for its junctions on lsb
xmn0 f0 trim_b0 lsb vss sg13_lv_nmos w=0.3u l=0.13u
xmp0 f0 trim0 lsb vdd sg13_lv_pmos w=0.3u l=0.13u

* trim1: same sizes (a shunt's charge is at most 50 fF, moved only while tracking)
xmg1 f1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn1 f1 trim_b1 lsb vss sg13_lv_nmos w=0.3u l=0.13u
xmp1 f1 trim1 lsb vdd sg13_lv_pmos w=0.3u l=0.13u

* trim2: same sizes
xmg2 f2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn2 f2 trim_b2 lsb vss sg13_lv_nmos w=0.3u l=0.13u
xmp2 f2 trim2 lsb vdd sg13_lv_pmos w=0.3u l=0.13u

* trim3 (the 1 Cu shunt): same sizes, 2.6 ns into 50 fF at ss_cold against 500 ns of tracking
xmg3 f3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn3 f3 trim_b3 lsb vss sg13_lv_nmos w=0.3u l=0.13u
xmp3 f3 trim3 lsb vdd sg13_lv_pmos w=0.3u l=0.13u
.ends trim_switches
