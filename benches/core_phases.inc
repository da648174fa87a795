re esrc e 100k
vvref vrefsrc 0 {vr}
rvref vrefsrc vref 10k

* ib: sink of the bias block
iref VDD ibdiode 10n
xbias_d ibdiode ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1
xbias_m ib ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1

* E and the sequencer's phases: a reset half cycle, an INIT frame cut to cycles 25 to 28, then
* frames of 2 ms that keep cycles 28 to 31 and cut the integration, so S opens as long before
* compare 2 as in a full frame. Array 1 shares at code 0.995, TH = 0, so V_F is the sampled E.
* The array is the one recorded with compare 1 high, and compare 1 itself is left out.
.include ../build/phases/core_phases.inc
vlow low_s 0 0
xb_low low low_s VDD 0 sg13g2_buf_1

xdut e vref ib samp nlinit cr2rst low low low low low
+ sel1_0 sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n
+ sel2_0 sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n
+ sh1 sh2 hold1 hold2 lclk flen cmp VDD 0 core
