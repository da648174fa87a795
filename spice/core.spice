.include ../build/xschem/nl_buf.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/level.spice
.include ../build/xschem/unit.spice
.include ../build/xschem/share_drv.spice
.include ../build/xschem/gate_drv.spice
.include ../build/xschem/rail_drv.spice
.include ../build/xschem/tswitch.spice
.include ../build/xschem/pass.spice
.include ../build/xschem/link.spice
.include ../build/xschem/branch.spice
.include ../build/xschem/sample.spice

.subckt core e vref ib samp nlinit cr2rst r2sh0 r2sh1 r2sh2 r2sh3 r2sh4
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9
+ sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 sel2_7 sel2_8 sel2_9
+ sh1 sh2 hold1 hold2 lclk flen cmp VDD VSS

* every switch on a held node is an nmos with its gate at 0 V when off, or a pmos whose gate
* rests at ehi, two |Vgs| above E, and whose well is on e. One |Vgs| is too little once a
* selected unit has shared onto an NL 300 mV above E. The share path (selects, branches, link)
* closes at nlhi, two |Vgs| above NL, and the holds and the bus hold at nlon, one |Vgs| above
* it: a gate far above its channel tunnels into the share network at fast_hot (0.34 pA for a
* 0.3 um nmos 0.6 V above it), while at nlon ten units did not reach NL within the share at
* slow_cold on the drawn core.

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
xlevel_nl2 nlon nlhi ib VDD VSS level

* reservoirs: the followers source only a few nA, and the gate nets they feed carry about
* 100 fF of track each on the drawn core. Without them the share rail fell from 0.9 to 0.27 V
* at the start of a share, so ten units were still 13 % from NL at its end, and as S opened ehi
* fell to 0.62 V and the unit pmos stayed on while e dipped, so the units kept E - 30 mV
* (extracted core, typ). nlon also feeds the follower that makes nlhi.
xcnlon_0 nlon VSS cap_cmim w=57.7u l=57.7u
xcnlon_1 nlon VSS cap_cmim w=57.7u l=57.7u
xcnlhi_0 nlhi VSS cap_cmim w=57.7u l=57.7u
xcnlhi_1 nlhi VSS cap_cmim w=57.7u l=57.7u
xcehi_0 ehi VSS cap_cmim w=57.7u l=57.7u

* sampling phase, closed at ehi rather than VDD to halve the charge the nmos gates leave on
* C_r1 and the plates when they open
xdrv_sampon samp sampb samp_on ehi VDD VSS gate_drv
xdrv_samp samp sampoff ehi VSS rail_drv

* share order. release is nshare through a kit delay cell. At the start the holds open on
* nshare and the link closes on release. At the end the link opens on nshare alone, and the
* selects, branches and holds move on release, so every edge after the link lands on nodes that
* are held or resampled before the next share.
xnor_share nshare sh1 sh2 VDD VSS sg13g2_nor2_1
xdly_release release nshare VDD VSS sg13g2_dlygate4sd3_1

* share link
xor_link linkb nshare release VDD VSS sg13g2_or2_1
xdrv_link linkb link_on nlhi VSS rail_drv
xlink nl nlbus link_on VSS link

* INIT path, closed at ehi because at nlon it is too weak to follow E up to 0.5 V at slow_cold
xdrv_nlinit nlinit nlinitb nlinit_on ehi VDD VSS gate_drv
xlink_init nl nlbus nlinit_on VSS pass
xinit nlbus sbus e nlinit_on nlinitb VSS tswitch

* nlbus waits at nlh outside the share and INIT
xnand_bus busb nshare release nlinitb VDD VSS sg13g2_nand3_1
xdrv_bus busb bus_on nlon VSS rail_drv
xbus_hold nlbus nlh bus_on VSS pass

* sampling switch S
xs e sbus samp_on sampoff VSS sample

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
xdrv_r2sh0 r2sh0 r2sh0b r2sh0_on ehi VDD VSS gate_drv
xr2rst0 r2_0 vref cr2rst VSS pass
xr2sh0 r2_0 sbus e r2sh0_on r2sh0b VSS tswitch

xcr2_1_0 r2_1 VSS cap_cmim w=5.72u l=5.72u
xcr2_1_1 r2_1 VSS cap_cmim w=5.72u l=5.72u
xdrv_r2sh1 r2sh1 r2sh1b r2sh1_on ehi VDD VSS gate_drv
xr2rst1 r2_1 vref cr2rst VSS pass
xr2sh1 r2_1 sbus e r2sh1_on r2sh1b VSS tswitch

xcr2_2_0 r2_2 VSS cap_cmim w=5.72u l=5.72u
xcr2_2_1 r2_2 VSS cap_cmim w=5.72u l=5.72u
xcr2_2_2 r2_2 VSS cap_cmim w=5.72u l=5.72u
xcr2_2_3 r2_2 VSS cap_cmim w=5.72u l=5.72u
xdrv_r2sh2 r2sh2 r2sh2b r2sh2_on ehi VDD VSS gate_drv
xr2rst2 r2_2 vref cr2rst VSS pass
xr2sh2 r2_2 sbus e r2sh2_on r2sh2b VSS tswitch

xcr2_3_0 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_1 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_2 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_3 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_4 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_5 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_6 r2_3 VSS cap_cmim w=5.72u l=5.72u
xcr2_3_7 r2_3 VSS cap_cmim w=5.72u l=5.72u
xdrv_r2sh3 r2sh3 r2sh3b r2sh3_on ehi VDD VSS gate_drv
xr2rst3 r2_3 vref cr2rst VSS pass
xr2sh3 r2_3 sbus e r2sh3_on r2sh3b VSS tswitch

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
xdrv_r2sh4 r2sh4 r2sh4b r2sh4_on ehi VDD VSS gate_drv
xr2rst4 r2_4 vref cr2rst VSS pass
xr2sh4 r2_4 sbus e r2sh4_on r2sh4b VSS tswitch

* array 1: units sample E on their own plates, the common node waits at nlh. Each select
* driver holds its switch closed until release, so no select opens before the link.
xdrv_sel1_0 sel1_0 release sel1_0_on nlhi VDD VSS share_drv
xu1_0 e c1 samp_on sampoff sel1_0_on VSS unit
xdrv_sel1_1 sel1_1 release sel1_1_on nlhi VDD VSS share_drv
xu1_1 e c1 samp_on sampoff sel1_1_on VSS unit
xdrv_sel1_2 sel1_2 release sel1_2_on nlhi VDD VSS share_drv
xu1_2 e c1 samp_on sampoff sel1_2_on VSS unit
xdrv_sel1_3 sel1_3 release sel1_3_on nlhi VDD VSS share_drv
xu1_3 e c1 samp_on sampoff sel1_3_on VSS unit
xdrv_sel1_4 sel1_4 release sel1_4_on nlhi VDD VSS share_drv
xu1_4 e c1 samp_on sampoff sel1_4_on VSS unit
xdrv_sel1_5 sel1_5 release sel1_5_on nlhi VDD VSS share_drv
xu1_5 e c1 samp_on sampoff sel1_5_on VSS unit
xdrv_sel1_6 sel1_6 release sel1_6_on nlhi VDD VSS share_drv
xu1_6 e c1 samp_on sampoff sel1_6_on VSS unit
xdrv_sel1_7 sel1_7 release sel1_7_on nlhi VDD VSS share_drv
xu1_7 e c1 samp_on sampoff sel1_7_on VSS unit
xdrv_sel1_8 sel1_8 release sel1_8_on nlhi VDD VSS share_drv
xu1_8 e c1 samp_on sampoff sel1_8_on VSS unit
xdrv_sel1_9 sel1_9 release sel1_9_on nlhi VDD VSS share_drv
xu1_9 e c1 samp_on sampoff sel1_9_on VSS unit

* branch with a dummy on its common node, driven in antiphase; the hold opens on nshare and
* closes on release
xdrv_sh1 sh1 release sh1_on nlhi VDD VSS share_drv
xdrv_shd1 sh1_on sh1_off nlhi VSS rail_drv
xbranch1 c1 nlbus sh1_on sh1_off VSS branch
xaoi_hold1 hold1b nshare release hold1 VDD VSS sg13g2_a21oi_1
xdrv_hold1 hold1b hold1_on nlon VSS rail_drv
xhold1 c1 nlh hold1_on VSS pass

* array 2
xdrv_sel2_0 sel2_0 release sel2_0_on nlhi VDD VSS share_drv
xu2_0 e c2 samp_on sampoff sel2_0_on VSS unit
xdrv_sel2_1 sel2_1 release sel2_1_on nlhi VDD VSS share_drv
xu2_1 e c2 samp_on sampoff sel2_1_on VSS unit
xdrv_sel2_2 sel2_2 release sel2_2_on nlhi VDD VSS share_drv
xu2_2 e c2 samp_on sampoff sel2_2_on VSS unit
xdrv_sel2_3 sel2_3 release sel2_3_on nlhi VDD VSS share_drv
xu2_3 e c2 samp_on sampoff sel2_3_on VSS unit
xdrv_sel2_4 sel2_4 release sel2_4_on nlhi VDD VSS share_drv
xu2_4 e c2 samp_on sampoff sel2_4_on VSS unit
xdrv_sel2_5 sel2_5 release sel2_5_on nlhi VDD VSS share_drv
xu2_5 e c2 samp_on sampoff sel2_5_on VSS unit
xdrv_sel2_6 sel2_6 release sel2_6_on nlhi VDD VSS share_drv
xu2_6 e c2 samp_on sampoff sel2_6_on VSS unit
xdrv_sel2_7 sel2_7 release sel2_7_on nlhi VDD VSS share_drv
xu2_7 e c2 samp_on sampoff sel2_7_on VSS unit
xdrv_sel2_8 sel2_8 release sel2_8_on nlhi VDD VSS share_drv
xu2_8 e c2 samp_on sampoff sel2_8_on VSS unit
xdrv_sel2_9 sel2_9 release sel2_9_on nlhi VDD VSS share_drv
xu2_9 e c2 samp_on sampoff sel2_9_on VSS unit

* branch with a dummy on its common node, driven in antiphase; the hold opens on nshare and
* closes on release
xdrv_sh2 sh2 release sh2_on nlhi VDD VSS share_drv
xdrv_shd2 sh2_on sh2_off nlhi VSS rail_drv
xbranch2 c2 nlbus sh2_on sh2_off VSS branch
xaoi_hold2 hold2b nshare release hold2 VDD VSS sg13g2_a21oi_1
xdrv_hold2 hold2b hold2_on nlon VSS rail_drv
xhold2 c2 nlh hold2_on VSS pass

* latch: C_r1 node against nl through the buffer
xlatch sbus nlh lclk flen ib vref cmp VDD VSS strongarm

.ends
