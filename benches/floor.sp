floor: compare-2 floor of latch and buffer together, and the C_r1 hold, NL near and far above vref
.param vr=0.2 preset=0.02

vdd VDD 0 {vdd}

* E steps 2 mV a frame, from 2 mV above the INIT level
ve esrc 0 pwl(0 {vr+preset} 2.5m {vr+preset}
+ 2.50001m {vr+preset+0.002} 4.5m {vr+preset+0.002} 4.50001m {vr+preset+0.004} 6.5m {vr+preset+0.004}
+ 6.50001m {vr+preset+0.006} 8.5m {vr+preset+0.006} 8.50001m {vr+preset+0.008} 10.5m {vr+preset+0.008}
+ 10.50001m {vr+preset+0.010} 12.5m {vr+preset+0.010} 12.50001m {vr+preset+0.012} 14.5m {vr+preset+0.012}
+ 14.50001m {vr+preset+0.014} 16.5m {vr+preset+0.014} 16.50001m {vr+preset+0.016} 18.5m {vr+preset+0.016}
+ 18.50001m {vr+preset+0.018} 20.5m {vr+preset+0.018} 20.50001m {vr+preset+0.020} 22.5m {vr+preset+0.020}
+ 22.50001m {vr+preset+0.022} 24.5m {vr+preset+0.022} 24.50001m {vr+preset+0.024} 26.5m {vr+preset+0.024}
+ 26.50001m {vr+preset+0.026} 28.5m {vr+preset+0.026})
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

.save v(e) v(xdut.nl) v(xdut.sbus) v(cmp) v(VDD)

.control
foreach preset 0.02 0.3
  alterparam preset=$preset
  reset
  tran 1u 28.5m 0 10u

  * V_F - NL before each compare 2, the decision after it, the C_r1 drift since the sampling edge
  meas tran supply find v(VDD) at=1m
  let frames = 13
  let over = vector(frames)
  let flag = vector(frames)
  let drift = vector(frames)
  let k = 0
  while k lt frames
    let start = 2.5e-3 + 2e-3 * k
    let at_sample = start + 0.24e-3
    let at_compare = start + 1.74e-3
    let at_decision = start + 1.99e-3
    meas tran vf find v(xdut.sbus) at=$&at_compare
    meas tran nl find v(xdut.nl) at=$&at_compare
    meas tran es find v(e) at=$&at_sample
    meas tran decision find v(cmp) at=$&at_decision
    let over[k] = vf - nl
    let flag[k] = decision gt supply / 2
    let drift[k] = vf - es
    let k = k + 1
  end

  * one step from 0 to 1, or no figure
  let steps = 0
  let rising = -1
  let k = 1
  while k lt frames
    if flag[k] ne flag[k - 1]
      let steps = steps + 1
      let rising = k
    end
    let k = k + 1
  end
  if steps eq 1 and flag[0] eq 0
    let floor_mv = 500 * (over[rising - 1] + over[rising])
    echo "floor_mv = $&floor_mv"
  else
    echo "floor: no single flip from 0 to 1 at NL $preset V above vref ($&steps changes)"
    quit 1
  end
  let cr1_hold_mv = 1000 * drift[0]
  let k = 1
  while k lt frames
    if abs(drift[k]) gt abs(cr1_hold_mv / 1000)
      let cr1_hold_mv = 1000 * drift[k]
    end
    let k = k + 1
  end
  if $preset lt 0.1
    echo "cr1_hold_mv = $&cr1_hold_mv"
  else
    echo "cr1_hold_high_mv = $&cr1_hold_mv"
  end
end
.endc
.end
