nlbuf_ac: loop gain of the NL buffer with the loads it holds between shares, at the power-up operating point
.include ../build/xschem/nl_buf.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/level.spice

* supply ramps from 0 V in 100 us in the start-up transient; the operating point takes the dc value
vdd VDD 0 dc {vdd} pwl(0 0 100u {vdd})

* NL 300 mV above vref on C_NL, E and C_r1 at 0.8 V, each through 1 MOhm
vnl nlsrc 0 0.5
rnl nlsrc nl 1meg
xcnl nl 0 cap_cmim w=81.6u l=81.6u
ve esrc 0 0.8
re esrc e 1meg
vsbus sbussrc 0 0.8
rsbus sbussrc sbus 1meg
vvref vrefsrc 0 0.2
rvref vrefsrc vref 10k

* ib: sink of the bias block
iref VDD ibdiode 10n
xbias_d ibdiode ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1
xbias_m ib ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1

* phases of the integration: holds on, units on e, every other switch off
vhigh high_s 0 dc {vdd} pwl(0 0 100u {vdd})
vlow low_s 0 0
xb_high high high_s VDD 0 sg13g2_buf_1
xb_low low low_s VDD 0 sg13g2_buf_1

* buffer, loop broken between its output y and its feedback input x
xbuf nl x y ib VDD 0 nl_buf
Vtian_nlbuf x y dc 0 ac 0
Itian_nlbuf 0 x dc 0 ac 0

* gate levels that follow y and e
xlevel_e1 e emid ib VDD 0 level
xlevel_e2 emid ehi ib VDD 0 level
xlevel_nl y nlon ib VDD 0 level

* share path off, nlbus and the common nodes held at y, units sampling E
xlink nl low nlbus 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xbus_hold nlbus high y 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xbranch1 c1 low nlbus 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xbranch2 c2 low nlbus 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xbranch_init sbus low nlbus 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
cest_nlbus nlbus 0 5f
xhold1 c1 high y 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_0 u1_0 0 cap_cmim w=5.72u l=5.72u
xsa1_0_n u1_0 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_0_p u1_0 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_0 u1_0 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_1 u1_1 0 cap_cmim w=5.72u l=5.72u
xsa1_1_n u1_1 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_1_p u1_1 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_1 u1_1 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_2 u1_2 0 cap_cmim w=5.72u l=5.72u
xsa1_2_n u1_2 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_2_p u1_2 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_2 u1_2 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_3 u1_3 0 cap_cmim w=5.72u l=5.72u
xsa1_3_n u1_3 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_3_p u1_3 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_3 u1_3 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_4 u1_4 0 cap_cmim w=5.72u l=5.72u
xsa1_4_n u1_4 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_4_p u1_4 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_4 u1_4 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_5 u1_5 0 cap_cmim w=5.72u l=5.72u
xsa1_5_n u1_5 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_5_p u1_5 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_5 u1_5 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_6 u1_6 0 cap_cmim w=5.72u l=5.72u
xsa1_6_n u1_6 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_6_p u1_6 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_6 u1_6 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_7 u1_7 0 cap_cmim w=5.72u l=5.72u
xsa1_7_n u1_7 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_7_p u1_7 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_7 u1_7 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_8 u1_8 0 cap_cmim w=5.72u l=5.72u
xsa1_8_n u1_8 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_8_p u1_8 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_8 u1_8 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu1_9 u1_9 0 cap_cmim w=5.72u l=5.72u
xsa1_9_n u1_9 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa1_9_p u1_9 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse1_9 u1_9 low c1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
cest_c1 c1 0 5f
xhold2 c2 high y 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_0 u2_0 0 cap_cmim w=5.72u l=5.72u
xsa2_0_n u2_0 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_0_p u2_0 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_0 u2_0 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_1 u2_1 0 cap_cmim w=5.72u l=5.72u
xsa2_1_n u2_1 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_1_p u2_1 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_1 u2_1 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_2 u2_2 0 cap_cmim w=5.72u l=5.72u
xsa2_2_n u2_2 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_2_p u2_2 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_2 u2_2 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_3 u2_3 0 cap_cmim w=5.72u l=5.72u
xsa2_3_n u2_3 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_3_p u2_3 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_3 u2_3 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_4 u2_4 0 cap_cmim w=5.72u l=5.72u
xsa2_4_n u2_4 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_4_p u2_4 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_4 u2_4 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_5 u2_5 0 cap_cmim w=5.72u l=5.72u
xsa2_5_n u2_5 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_5_p u2_5 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_5 u2_5 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_6 u2_6 0 cap_cmim w=5.72u l=5.72u
xsa2_6_n u2_6 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_6_p u2_6 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_6 u2_6 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_7 u2_7 0 cap_cmim w=5.72u l=5.72u
xsa2_7_n u2_7 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_7_p u2_7 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_7 u2_7 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_8 u2_8 0 cap_cmim w=5.72u l=5.72u
xsa2_8_n u2_8 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_8_p u2_8 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_8 u2_8 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xcu2_9 u2_9 0 cap_cmim w=5.72u l=5.72u
xsa2_9_n u2_9 high e 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xsa2_9_p u2_9 low e e sg13_lv_pmos w=0.15u l=0.13u ng=1
xse2_9 u2_9 low c2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
cest_c2 c2 0 5f

* latch idle with y on its inn input and C_r1 on inp
xcr1_0 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_1 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_2 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_3 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_4 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_5 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_6 sbus 0 cap_cmim w=5.72u l=5.72u
xcr1_7 sbus 0 cap_cmim w=5.72u l=5.72u
xlatch sbus y low low ib vref cmp VDD 0 strongarm


.control
* start-up transient, then the operating point, which must land on its end state
tran 1u 3m uic
let y_end = v(y)[length(v(y)) - 1]
let nlon_end = v(nlon)[length(v(nlon)) - 1]
set y_startup = "$&y_end"
set nlon_startup = "$&nlon_end"
op
let shift_y = abs(v(y) - $y_startup)
let shift_nlon = abs(v(nlon) - $nlon_startup)
let op_shift_mv = 1000 * shift_y
if shift_nlon gt shift_y
  let op_shift_mv = 1000 * shift_nlon
end
echo "op_shift_mv = $&op_shift_mv"
if op_shift_mv gt 1
  echo "nlbuf_ac: the operating point is $&op_shift_mv mV away from the end of the start-up transient"
  quit 1
end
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
