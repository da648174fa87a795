nlbuf_ac: loop gain of the NL buffer with the loads it holds between shares
.include ../build/xschem/nl_buf.spice
.include ../build/xschem/tswitch.spice
.include ../build/xschem/strongarm.spice

vdd VDD 0 {vdd}

* NL 300 mV above vref, on C_NL
vnl nlsrc 0 0.5
rnl nlsrc nl 1meg
xcnl nl 0 cap_cmim w=81.6u l=81.6u

* ib: sink of the bias block
iref VDD ibdiode 10n
xbias_d ibdiode ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1
xbias_m ib ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1

* phases as held between shares: hold on, every switch off
vhold hold_s 0 {vdd}
vlow low_s 0 0
xb_hold hold hold_s VDD 0 sg13g2_buf_1
xb_low low low_s VDD 0 sg13g2_buf_1
xinv_hold holdb hold VDD 0 sg13g2_inv_1
xinv_low high low VDD 0 sg13g2_inv_1

* buffer, loop broken between its output y and its feedback input x
xbuf nl x y ib VDD 0 nl_buf
Vtian_nlbuf x y dc 0 ac 0
Itian_nlbuf 0 x dc 0 ac 0

* t-switch middles on y
xinit nl sbus y low high VDD 0 tswitch
xsh1 nl c1 y low high VDD 0 tswitch
xsh2 nl c2 y low high VDD 0 tswitch

* common nodes held at y, with their unit switches off
xhold1_n c1 hold y 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xhold1_p c1 holdb y VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_0_n u1_0 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_0_p u1_0 high c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_0 u1_0 0 cap_cmim w=5.72u l=5.72u
xse1_1_n u1_1 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_1_p u1_1 high c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_1 u1_1 0 cap_cmim w=5.72u l=5.72u
xse1_2_n u1_2 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_2_p u1_2 high c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_2 u1_2 0 cap_cmim w=5.72u l=5.72u
xse1_3_n u1_3 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_3_p u1_3 high c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_3 u1_3 0 cap_cmim w=5.72u l=5.72u
xse1_4_n u1_4 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_4_p u1_4 high c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_4 u1_4 0 cap_cmim w=5.72u l=5.72u
xse1_5_n u1_5 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_5_p u1_5 high c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_5 u1_5 0 cap_cmim w=5.72u l=5.72u
xse1_6_n u1_6 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_6_p u1_6 high c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_6 u1_6 0 cap_cmim w=5.72u l=5.72u
xse1_7_n u1_7 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_7_p u1_7 high c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_7 u1_7 0 cap_cmim w=5.72u l=5.72u
xse1_8_n u1_8 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_8_p u1_8 high c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_8 u1_8 0 cap_cmim w=5.72u l=5.72u
xse1_9_n u1_9 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse1_9_p u1_9 high c1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu1_9 u1_9 0 cap_cmim w=5.72u l=5.72u
cest_c1 c1 0 5f
xhold2_n c2 hold y 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xhold2_p c2 holdb y VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_0_n u2_0 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_0_p u2_0 high c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_0 u2_0 0 cap_cmim w=5.72u l=5.72u
xse2_1_n u2_1 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_1_p u2_1 high c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_1 u2_1 0 cap_cmim w=5.72u l=5.72u
xse2_2_n u2_2 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_2_p u2_2 high c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_2 u2_2 0 cap_cmim w=5.72u l=5.72u
xse2_3_n u2_3 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_3_p u2_3 high c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_3 u2_3 0 cap_cmim w=5.72u l=5.72u
xse2_4_n u2_4 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_4_p u2_4 high c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_4 u2_4 0 cap_cmim w=5.72u l=5.72u
xse2_5_n u2_5 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_5_p u2_5 high c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_5 u2_5 0 cap_cmim w=5.72u l=5.72u
xse2_6_n u2_6 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_6_p u2_6 high c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_6 u2_6 0 cap_cmim w=5.72u l=5.72u
xse2_7_n u2_7 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_7_p u2_7 high c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_7 u2_7 0 cap_cmim w=5.72u l=5.72u
xse2_8_n u2_8 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_8_p u2_8 high c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_8 u2_8 0 cap_cmim w=5.72u l=5.72u
xse2_9_n u2_9 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xse2_9_p u2_9 high c2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
xcu2_9 u2_9 0 cap_cmim w=5.72u l=5.72u
cest_c2 c2 0 5f

* latch input on y, C_r1 on its other input
vsbus sbussrc 0 0.8
rsbus sbussrc sbus 1meg
xcr1_0 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_1 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_2 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_3 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_4 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_5 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_6 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_7 sbus 0 cap_cmim w=5.72u l=5.72u
xlatch sbus y low low ib cmp VDD 0 strongarm

.control
op
alter @vtian_nlbuf[acmag] = 1
alter @itian_nlbuf[acmag] = 0
ac dec 40 0.1 100meg
wrdata nlbuf.v v(x) i(vtian_nlbuf)
alter @vtian_nlbuf[acmag] = 0
alter @itian_nlbuf[acmag] = 1
ac dec 40 0.1 100meg
wrdata nlbuf.i v(x) i(vtian_nlbuf)
.endc
.end
