.include ../build/xschem/nl_buf.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/level.spice

.subckt core e vref ib samp nlinit cr2rst r2sh0 r2sh1 r2sh2 r2sh3 r2sh4
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9
+ sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 sel2_7 sel2_8 sel2_9
+ sh1 sh2 hold1 hold2 lclk flen cmp VDD VSS

* every switch on a held node is an nmos with its gate at 0 V when off, or a pmos whose gate
* rests at ehi, two |Vgs| above E, and whose well is on e. One |Vgs| is too little once a
* selected unit has shared onto an NL 300 mV above E. The share path (selects, branches, link)
* and the holds close at nlon, one |Vgs| above NL: a gate far above its channel tunnels into
* the share network at fast_hot (0.34 pA for a 0.3 um nmos 0.6 V above it) and leaves more
* channel charge on C_NL. Driver nmos are short, since the leakage of a long one at fast_hot
* (nanoamperes) would pull the followers that make these levels down.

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

* share order. release is nshare through a kit delay cell. At the start the holds open on
* nshare and the link closes on release. At the end the link opens on nshare alone, and the
* selects, branches and holds of c1 and c2 move on release, so every edge after the link lands
* on nodes that are held or resampled before the next share. The link needs no dummy: its
* channel and overlap charge land on C_NL at both edges.
xnor_share nshare sh1 sh2 VDD VSS sg13g2_nor2_1
xdly_release release nshare VDD VSS sg13g2_dlygate4sd3_1

* share link; 0.3 um with the branch so that ten units settle within 1 % at slow_cold
xor_link linkb nshare release VDD VSS sg13g2_or2_1
xdrv_link_p link_on linkb nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_link_n link_on linkb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xlink nl link_on nlbus VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* INIT path, closed at ehi because at nlon it is too weak to follow E up to 0.5 V at slow_cold
xlink_init nl nlinit_on nlbus VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xinv_nlinit nlinitb nlinit VDD VSS sg13g2_inv_1
xdrv_nlinit_p nlinit_on nlinitb ehi ehi sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_nlinit_n nlinit_on nlinitb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* nlbus waits at nlh outside the share and INIT
xnand_bus busb nshare release nlinitb VDD VSS sg13g2_nand3_1
xdrv_bus_p bus_on busb nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_bus_n bus_on busb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xbus_hold nlbus bus_on nlh VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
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

* array 1: units sample E from e on their own plates, the common node waits at nlh. A select
* is 0.2 um so that ten units settle within 1 % at slow_cold. Each has its own dummy on c1,
* driven from the select gate so that it opens after the select closes: its charge returns
* what the select leaves in the share network when it closes. 0.17 um balances that charge
* at typ; at fast_hot the off dummies pull about 0.2 pA out of c1 through their gates during
* the share, so they are no wider. The pull-down of each select driver waits for release, so
* no select opens before the link.
xcu1_0 u1_0 VSS cap_cmim w=5.72u l=5.72u
xsa1_0_n u1_0 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_0_p u1_0 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_0 sel1_0b sel1_0 VDD VSS sg13g2_inv_1
xdrv_sel1_0_p sel1_0_on sel1_0b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_0_n sel1_0_on sel1_0b sel1_0_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel1_0_r sel1_0_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld1_0_p sel1_0_off sel1_0_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld1_0_n sel1_0_off sel1_0_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_0 u1_0 sel1_0_on c1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse1_0_dummy c1 sel1_0_off c1 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu1_1 u1_1 VSS cap_cmim w=5.72u l=5.72u
xsa1_1_n u1_1 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_1_p u1_1 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_1 sel1_1b sel1_1 VDD VSS sg13g2_inv_1
xdrv_sel1_1_p sel1_1_on sel1_1b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_1_n sel1_1_on sel1_1b sel1_1_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel1_1_r sel1_1_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld1_1_p sel1_1_off sel1_1_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld1_1_n sel1_1_off sel1_1_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_1 u1_1 sel1_1_on c1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse1_1_dummy c1 sel1_1_off c1 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu1_2 u1_2 VSS cap_cmim w=5.72u l=5.72u
xsa1_2_n u1_2 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_2_p u1_2 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_2 sel1_2b sel1_2 VDD VSS sg13g2_inv_1
xdrv_sel1_2_p sel1_2_on sel1_2b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_2_n sel1_2_on sel1_2b sel1_2_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel1_2_r sel1_2_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld1_2_p sel1_2_off sel1_2_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld1_2_n sel1_2_off sel1_2_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_2 u1_2 sel1_2_on c1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse1_2_dummy c1 sel1_2_off c1 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu1_3 u1_3 VSS cap_cmim w=5.72u l=5.72u
xsa1_3_n u1_3 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_3_p u1_3 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_3 sel1_3b sel1_3 VDD VSS sg13g2_inv_1
xdrv_sel1_3_p sel1_3_on sel1_3b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_3_n sel1_3_on sel1_3b sel1_3_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel1_3_r sel1_3_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld1_3_p sel1_3_off sel1_3_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld1_3_n sel1_3_off sel1_3_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_3 u1_3 sel1_3_on c1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse1_3_dummy c1 sel1_3_off c1 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu1_4 u1_4 VSS cap_cmim w=5.72u l=5.72u
xsa1_4_n u1_4 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_4_p u1_4 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_4 sel1_4b sel1_4 VDD VSS sg13g2_inv_1
xdrv_sel1_4_p sel1_4_on sel1_4b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_4_n sel1_4_on sel1_4b sel1_4_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel1_4_r sel1_4_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld1_4_p sel1_4_off sel1_4_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld1_4_n sel1_4_off sel1_4_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_4 u1_4 sel1_4_on c1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse1_4_dummy c1 sel1_4_off c1 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu1_5 u1_5 VSS cap_cmim w=5.72u l=5.72u
xsa1_5_n u1_5 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_5_p u1_5 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_5 sel1_5b sel1_5 VDD VSS sg13g2_inv_1
xdrv_sel1_5_p sel1_5_on sel1_5b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_5_n sel1_5_on sel1_5b sel1_5_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel1_5_r sel1_5_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld1_5_p sel1_5_off sel1_5_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld1_5_n sel1_5_off sel1_5_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_5 u1_5 sel1_5_on c1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse1_5_dummy c1 sel1_5_off c1 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu1_6 u1_6 VSS cap_cmim w=5.72u l=5.72u
xsa1_6_n u1_6 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_6_p u1_6 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_6 sel1_6b sel1_6 VDD VSS sg13g2_inv_1
xdrv_sel1_6_p sel1_6_on sel1_6b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_6_n sel1_6_on sel1_6b sel1_6_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel1_6_r sel1_6_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld1_6_p sel1_6_off sel1_6_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld1_6_n sel1_6_off sel1_6_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_6 u1_6 sel1_6_on c1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse1_6_dummy c1 sel1_6_off c1 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu1_7 u1_7 VSS cap_cmim w=5.72u l=5.72u
xsa1_7_n u1_7 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_7_p u1_7 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_7 sel1_7b sel1_7 VDD VSS sg13g2_inv_1
xdrv_sel1_7_p sel1_7_on sel1_7b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_7_n sel1_7_on sel1_7b sel1_7_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel1_7_r sel1_7_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld1_7_p sel1_7_off sel1_7_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld1_7_n sel1_7_off sel1_7_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_7 u1_7 sel1_7_on c1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse1_7_dummy c1 sel1_7_off c1 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu1_8 u1_8 VSS cap_cmim w=5.72u l=5.72u
xsa1_8_n u1_8 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_8_p u1_8 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_8 sel1_8b sel1_8 VDD VSS sg13g2_inv_1
xdrv_sel1_8_p sel1_8_on sel1_8b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_8_n sel1_8_on sel1_8b sel1_8_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel1_8_r sel1_8_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld1_8_p sel1_8_off sel1_8_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld1_8_n sel1_8_off sel1_8_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_8 u1_8 sel1_8_on c1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse1_8_dummy c1 sel1_8_off c1 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu1_9 u1_9 VSS cap_cmim w=5.72u l=5.72u
xsa1_9_n u1_9 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_9_p u1_9 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel1_9 sel1_9b sel1_9 VDD VSS sg13g2_inv_1
xdrv_sel1_9_p sel1_9_on sel1_9b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel1_9_n sel1_9_on sel1_9b sel1_9_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel1_9_r sel1_9_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld1_9_p sel1_9_off sel1_9_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld1_9_n sel1_9_off sel1_9_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_9 u1_9 sel1_9_on c1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse1_9_dummy c1 sel1_9_off c1 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1

* branch with its dummy on c1, as for the selects; the hold opens on nshare and closes on release
xinv_sh1 sh1b sh1 VDD VSS sg13g2_inv_1
xdrv_sh1_p sh1_on sh1b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sh1_n sh1_on sh1b sh1_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sh1_r sh1_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_shd1_p sh1_off sh1_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_shd1_n sh1_off sh1_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xbranch1 c1 sh1_on nlbus VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xbranch1_dummy c1 sh1_off c1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xaoi_hold1 hold1b nshare release hold1 VDD VSS sg13g2_a21oi_1
xdrv_hold1_p hold1_on hold1b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_hold1_n hold1_on hold1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xhold1 c1 hold1_on nlh VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* array 2
xcu2_0 u2_0 VSS cap_cmim w=5.72u l=5.72u
xsa2_0_n u2_0 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_0_p u2_0 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_0 sel2_0b sel2_0 VDD VSS sg13g2_inv_1
xdrv_sel2_0_p sel2_0_on sel2_0b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_0_n sel2_0_on sel2_0b sel2_0_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel2_0_r sel2_0_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld2_0_p sel2_0_off sel2_0_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld2_0_n sel2_0_off sel2_0_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_0 u2_0 sel2_0_on c2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse2_0_dummy c2 sel2_0_off c2 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu2_1 u2_1 VSS cap_cmim w=5.72u l=5.72u
xsa2_1_n u2_1 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_1_p u2_1 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_1 sel2_1b sel2_1 VDD VSS sg13g2_inv_1
xdrv_sel2_1_p sel2_1_on sel2_1b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_1_n sel2_1_on sel2_1b sel2_1_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel2_1_r sel2_1_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld2_1_p sel2_1_off sel2_1_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld2_1_n sel2_1_off sel2_1_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_1 u2_1 sel2_1_on c2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse2_1_dummy c2 sel2_1_off c2 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu2_2 u2_2 VSS cap_cmim w=5.72u l=5.72u
xsa2_2_n u2_2 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_2_p u2_2 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_2 sel2_2b sel2_2 VDD VSS sg13g2_inv_1
xdrv_sel2_2_p sel2_2_on sel2_2b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_2_n sel2_2_on sel2_2b sel2_2_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel2_2_r sel2_2_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld2_2_p sel2_2_off sel2_2_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld2_2_n sel2_2_off sel2_2_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_2 u2_2 sel2_2_on c2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse2_2_dummy c2 sel2_2_off c2 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu2_3 u2_3 VSS cap_cmim w=5.72u l=5.72u
xsa2_3_n u2_3 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_3_p u2_3 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_3 sel2_3b sel2_3 VDD VSS sg13g2_inv_1
xdrv_sel2_3_p sel2_3_on sel2_3b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_3_n sel2_3_on sel2_3b sel2_3_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel2_3_r sel2_3_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld2_3_p sel2_3_off sel2_3_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld2_3_n sel2_3_off sel2_3_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_3 u2_3 sel2_3_on c2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse2_3_dummy c2 sel2_3_off c2 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu2_4 u2_4 VSS cap_cmim w=5.72u l=5.72u
xsa2_4_n u2_4 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_4_p u2_4 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_4 sel2_4b sel2_4 VDD VSS sg13g2_inv_1
xdrv_sel2_4_p sel2_4_on sel2_4b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_4_n sel2_4_on sel2_4b sel2_4_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel2_4_r sel2_4_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld2_4_p sel2_4_off sel2_4_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld2_4_n sel2_4_off sel2_4_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_4 u2_4 sel2_4_on c2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse2_4_dummy c2 sel2_4_off c2 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu2_5 u2_5 VSS cap_cmim w=5.72u l=5.72u
xsa2_5_n u2_5 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_5_p u2_5 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_5 sel2_5b sel2_5 VDD VSS sg13g2_inv_1
xdrv_sel2_5_p sel2_5_on sel2_5b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_5_n sel2_5_on sel2_5b sel2_5_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel2_5_r sel2_5_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld2_5_p sel2_5_off sel2_5_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld2_5_n sel2_5_off sel2_5_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_5 u2_5 sel2_5_on c2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse2_5_dummy c2 sel2_5_off c2 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu2_6 u2_6 VSS cap_cmim w=5.72u l=5.72u
xsa2_6_n u2_6 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_6_p u2_6 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_6 sel2_6b sel2_6 VDD VSS sg13g2_inv_1
xdrv_sel2_6_p sel2_6_on sel2_6b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_6_n sel2_6_on sel2_6b sel2_6_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel2_6_r sel2_6_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld2_6_p sel2_6_off sel2_6_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld2_6_n sel2_6_off sel2_6_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_6 u2_6 sel2_6_on c2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse2_6_dummy c2 sel2_6_off c2 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu2_7 u2_7 VSS cap_cmim w=5.72u l=5.72u
xsa2_7_n u2_7 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_7_p u2_7 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_7 sel2_7b sel2_7 VDD VSS sg13g2_inv_1
xdrv_sel2_7_p sel2_7_on sel2_7b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_7_n sel2_7_on sel2_7b sel2_7_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel2_7_r sel2_7_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld2_7_p sel2_7_off sel2_7_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld2_7_n sel2_7_off sel2_7_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_7 u2_7 sel2_7_on c2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse2_7_dummy c2 sel2_7_off c2 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu2_8 u2_8 VSS cap_cmim w=5.72u l=5.72u
xsa2_8_n u2_8 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_8_p u2_8 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_8 sel2_8b sel2_8 VDD VSS sg13g2_inv_1
xdrv_sel2_8_p sel2_8_on sel2_8b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_8_n sel2_8_on sel2_8b sel2_8_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel2_8_r sel2_8_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld2_8_p sel2_8_off sel2_8_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld2_8_n sel2_8_off sel2_8_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_8 u2_8 sel2_8_on c2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse2_8_dummy c2 sel2_8_off c2 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1
xcu2_9 u2_9 VSS cap_cmim w=5.72u l=5.72u
xsa2_9_n u2_9 samp_on e VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_9_p u2_9 sampoff e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xinv_sel2_9 sel2_9b sel2_9 VDD VSS sg13g2_inv_1
xdrv_sel2_9_p sel2_9_on sel2_9b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sel2_9_n sel2_9_on sel2_9b sel2_9_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sel2_9_r sel2_9_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_seld2_9_p sel2_9_off sel2_9_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_seld2_9_n sel2_9_off sel2_9_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_9 u2_9 sel2_9_on c2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
xse2_9_dummy c2 sel2_9_off c2 VSS sg13_lv_nmos w=0.17u l=0.13u ng=1

xinv_sh2 sh2b sh2 VDD VSS sg13g2_inv_1
xdrv_sh2_p sh2_on sh2b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_sh2_n sh2_on sh2b sh2_low VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_sh2_r sh2_low release VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xdrv_shd2_p sh2_off sh2_on nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_shd2_n sh2_off sh2_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xbranch2 c2 sh2_on nlbus VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xbranch2_dummy c2 sh2_off c2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xaoi_hold2 hold2b nshare release hold2 VDD VSS sg13g2_a21oi_1
xdrv_hold2_p hold2_on hold2b nlon nlon sg13_lv_pmos w=0.15u l=0.13u ng=1
xdrv_hold2_n hold2_on hold2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xhold2 c2 hold2_on nlh VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* latch: C_r1 node against nl through the buffer
xlatch sbus nlh lclk flen ib vref cmp VDD VSS strongarm

.ends

