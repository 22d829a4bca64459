* cdac: both sides of the Elmtap capacitor array, bridges and trim shunts, cap_cmim only.
* Ports: topp topn (top plates), lsbp lsbn (LSB nodes), bp7..bp0 btp, bn7..bn0 btn (driven bottom
* plates), fp3..fp0, fn3..fn0 (the trim shunts' free plates, switched in trim_switches), vss (the
* drawn dummies and shield only).
* Design notes, sizes and measured weights: docs/cdac.md.
.subckt cdac topp topn lsbp lsbn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 btp bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 btn
+ fp3 fp2 fp1 fp0 fn3 fn2 fn1 fn0 vss

* ================= side P =================
* MSB sub-array on topp: PLUS (MIM top plate) on the quiet top node, MINUS (Metal5) driven
* Cu = 50 fF: 5.7 um square, 1.5 fF/um^2 * 32.49 um^2 + 0.04 fF/um * 22.8 um = 49.65 fF; one instance a unit
* b7: 4 Cu
xcp7_0 topp bp7 cap_cmim w=5.7u l=5.7u
xcp7_1 topp bp7 cap_cmim w=5.7u l=5.7u
xcp7_2 topp bp7 cap_cmim w=5.7u l=5.7u
xcp7_3 topp bp7 cap_cmim w=5.7u l=5.7u
* b6: 2 Cu
xcp6_0 topp bp6 cap_cmim w=5.7u l=5.7u
xcp6_1 topp bp6 cap_cmim w=5.7u l=5.7u
* b5: 1 Cu less 0.35 fF, 5.68 um: its unit sits in the upper MSB row, whose units couple about
* 0.48 fF more to the top through their bottom plates (extracted); b7 and b6 have half their units there
xcp5_0 topp bp5 cap_cmim w=5.68u l=5.68u
* bridge Cb = C_L/31 with C_L as extracted (docs/cdac.md): 5.99 um, 54.8 fF (6.01 before b5 was
* trimmed), centring the carry at trim code 8 at tt; MINUS on the LSB node, so its bottom-plate
* parasitic joins C_L, which the trim covers
xcbp topp lsbp cap_cmim w=5.99u l=5.99u
* LSB sub-array on lsbp
* b4: 16 Cu
xcp4_0 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_1 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_2 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_3 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_4 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_5 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_6 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_7 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_8 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_9 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_10 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_11 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_12 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_13 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_14 lsbp bp4 cap_cmim w=5.7u l=5.7u
xcp4_15 lsbp bp4 cap_cmim w=5.7u l=5.7u
* b3: 8 Cu
xcp3_0 lsbp bp3 cap_cmim w=5.7u l=5.7u
xcp3_1 lsbp bp3 cap_cmim w=5.7u l=5.7u
xcp3_2 lsbp bp3 cap_cmim w=5.7u l=5.7u
xcp3_3 lsbp bp3 cap_cmim w=5.7u l=5.7u
xcp3_4 lsbp bp3 cap_cmim w=5.7u l=5.7u
xcp3_5 lsbp bp3 cap_cmim w=5.7u l=5.7u
xcp3_6 lsbp bp3 cap_cmim w=5.7u l=5.7u
xcp3_7 lsbp bp3 cap_cmim w=5.7u l=5.7u
* b2: 4 Cu
xcp2_0 lsbp bp2 cap_cmim w=5.7u l=5.7u
xcp2_1 lsbp bp2 cap_cmim w=5.7u l=5.7u
xcp2_2 lsbp bp2 cap_cmim w=5.7u l=5.7u
xcp2_3 lsbp bp2 cap_cmim w=5.7u l=5.7u
* b1: 2 Cu
xcp1_0 lsbp bp1 cap_cmim w=5.7u l=5.7u
xcp1_1 lsbp bp1 cap_cmim w=5.7u l=5.7u
* b0: 1 Cu
xcp0_0 lsbp bp0 cap_cmim w=5.7u l=5.7u
* bt: 1 Cu terminator (moves only with the level shift)
xcpt_0 lsbp btp cap_cmim w=5.7u l=5.7u
* trim shunts on lsbp: PLUS on the LSB node, MINUS on the free plate fpk
* trim0: 1/8 Cu + 1.5 fF: 1.5*2.215^2 + 0.04*8.86 = 7.71 fF (an off shunt leaves its free plate's ~1.5 fF on C_L)
xctp0 lsbp fp0 cap_cmim w=2.215u l=2.215u
* trim1: 1/4 Cu + 1.3 fF: 13.66 fF (same reason)
xctp1 lsbp fp1 cap_cmim w=2.965u l=2.965u
* trim2: 1/2 Cu + 0.8 fF: 25.62 fF (same reason)
xctp2 lsbp fp2 cap_cmim w=4.08u l=4.08u
* trim3: 1 Cu, 49.65 fF, the reference of the binary steps
xctp3 lsbp fp3 cap_cmim w=5.7u l=5.7u

* ================= side N =================
* MSB sub-array on topn: PLUS (MIM top plate) on the quiet top node, MINUS (Metal5) driven
* Cu = 50 fF: 5.7 um square, 1.5 fF/um^2 * 32.49 um^2 + 0.04 fF/um * 22.8 um = 49.65 fF; one instance a unit
* b7: 4 Cu
xcn7_0 topn bn7 cap_cmim w=5.7u l=5.7u
xcn7_1 topn bn7 cap_cmim w=5.7u l=5.7u
xcn7_2 topn bn7 cap_cmim w=5.7u l=5.7u
xcn7_3 topn bn7 cap_cmim w=5.7u l=5.7u
* b6: 2 Cu
xcn6_0 topn bn6 cap_cmim w=5.7u l=5.7u
xcn6_1 topn bn6 cap_cmim w=5.7u l=5.7u
* b5: 1 Cu less 0.35 fF, 5.68 um: its unit sits in the upper MSB row, whose units couple about
* 0.48 fF more to the top through their bottom plates (extracted); b7 and b6 have half their units there
xcn5_0 topn bn5 cap_cmim w=5.68u l=5.68u
* bridge Cb = C_L/31 with C_L as extracted (docs/cdac.md): 5.99 um, 54.8 fF (6.01 before b5 was
* trimmed), centring the carry at trim code 8 at tt; MINUS on the LSB node, so its bottom-plate
* parasitic joins C_L, which the trim covers
xcbn topn lsbn cap_cmim w=5.99u l=5.99u
* LSB sub-array on lsbn
* b4: 16 Cu
xcn4_0 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_1 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_2 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_3 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_4 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_5 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_6 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_7 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_8 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_9 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_10 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_11 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_12 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_13 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_14 lsbn bn4 cap_cmim w=5.7u l=5.7u
xcn4_15 lsbn bn4 cap_cmim w=5.7u l=5.7u
* b3: 8 Cu
xcn3_0 lsbn bn3 cap_cmim w=5.7u l=5.7u
xcn3_1 lsbn bn3 cap_cmim w=5.7u l=5.7u
xcn3_2 lsbn bn3 cap_cmim w=5.7u l=5.7u
xcn3_3 lsbn bn3 cap_cmim w=5.7u l=5.7u
xcn3_4 lsbn bn3 cap_cmim w=5.7u l=5.7u
xcn3_5 lsbn bn3 cap_cmim w=5.7u l=5.7u
xcn3_6 lsbn bn3 cap_cmim w=5.7u l=5.7u
xcn3_7 lsbn bn3 cap_cmim w=5.7u l=5.7u
* b2: 4 Cu
xcn2_0 lsbn bn2 cap_cmim w=5.7u l=5.7u
xcn2_1 lsbn bn2 cap_cmim w=5.7u l=5.7u
xcn2_2 lsbn bn2 cap_cmim w=5.7u l=5.7u
xcn2_3 lsbn bn2 cap_cmim w=5.7u l=5.7u
* b1: 2 Cu
xcn1_0 lsbn bn1 cap_cmim w=5.7u l=5.7u
xcn1_1 lsbn bn1 cap_cmim w=5.7u l=5.7u
* b0: 1 Cu
xcn0_0 lsbn bn0 cap_cmim w=5.7u l=5.7u
* bt: 1 Cu terminator (moves only with the level shift)
xcnt_0 lsbn btn cap_cmim w=5.7u l=5.7u
* trim shunts on lsbn: PLUS on the LSB node, MINUS on the free plate fnk
* trim0: 1/8 Cu + 1.5 fF: 1.5*2.215^2 + 0.04*8.86 = 7.71 fF (an off shunt leaves its free plate's ~1.5 fF on C_L)
xctn0 lsbn fn0 cap_cmim w=2.215u l=2.215u
* trim1: 1/4 Cu + 1.3 fF: 13.66 fF (same reason)
xctn1 lsbn fn1 cap_cmim w=2.965u l=2.965u
* trim2: 1/2 Cu + 0.8 fF: 25.62 fF (same reason)
xctn2 lsbn fn2 cap_cmim w=4.08u l=4.08u
* trim3: 1 Cu, 49.65 fF, the reference of the binary steps
xctn3 lsbn fn3 cap_cmim w=5.7u l=5.7u

.ends cdac
