.include ../build/xschem/tswitch.spice
.include ../build/xschem/nl_buf.spice
.include ../build/xschem/strongarm.spice

.subckt core e vref ib samp nlinit cr2rst r2sh0 r2sh1 r2sh2 r2sh3 r2sh4
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9
+ sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 sel2_7 sel2_8 sel2_9
+ sh1 sh2 hold lclk flen cmp VDD VSS

* control complements
xinv_samp sampb samp VDD VSS sg13g2_inv_1
xinv_nlinit nlinitb nlinit VDD VSS sg13g2_inv_1
xinv_cr2rst cr2rstb cr2rst VDD VSS sg13g2_inv_1
xinv_r2sh0 r2sh0b r2sh0 VDD VSS sg13g2_inv_1
xinv_r2sh1 r2sh1b r2sh1 VDD VSS sg13g2_inv_1
xinv_r2sh2 r2sh2b r2sh2 VDD VSS sg13g2_inv_1
xinv_r2sh3 r2sh3b r2sh3 VDD VSS sg13g2_inv_1
xinv_r2sh4 r2sh4b r2sh4 VDD VSS sg13g2_inv_1
xinv_sel1_0 sel1_0b sel1_0 VDD VSS sg13g2_inv_1
xinv_sel1_1 sel1_1b sel1_1 VDD VSS sg13g2_inv_1
xinv_sel1_2 sel1_2b sel1_2 VDD VSS sg13g2_inv_1
xinv_sel1_3 sel1_3b sel1_3 VDD VSS sg13g2_inv_1
xinv_sel1_4 sel1_4b sel1_4 VDD VSS sg13g2_inv_1
xinv_sel1_5 sel1_5b sel1_5 VDD VSS sg13g2_inv_1
xinv_sel1_6 sel1_6b sel1_6 VDD VSS sg13g2_inv_1
xinv_sel1_7 sel1_7b sel1_7 VDD VSS sg13g2_inv_1
xinv_sel1_8 sel1_8b sel1_8 VDD VSS sg13g2_inv_1
xinv_sel1_9 sel1_9b sel1_9 VDD VSS sg13g2_inv_1
xinv_sel2_0 sel2_0b sel2_0 VDD VSS sg13g2_inv_1
xinv_sel2_1 sel2_1b sel2_1 VDD VSS sg13g2_inv_1
xinv_sel2_2 sel2_2b sel2_2 VDD VSS sg13g2_inv_1
xinv_sel2_3 sel2_3b sel2_3 VDD VSS sg13g2_inv_1
xinv_sel2_4 sel2_4b sel2_4 VDD VSS sg13g2_inv_1
xinv_sel2_5 sel2_5b sel2_5 VDD VSS sg13g2_inv_1
xinv_sel2_6 sel2_6b sel2_6 VDD VSS sg13g2_inv_1
xinv_sel2_7 sel2_7b sel2_7 VDD VSS sg13g2_inv_1
xinv_sel2_8 sel2_8b sel2_8 VDD VSS sg13g2_inv_1
xinv_sel2_9 sel2_9b sel2_9 VDD VSS sg13g2_inv_1
xinv_sh1 sh1b sh1 VDD VSS sg13g2_inv_1
xinv_sh2 sh2b sh2 VDD VSS sg13g2_inv_1
xinv_hold holdb hold VDD VSS sg13g2_inv_1

* noise-level capacitor, 10 pF
xcnl nl VSS cap_cmim w=81.6u l=81.6u

* buffered copy of nl for the t-switch middles, common nodes and latch
xbuf nl nlh nlh ib VDD VSS nl_buf

* sampling switch S, sized to settle C_NL in the INIT frame
xs_n e samp sbus VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs_p e sampb sbus VDD sg13_lv_pmos w=1u l=0.13u ng=1

* init: C_NL onto the sampling bus
xinit nl sbus nlh nlinit nlinitb VDD VSS tswitch

* C_r1, eight 50 fF units on the latch input
xcr1_0 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_1 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_2 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_3 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_4 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_5 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_6 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_7 sbus VSS cap_cmim w=5.72u l=5.72u

* C_r2, binary groups reset to vref and shared onto C_r1
xcr2_0_0 r2_0 VSS cap_cmim w=5.72u l=5.72u
xr2rst0_n r2_0 cr2rst vref VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2rst0_p r2_0 cr2rstb vref VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xr2sh0_n r2_0 r2sh0 sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh0_p r2_0 r2sh0b sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

xcr2_1_0 r2_1 VSS cap_cmim w=5.72u l=5.72u
xcr2_1_1 r2_1 VSS cap_cmim w=5.72u l=5.72u
xr2rst1_n r2_1 cr2rst vref VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2rst1_p r2_1 cr2rstb vref VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xr2sh1_n r2_1 r2sh1 sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh1_p r2_1 r2sh1b sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

xcr2_2_0 r2_2 VSS cap_cmim w=5.72u l=5.72u
xcr2_2_1 r2_2 VSS cap_cmim w=5.72u l=5.72u
xcr2_2_2 r2_2 VSS cap_cmim w=5.72u l=5.72u
xcr2_2_3 r2_2 VSS cap_cmim w=5.72u l=5.72u
xr2rst2_n r2_2 cr2rst vref VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2rst2_p r2_2 cr2rstb vref VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xr2sh2_n r2_2 r2sh2 sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh2_p r2_2 r2sh2b sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

xcr2_3_0 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_1 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_2 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_3 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_4 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_5 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_6 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_7 r2_3 VSS cap_cmim w=5.72u l=5.72u
xr2rst3_n r2_3 cr2rst vref VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2rst3_p r2_3 cr2rstb vref VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xr2sh3_n r2_3 r2sh3 sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh3_p r2_3 r2sh3b sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

xcr2_4_0 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_1 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_2 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_3 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_4 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_5 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_6 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_7 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_8 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_9 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_10 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_11 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_12 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_13 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_14 r2_4 VSS cap_cmim w=5.72u l=5.72u
xcr2_4_15 r2_4 VSS cap_cmim w=5.72u l=5.72u
xr2rst4_n r2_4 cr2rst vref VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2rst4_p r2_4 cr2rstb vref VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xr2sh4_n r2_4 r2sh4 sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh4_p r2_4 r2sh4b sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* array 1: units sample E on their own plates, the common node waits at nlh
* minimum switches, because every fF that carries E into the share adds 2 % to 1 - beta at 0.995
xcu1_0 u1_0 VSS cap_cmim w=5.72u l=5.72u
xsa1_0_n u1_0 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_0_p u1_0 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_0_n u1_0 sel1_0 c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_0_p u1_0 sel1_0b c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_1 u1_1 VSS cap_cmim w=5.72u l=5.72u
xsa1_1_n u1_1 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_1_p u1_1 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_1_n u1_1 sel1_1 c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_1_p u1_1 sel1_1b c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_2 u1_2 VSS cap_cmim w=5.72u l=5.72u
xsa1_2_n u1_2 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_2_p u1_2 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_2_n u1_2 sel1_2 c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_2_p u1_2 sel1_2b c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_3 u1_3 VSS cap_cmim w=5.72u l=5.72u
xsa1_3_n u1_3 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_3_p u1_3 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_3_n u1_3 sel1_3 c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_3_p u1_3 sel1_3b c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_4 u1_4 VSS cap_cmim w=5.72u l=5.72u
xsa1_4_n u1_4 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_4_p u1_4 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_4_n u1_4 sel1_4 c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_4_p u1_4 sel1_4b c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_5 u1_5 VSS cap_cmim w=5.72u l=5.72u
xsa1_5_n u1_5 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_5_p u1_5 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_5_n u1_5 sel1_5 c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_5_p u1_5 sel1_5b c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_6 u1_6 VSS cap_cmim w=5.72u l=5.72u
xsa1_6_n u1_6 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_6_p u1_6 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_6_n u1_6 sel1_6 c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_6_p u1_6 sel1_6b c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_7 u1_7 VSS cap_cmim w=5.72u l=5.72u
xsa1_7_n u1_7 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_7_p u1_7 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_7_n u1_7 sel1_7 c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_7_p u1_7 sel1_7b c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_8 u1_8 VSS cap_cmim w=5.72u l=5.72u
xsa1_8_n u1_8 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_8_p u1_8 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_8_n u1_8 sel1_8 c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_8_p u1_8 sel1_8b c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_9 u1_9 VSS cap_cmim w=5.72u l=5.72u
xsa1_9_n u1_9 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_9_p u1_9 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_9_n u1_9 sel1_9 c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_9_p u1_9 sel1_9b c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xhold1_n c1 hold nlh VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xhold1_p c1 holdb nlh VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xsh1 nl c1 nlh sh1 sh1b VDD VSS tswitch

* array 2: units sample E on their own plates, the common node waits at nlh
xcu2_0 u2_0 VSS cap_cmim w=5.72u l=5.72u
xsa2_0_n u2_0 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_0_p u2_0 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_0_n u2_0 sel2_0 c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_0_p u2_0 sel2_0b c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_1 u2_1 VSS cap_cmim w=5.72u l=5.72u
xsa2_1_n u2_1 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_1_p u2_1 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_1_n u2_1 sel2_1 c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_1_p u2_1 sel2_1b c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_2 u2_2 VSS cap_cmim w=5.72u l=5.72u
xsa2_2_n u2_2 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_2_p u2_2 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_2_n u2_2 sel2_2 c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_2_p u2_2 sel2_2b c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_3 u2_3 VSS cap_cmim w=5.72u l=5.72u
xsa2_3_n u2_3 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_3_p u2_3 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_3_n u2_3 sel2_3 c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_3_p u2_3 sel2_3b c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_4 u2_4 VSS cap_cmim w=5.72u l=5.72u
xsa2_4_n u2_4 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_4_p u2_4 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_4_n u2_4 sel2_4 c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_4_p u2_4 sel2_4b c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_5 u2_5 VSS cap_cmim w=5.72u l=5.72u
xsa2_5_n u2_5 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_5_p u2_5 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_5_n u2_5 sel2_5 c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_5_p u2_5 sel2_5b c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_6 u2_6 VSS cap_cmim w=5.72u l=5.72u
xsa2_6_n u2_6 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_6_p u2_6 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_6_n u2_6 sel2_6 c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_6_p u2_6 sel2_6b c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_7 u2_7 VSS cap_cmim w=5.72u l=5.72u
xsa2_7_n u2_7 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_7_p u2_7 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_7_n u2_7 sel2_7 c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_7_p u2_7 sel2_7b c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_8 u2_8 VSS cap_cmim w=5.72u l=5.72u
xsa2_8_n u2_8 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_8_p u2_8 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_8_n u2_8 sel2_8 c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_8_p u2_8 sel2_8b c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_9 u2_9 VSS cap_cmim w=5.72u l=5.72u
xsa2_9_n u2_9 samp sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_9_p u2_9 sampb sbus VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_9_n u2_9 sel2_9 c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_9_p u2_9 sel2_9b c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xhold2_n c2 hold nlh VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xhold2_p c2 holdb nlh VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xsh2 nl c2 nlh sh2 sh2b VDD VSS tswitch

* latch: C_r1 node against nl through the buffer
xlatch sbus nlh lclk flen ib cmp VDD VSS strongarm

* wire-load estimate until the core is drawn
cest_u1_0 u1_0 VSS 1f
cest_u1_1 u1_1 VSS 1f
cest_u1_2 u1_2 VSS 1f
cest_u1_3 u1_3 VSS 1f
cest_u1_4 u1_4 VSS 1f
cest_u1_5 u1_5 VSS 1f
cest_u1_6 u1_6 VSS 1f
cest_u1_7 u1_7 VSS 1f
cest_u1_8 u1_8 VSS 1f
cest_u1_9 u1_9 VSS 1f
cest_u2_0 u2_0 VSS 1f
cest_u2_1 u2_1 VSS 1f
cest_u2_2 u2_2 VSS 1f
cest_u2_3 u2_3 VSS 1f
cest_u2_4 u2_4 VSS 1f
cest_u2_5 u2_5 VSS 1f
cest_u2_6 u2_6 VSS 1f
cest_u2_7 u2_7 VSS 1f
cest_u2_8 u2_8 VSS 1f
cest_u2_9 u2_9 VSS 1f
cest_c1 c1 VSS 5f
cest_c2 c2 VSS 5f
cest_sbus sbus VSS 5f
cest_nl nl VSS 10f
.ends
