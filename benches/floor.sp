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
.include core_phases.inc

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
