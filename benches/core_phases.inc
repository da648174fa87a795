re esrc e 100k
vvref vrefsrc 0 {vr}
rvref vrefsrc vref 10k

* ib: sink of the bias block
iref VDD ibdiode 10n
xbias_d ibdiode ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1
xbias_m ib ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1

* reset to 0.25 ms and an INIT frame to 2.5 ms, then frames of 2 ms that keep cycles 28 to 31
* of the 2 kHz frame and cut the integration: S opens 1.5 ms before compare 2, the units hold
* 750 us and the selected common node floats 250 us before the share, as in a full frame.
* Array 1 shares at code 0.995, TH = 0, so V_F is the sampled E. Compare 1 is left out, since
* the bench sets the array itself; one clock in the INIT frame gives the latch a defined state
* before the first compare 2.
vsamp samp_s 0 pwl(0 {vdd} 2.25m {vdd} 2.25001m {0} 2.5m {0} 2.50001m {vdd} 2.75m {vdd} 2.75001m {0} 4.5m {0}) r=2.5m
vnlinit nlinit_s 0 pwl(0 {vdd} 2.25m {vdd} 2.25001m {0})
vcr2rst cr2rst_s 0 pwl(0 {vdd} 2.25m {vdd} 2.25001m {0} 2.5m {0} 2.50001m {vdd} 3.25m {vdd} 3.25001m {0} 4.5m {0}) r=2.5m
vsel sel_s 0 pwl(0 {vdd} 0.25m {vdd} 0.25001m {0} 2.5m {0} 3.5m {0} 3.50001m {vdd} 3.75m {vdd} 3.75001m {0} 4.5m {0}) r=2.5m
vsel_off sel_off_s 0 pwl(0 {vdd} 0.25m {vdd} 0.25001m {0})
vhold1 hold1_s 0 pwl(0 {0} 0.25m {0} 0.25001m {vdd} 2.5m {vdd} 3.25m {vdd} 3.25001m {0} 4m {0} 4.00001m {vdd} 4.5m {vdd}) r=2.5m
vhold2 hold2_s 0 pwl(0 {0} 0.25m {0} 0.25001m {vdd})
vlclk lclk_s 0 pwl(0 {0} 1m {0} 1.00001m {vdd} 1.25m {vdd} 1.25001m {0} 2.5m {0} 4.25m {0} 4.25001m {vdd} 4.49999m {vdd} 4.5m {0}) r=2.5m
vflen flen_s 0 pwl(0 {0} 2.5m {0} 4m {0} 4.00001m {vdd} 4.49999m {vdd} 4.5m {0}) r=2.5m
vlow low_s 0 0

* kit buffers give the phases real edges
xb_samp samp samp_s VDD 0 sg13g2_buf_1
xb_nlinit nlinit nlinit_s VDD 0 sg13g2_buf_1
xb_cr2rst cr2rst cr2rst_s VDD 0 sg13g2_buf_1
xb_sel sel sel_s VDD 0 sg13g2_buf_1
xb_sel_off sel_off sel_off_s VDD 0 sg13g2_buf_1
xb_hold1 hold1 hold1_s VDD 0 sg13g2_buf_1
xb_hold2 hold2 hold2_s VDD 0 sg13g2_buf_1
xb_lclk lclk lclk_s VDD 0 sg13g2_buf_1
xb_flen flen flen_s VDD 0 sg13g2_buf_1
xb_low low low_s VDD 0 sg13g2_buf_1

xdut e vref ib samp nlinit cr2rst low low low low low
+ sel sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel sel_off hold1 hold2 lclk flen cmp VDD 0 core
