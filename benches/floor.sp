floor: compare-2 floor of latch and buffer together, and the C_r1 hold, NL near and far above vref
.param vr=0.2 preset=0.02

vdd VDD 0 {vdd}

* E steps 2 mV a frame, from 2 mV above the INIT level
.include core_phases.inc

.save v(e) v(xdut.nl) v(xdut.sbus) v(cmp) v(VDD)

.control
foreach preset 0.02 0.3
  alterparam preset=$preset
  reset
  tran 1u $&stop_at 0 10u

  * V_F - NL before each compare 2, the decision after it, the C_r1 drift since the sampling edge
  meas tran supply find v(VDD) at=1m
  let over = vector(frames)
  let flag = vector(frames)
  let drift = vector(frames)
  let k = 0
  while k lt frames
    let start = frame_start + frame_length * k
    let at_sample = start + sample_at
    let at_compare = start + compare_at
    let at_decision = start + decision_at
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
