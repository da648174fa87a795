beta: realized 1-beta of both arrays at codes 0.95 and 0.995 over a 16 ms hold
.param vr=0.2

vdd VDD 0 {vdd}

* E from a source, through an output resistance like the integrator's
ve esrc 0 pwl(0 {vr} 1.25m {vr} 14.75m {vr+0.3} 17m {vr+0.3} 17.01m {vr} 17.25m {vr} 30.75m {vr+0.6} 33m {vr+0.6} 33.01m {vr} 33.25m {vr} 46.75m {vr+0.015} 49m {vr+0.015} 49.01m {vr} 49.25m {vr} 62.75m {vr+0.6135} 65m {vr+0.6135} 65.01m {vr} 65.25m {vr} 78.75m {vr+0.015} 81m {vr+0.015} 81.01m {vr})
re esrc e 100k
vvref vrefsrc 0 {vr}
rvref vrefsrc vref 10k

* ib: sink of the bias block
iref VDD ibdiode 10n
xbias_d ibdiode ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1
xbias_m ib ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1

* sequencer phases: frame 0 is the INIT frame, NL(0) = E(0)
* array 1 at code 0.95 (frame 1, E above NL) and array 2 at 0.995 (frame 2, E below NL),
* then swapped: array 1 at 0.995 (frame 3), array 2 at 0.95 (frame 4); TH = 8
vsamp samp_s 0 pwl(0 {vdd} 15.25m {vdd} 15.25001m {0} 17m {0} 17.00001m {vdd} 31.25m {vdd} 31.25001m {0} 33m {0} 33.00001m {vdd} 47.25m {vdd} 47.25001m {0} 49m {0} 49.00001m {vdd} 63.25m {vdd} 63.25001m {0} 65m {0} 65.00001m {vdd} 79.25m {vdd} 79.25001m {0})
vnlinit nlinit_s 0 pwl(0 {vdd} 15.25m {vdd} 15.25001m {0})
vcr2rst cr2rst_s 0 pwl(0 {vdd} 15.75m {vdd} 15.75001m {0} 17m {0} 17.00001m {vdd} 31.75m {vdd} 31.75001m {0} 33m {0} 33.00001m {vdd} 47.75m {vdd} 47.75001m {0} 49m {0} 49.00001m {vdd} 63.75m {vdd} 63.75001m {0} 65m {0} 65.00001m {vdd} 79.75m {vdd} 79.75001m {0})
vsel1_0 sel1_0_s 0 pwl(0 {vdd} 1.25m {vdd} 1.25001m {0} 32m {0} 32.00001m {vdd} 32.25m {vdd} 32.25001m {0} 64m {0} 64.00001m {vdd} 64.25m {vdd} 64.25001m {0})
vsel1_n sel1_n_s 0 pwl(0 {vdd} 1.25m {vdd} 1.25001m {0} 32m {0} 32.00001m {vdd} 32.25m {vdd} 32.25001m {0})
vsel2_0 sel2_0_s 0 pwl(0 {vdd} 1.25m {vdd} 1.25001m {0} 48m {0} 48.00001m {vdd} 48.25m {vdd} 48.25001m {0} 80m {0} 80.00001m {vdd} 80.25m {vdd} 80.25001m {0})
vsel2_n sel2_n_s 0 pwl(0 {vdd} 1.25m {vdd} 1.25001m {0} 80m {0} 80.00001m {vdd} 80.25m {vdd} 80.25001m {0})
vsh1 sh1_s 0 pwl(0 {vdd} 1.25m {vdd} 1.25001m {0} 32m {0} 32.00001m {vdd} 32.25m {vdd} 32.25001m {0} 64m {0} 64.00001m {vdd} 64.25m {vdd} 64.25001m {0})
vsh2 sh2_s 0 pwl(0 {vdd} 1.25m {vdd} 1.25001m {0} 48m {0} 48.00001m {vdd} 48.25m {vdd} 48.25001m {0} 80m {0} 80.00001m {vdd} 80.25m {vdd} 80.25001m {0})
vhold hold_s 0 pwl(0 {0} 1.5m {0} 1.50001m {vdd} 31.75m {vdd} 31.75001m {0} 32.5m {0} 32.50001m {vdd} 47.75m {vdd} 47.75001m {0} 48.5m {0} 48.50001m {vdd} 63.75m {vdd} 63.75001m {0} 64.5m {0} 64.50001m {vdd} 79.75m {vdd} 79.75001m {0} 80.5m {0} 80.50001m {vdd})
vlclk lclk_s 0 pwl(0 {0} 31.5m {0} 31.50001m {vdd} 31.75m {vdd} 31.75001m {0} 32.5m {0} 32.50001m {vdd} 32.75m {vdd} 32.75001m {0} 47.5m {0} 47.50001m {vdd} 47.75m {vdd} 47.75001m {0} 48.5m {0} 48.50001m {vdd} 48.75m {vdd} 48.75001m {0} 63.5m {0} 63.50001m {vdd} 63.75m {vdd} 63.75001m {0} 64.5m {0} 64.50001m {vdd} 64.75m {vdd} 64.75001m {0} 79.5m {0} 79.50001m {vdd} 79.75m {vdd} 79.75001m {0} 80.5m {0} 80.50001m {vdd} 80.75m {vdd} 80.75001m {0})
vflen flen_s 0 pwl(0 {0} 32m {0} 32.00001m {vdd} 32.75m {vdd} 32.75001m {0} 48m {0} 48.00001m {vdd} 48.75m {vdd} 48.75001m {0} 64m {0} 64.00001m {vdd} 64.75m {vdd} 64.75001m {0} 80m {0} 80.00001m {vdd} 80.75m {vdd} 80.75001m {0})
vr2sh3 r2sh3_s 0 pwl(0 {0} 32m {0} 32.00001m {vdd} 32.25m {vdd} 32.25001m {0} 48m {0} 48.00001m {vdd} 48.25m {vdd} 48.25001m {0} 64m {0} 64.00001m {vdd} 64.25m {vdd} 64.25001m {0} 80m {0} 80.00001m {vdd} 80.25m {vdd} 80.25001m {0})
vlow low_s 0 0

* kit buffers give the phases real edges
xb_samp samp samp_s VDD 0 sg13g2_buf_1
xb_nlinit nlinit nlinit_s VDD 0 sg13g2_buf_1
xb_cr2rst cr2rst cr2rst_s VDD 0 sg13g2_buf_1
xb_sel1_0 sel1_0 sel1_0_s VDD 0 sg13g2_buf_1
xb_sel1_n sel1_n sel1_n_s VDD 0 sg13g2_buf_1
xb_sel2_0 sel2_0 sel2_0_s VDD 0 sg13g2_buf_1
xb_sel2_n sel2_n sel2_n_s VDD 0 sg13g2_buf_1
xb_sh1 sh1 sh1_s VDD 0 sg13g2_buf_1
xb_sh2 sh2 sh2_s VDD 0 sg13g2_buf_1
xb_hold hold hold_s VDD 0 sg13g2_buf_1
xb_lclk lclk lclk_s VDD 0 sg13g2_buf_1
xb_flen flen flen_s VDD 0 sg13g2_buf_1
xb_r2sh3 r2sh3 r2sh3_s VDD 0 sg13g2_buf_1
xb_low low low_s VDD 0 sg13g2_buf_1

xdut e vref ib samp nlinit cr2rst low low low r2sh3 low
+ sel1_0 sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n
+ sel2_0 sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n
+ sh1 sh2 hold lclk flen cmp VDD 0 core

.save v(e) v(vref) v(xdut.nl) v(cmp) v(VDD)

.control
tran 2u 81m 0 20u

* E(i) at the end of integration, NL(i) after each share
meas tran e0 find v(e) at=15.25m
meas tran e1 find v(e) at=31.25m
meas tran e2 find v(e) at=47.25m
meas tran e3 find v(e) at=63.25m
meas tran e4 find v(e) at=79.25m
meas tran nl0 find v(xdut.nl) at=16.5m
meas tran nl1 find v(xdut.nl) at=32.5m
meas tran nl2 find v(xdut.nl) at=48.5m
meas tran nl3 find v(xdut.nl) at=64.5m
meas tran nl4 find v(xdut.nl) at=80.5m

* NL just before the next share, for the droop
meas tran nlend1 find v(xdut.nl) at=47.999m
meas tran nlend2 find v(xdut.nl) at=63.999m
meas tran nlend3 find v(xdut.nl) at=79.999m

* compare 1 must pick array 1, 2, 1, 2
meas tran pick1 find v(cmp) at=31.75m
meas tran pick2 find v(cmp) at=47.75m
meas tran pick3 find v(cmp) at=63.75m
meas tran pick4 find v(cmp) at=79.75m

meas tran vr0 find v(vref) at=1m
let e0 = e0 - vr0
let e1 = e1 - vr0
let e2 = e2 - vr0
let e3 = e3 - vr0
let e4 = e4 - vr0
let nl0 = nl0 - vr0
let nl1 = nl1 - vr0
let nl2 = nl2 - vr0
let nl3 = nl3 - vr0
let nl4 = nl4 - vr0
let nlend1 = nlend1 - vr0
let nlend2 = nlend2 - vr0
let nlend3 = nlend3 - vr0

let realized1 = (nl1 - nl0) / (e1 - nl0)
let realized2 = (nl2 - nl1) / (e2 - nl1)
let realized3 = (nl3 - nl2) / (e3 - nl2)
let realized4 = (nl4 - nl3) / (e4 - nl3)
let err1 = 100 * abs(realized1 / 0.05 - 1)
let err2 = 100 * abs(realized2 / 0.005 - 1)
let err3 = 100 * abs(realized3 / 0.005 - 1)
let err4 = 100 * abs(realized4 / 0.05 - 1)
let err_095_pct = max(err1, err4)
let err_0995_pct = max(err2, err3)

let droop1 = 1e6 * (nlend1 - nl1)
let droop2 = 1e6 * (nlend2 - nl2)
let droop3 = 1e6 * (nlend3 - nl3)
let droop_uv = droop1
if abs(droop2) gt abs(droop_uv)
  let droop_uv = droop2
end
if abs(droop3) gt abs(droop_uv)
  let droop_uv = droop3
end
meas tran supply find v(VDD) at=1m
let half = supply / 2
let pick_errors = (pick1 lt half) + (pick2 gt half) + (pick3 lt half) + (pick4 gt half)

echo "realized_1 = $&realized1"
echo "realized_2 = $&realized2"
echo "realized_3 = $&realized3"
echo "realized_4 = $&realized4"
echo "err_095_pct = $&err_095_pct"
echo "err_0995_pct = $&err_0995_pct"
echo "droop_uv = $&droop_uv"
echo "pick_errors = $&pick_errors"
.endc
.end
