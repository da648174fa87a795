.include ../build/xschem/nl_buf.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/level.spice

.subckt core e vref ib samp nlinit cr2rst r2sh0 r2sh1 r2sh2 r2sh3 r2sh4
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9
+ sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 sel2_7 sel2_8 sel2_9
+ sh1 sh2 hold1 hold2 lclk flen cmp VDD VSS

* every switch on a held node is a minimum nmos with its gate at 0 V when off, or a pmos
* whose gate rests at ehi, two |Vgs| above E, and whose well is on e. One |Vgs| is too little
* once a selected unit has shared onto an NL 300 mV above E. The link, branch and hold nmos
* are driven to nlon, one |Vgs| above NL, because the channel charge a switch draws when it
* closes stays on C_NL, and a gate at VDD over a channel near vref tunnels picoamperes into
* the share. The select switches close at ehi instead: at nlon ten units at 0.8 V did not
* reach an NL of 0.5 V within the share at slow_cold. Driver nmos are short, since the leakage of
* a long one at fast_hot (nanoamperes) would pull the followers that make these levels down.

* noise-level capacitor, 10 pF as ten plates of twenty units' area and sidewall each (25.77 um:
* one plate of 81.6 um would exceed the kit's largest MIM device, MIM.g, 5625 um2). The plate
* perimeter moves the unit ratio by under 0.2 % over the corners, against 10 % on 1 - beta.
* Two hundred units in parallel, each with the kit's 55 mOhm series resistor, drift about
* 1 mV/ms in ngspice from round-off alone (doc/failures/layout-nl-hold-drift.md).
xcnl_0 nl VSS cap_cmim w=25.77u l=25.77u
xcnl_1 nl VSS cap_cmim w=25.77u l=25.77u
xcnl_2 nl VSS cap_cmim w=25.77u l=25.77u
xcnl_3 nl VSS cap_cmim w=25.77u l=25.77u
xcnl_4 nl VSS cap_cmim w=25.77u l=25.77u
xcnl_5 nl VSS cap_cmim w=25.77u l=25.77u
xcnl_6 nl VSS cap_cmim w=25.77u l=25.77u
xcnl_7 nl VSS cap_cmim w=25.77u l=25.77u
xcnl_8 nl VSS cap_cmim w=25.77u l=25.77u
xcnl_9 nl VSS cap_cmim w=25.77u l=25.77u

* buffered copy of nl for the held nodes and the latch
xbuf nl nlh nlh ib VDD VSS nl_buf

* gate levels
xlevel_e1 e emid ib VDD VSS level
xlevel_e2 emid ehi ib VDD VSS level
xlevel_nl nlh nlon ib VDD VSS level

* sampling phase: drivers for S and the unit switches, whose nmos gates close at ehi rather than
* VDD to halve the charge they leave on C_r1 and the plates when they open
xinv_samp sampb samp VDD VSS sg13g2_inv_1
xdrv_samp_p sampoff samp ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_samp_n sampoff samp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sampon_p samp_on sampb ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sampon_n samp_on sampb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* share path: C_NL joins nlbus through one nmos, nlbus waits at nlh otherwise. The INIT path
* closes at ehi through a second nmos, because at nlon it is too weak to follow E up to 0.5 V
* at slow_cold.
xnor_link linkb sh1 sh2 nlinit VDD VSS sg13g2_nor3_1
xdrv_link_p link_on linkb nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_link_n link_on linkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xlink nl link_on nlbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xlink_init nl nlinit_on nlbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xinv_link link linkb VDD VSS sg13g2_inv_1
xdrv_linkb_p linkb_on link nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_linkb_n linkb_on link VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xbus_hold nlbus linkb_on nlh VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xinv_sh1 sh1b sh1 VDD VSS sg13g2_inv_1
xdrv_sh1_p sh1_on sh1b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sh1_n sh1_on sh1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xinv_sh2 sh2b sh2 VDD VSS sg13g2_inv_1
xdrv_sh2_p sh2_on sh2b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sh2_n sh2_on sh2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xinv_nlinit nlinitb nlinit VDD VSS sg13g2_inv_1
xdrv_nlinit_p nlinit_on nlinitb ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_nlinit_n nlinit_on nlinitb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xbranch1 c1 sh1_on nlbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xbranch2 c2 sh2_on nlbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xbranch_init imid nlinit_on nlbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xbranch_init_b sbus nlinit_on imid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xinit_mid imid nlinitb e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* sampling switch S; minimum size settles C_NL in the INIT frame well within 14 ms
xs_n e samp_on sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xs_p e sampoff sbus e sg13_lv_pmos w=0.15u l=0.13u ng=1

* C_r1, eight 50 fF units on the latch input
xcr1_0 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_1 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_2 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_3 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_4 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_5 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_6 sbus VSS cap_cmim w=5.72u l=5.72u
xcr1_7 sbus VSS cap_cmim w=5.72u l=5.72u

* C_r2, binary groups reset to vref and shared onto C_r1 through t-switches whose middle
* waits at E, so the device on C_r1 has no voltage across it until the share
xcr2_0_0 r2_0 VSS cap_cmim w=5.72u l=5.72u
xinv_r2sh0 r2sh0b r2sh0 VDD VSS sg13g2_inv_1
xdrv_r2sh0_p r2sh0_on r2sh0b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_r2sh0_n r2sh0_on r2sh0b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2rst0 r2_0 cr2rst vref VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh0_a r2_0 r2sh0_on r2mid0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh0_b r2mid0 r2sh0_on sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2mid0 r2mid0 r2sh0b e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

xcr2_1_0 r2_1 VSS cap_cmim w=5.72u l=5.72u
xcr2_1_1 r2_1 VSS cap_cmim w=5.72u l=5.72u
xinv_r2sh1 r2sh1b r2sh1 VDD VSS sg13g2_inv_1
xdrv_r2sh1_p r2sh1_on r2sh1b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_r2sh1_n r2sh1_on r2sh1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2rst1 r2_1 cr2rst vref VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh1_a r2_1 r2sh1_on r2mid1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh1_b r2mid1 r2sh1_on sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2mid1 r2mid1 r2sh1b e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

xcr2_2_0 r2_2 VSS cap_cmim w=5.72u l=5.72u
xcr2_2_1 r2_2 VSS cap_cmim w=5.72u l=5.72u
xcr2_2_2 r2_2 VSS cap_cmim w=5.72u l=5.72u
xcr2_2_3 r2_2 VSS cap_cmim w=5.72u l=5.72u
xinv_r2sh2 r2sh2b r2sh2 VDD VSS sg13g2_inv_1
xdrv_r2sh2_p r2sh2_on r2sh2b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_r2sh2_n r2sh2_on r2sh2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2rst2 r2_2 cr2rst vref VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh2_a r2_2 r2sh2_on r2mid2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh2_b r2mid2 r2sh2_on sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2mid2 r2mid2 r2sh2b e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

xcr2_3_0 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_1 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_2 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_3 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_4 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_5 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_6 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_7 r2_3 VSS cap_cmim w=5.72u l=5.72u
xinv_r2sh3 r2sh3b r2sh3 VDD VSS sg13g2_inv_1
xdrv_r2sh3_p r2sh3_on r2sh3b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_r2sh3_n r2sh3_on r2sh3b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2rst3 r2_3 cr2rst vref VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh3_a r2_3 r2sh3_on r2mid3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh3_b r2mid3 r2sh3_on sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2mid3 r2mid3 r2sh3b e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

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
xinv_r2sh4 r2sh4b r2sh4 VDD VSS sg13g2_inv_1
xdrv_r2sh4_p r2sh4_on r2sh4b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_r2sh4_n r2sh4_on r2sh4b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2rst4 r2_4 cr2rst vref VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh4_a r2_4 r2sh4_on r2mid4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2sh4_b r2mid4 r2sh4_on sbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xr2mid4 r2mid4 r2sh4b e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* array 1: units sample E from e on their own plates, the common node waits at nlh
* minimum switches, because every fF that carries E into the share adds 2 % to 1 - beta at 0.995
xcu1_0 u1_0 VSS cap_cmim w=5.72u l=5.72u
xsa1_0_n u1_0 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_0_p u1_0 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_0 sel1_0b sel1_0 VDD VSS sg13g2_inv_1
xdrv_sel1_0_p sel1_0_on sel1_0b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_0_n sel1_0_on sel1_0b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_0 u1_0 sel1_0_on c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_1 u1_1 VSS cap_cmim w=5.72u l=5.72u
xsa1_1_n u1_1 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_1_p u1_1 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_1 sel1_1b sel1_1 VDD VSS sg13g2_inv_1
xdrv_sel1_1_p sel1_1_on sel1_1b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_1_n sel1_1_on sel1_1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_1 u1_1 sel1_1_on c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_2 u1_2 VSS cap_cmim w=5.72u l=5.72u
xsa1_2_n u1_2 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_2_p u1_2 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_2 sel1_2b sel1_2 VDD VSS sg13g2_inv_1
xdrv_sel1_2_p sel1_2_on sel1_2b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_2_n sel1_2_on sel1_2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_2 u1_2 sel1_2_on c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_3 u1_3 VSS cap_cmim w=5.72u l=5.72u
xsa1_3_n u1_3 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_3_p u1_3 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_3 sel1_3b sel1_3 VDD VSS sg13g2_inv_1
xdrv_sel1_3_p sel1_3_on sel1_3b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_3_n sel1_3_on sel1_3b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_3 u1_3 sel1_3_on c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_4 u1_4 VSS cap_cmim w=5.72u l=5.72u
xsa1_4_n u1_4 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_4_p u1_4 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_4 sel1_4b sel1_4 VDD VSS sg13g2_inv_1
xdrv_sel1_4_p sel1_4_on sel1_4b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_4_n sel1_4_on sel1_4b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_4 u1_4 sel1_4_on c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_5 u1_5 VSS cap_cmim w=5.72u l=5.72u
xsa1_5_n u1_5 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_5_p u1_5 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_5 sel1_5b sel1_5 VDD VSS sg13g2_inv_1
xdrv_sel1_5_p sel1_5_on sel1_5b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_5_n sel1_5_on sel1_5b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_5 u1_5 sel1_5_on c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_6 u1_6 VSS cap_cmim w=5.72u l=5.72u
xsa1_6_n u1_6 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_6_p u1_6 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_6 sel1_6b sel1_6 VDD VSS sg13g2_inv_1
xdrv_sel1_6_p sel1_6_on sel1_6b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_6_n sel1_6_on sel1_6b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_6 u1_6 sel1_6_on c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_7 u1_7 VSS cap_cmim w=5.72u l=5.72u
xsa1_7_n u1_7 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_7_p u1_7 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_7 sel1_7b sel1_7 VDD VSS sg13g2_inv_1
xdrv_sel1_7_p sel1_7_on sel1_7b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_7_n sel1_7_on sel1_7b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_7 u1_7 sel1_7_on c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_8 u1_8 VSS cap_cmim w=5.72u l=5.72u
xsa1_8_n u1_8 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_8_p u1_8 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_8 sel1_8b sel1_8 VDD VSS sg13g2_inv_1
xdrv_sel1_8_p sel1_8_on sel1_8b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_8_n sel1_8_on sel1_8b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_8 u1_8 sel1_8_on c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_9 u1_9 VSS cap_cmim w=5.72u l=5.72u
xsa1_9_n u1_9 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_9_p u1_9 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_9 sel1_9b sel1_9 VDD VSS sg13g2_inv_1
xdrv_sel1_9_p sel1_9_on sel1_9b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_9_n sel1_9_on sel1_9b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_9 u1_9 sel1_9_on c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xinv_hold1 hold1b hold1 VDD VSS sg13g2_inv_1
xdrv_hold1_p hold1_on hold1b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_hold1_n hold1_on hold1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xhold1 c1 hold1_on nlh VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* array 2
xcu2_0 u2_0 VSS cap_cmim w=5.72u l=5.72u
xsa2_0_n u2_0 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_0_p u2_0 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_0 sel2_0b sel2_0 VDD VSS sg13g2_inv_1
xdrv_sel2_0_p sel2_0_on sel2_0b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_0_n sel2_0_on sel2_0b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_0 u2_0 sel2_0_on c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_1 u2_1 VSS cap_cmim w=5.72u l=5.72u
xsa2_1_n u2_1 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_1_p u2_1 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_1 sel2_1b sel2_1 VDD VSS sg13g2_inv_1
xdrv_sel2_1_p sel2_1_on sel2_1b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_1_n sel2_1_on sel2_1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_1 u2_1 sel2_1_on c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_2 u2_2 VSS cap_cmim w=5.72u l=5.72u
xsa2_2_n u2_2 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_2_p u2_2 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_2 sel2_2b sel2_2 VDD VSS sg13g2_inv_1
xdrv_sel2_2_p sel2_2_on sel2_2b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_2_n sel2_2_on sel2_2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_2 u2_2 sel2_2_on c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_3 u2_3 VSS cap_cmim w=5.72u l=5.72u
xsa2_3_n u2_3 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_3_p u2_3 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_3 sel2_3b sel2_3 VDD VSS sg13g2_inv_1
xdrv_sel2_3_p sel2_3_on sel2_3b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_3_n sel2_3_on sel2_3b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_3 u2_3 sel2_3_on c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_4 u2_4 VSS cap_cmim w=5.72u l=5.72u
xsa2_4_n u2_4 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_4_p u2_4 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_4 sel2_4b sel2_4 VDD VSS sg13g2_inv_1
xdrv_sel2_4_p sel2_4_on sel2_4b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_4_n sel2_4_on sel2_4b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_4 u2_4 sel2_4_on c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_5 u2_5 VSS cap_cmim w=5.72u l=5.72u
xsa2_5_n u2_5 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_5_p u2_5 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_5 sel2_5b sel2_5 VDD VSS sg13g2_inv_1
xdrv_sel2_5_p sel2_5_on sel2_5b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_5_n sel2_5_on sel2_5b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_5 u2_5 sel2_5_on c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_6 u2_6 VSS cap_cmim w=5.72u l=5.72u
xsa2_6_n u2_6 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_6_p u2_6 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_6 sel2_6b sel2_6 VDD VSS sg13g2_inv_1
xdrv_sel2_6_p sel2_6_on sel2_6b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_6_n sel2_6_on sel2_6b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_6 u2_6 sel2_6_on c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_7 u2_7 VSS cap_cmim w=5.72u l=5.72u
xsa2_7_n u2_7 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_7_p u2_7 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_7 sel2_7b sel2_7 VDD VSS sg13g2_inv_1
xdrv_sel2_7_p sel2_7_on sel2_7b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_7_n sel2_7_on sel2_7b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_7 u2_7 sel2_7_on c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_8 u2_8 VSS cap_cmim w=5.72u l=5.72u
xsa2_8_n u2_8 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_8_p u2_8 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_8 sel2_8b sel2_8 VDD VSS sg13g2_inv_1
xdrv_sel2_8_p sel2_8_on sel2_8b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_8_n sel2_8_on sel2_8b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_8 u2_8 sel2_8_on c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_9 u2_9 VSS cap_cmim w=5.72u l=5.72u
xsa2_9_n u2_9 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_9_p u2_9 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_9 sel2_9b sel2_9 VDD VSS sg13g2_inv_1
xdrv_sel2_9_p sel2_9_on sel2_9b ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_9_n sel2_9_on sel2_9b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_9 u2_9 sel2_9_on c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xinv_hold2 hold2b hold2 VDD VSS sg13g2_inv_1
xdrv_hold2_p hold2_on hold2b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_hold2_n hold2_on hold2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xhold2 c2 hold2_on nlh VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* latch: C_r1 node against nl through the buffer
xlatch sbus nlh lclk flen ib vref cmp VDD VSS strongarm

.ends
