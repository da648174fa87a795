hold: C_r1 of the drawn core at compare 2, against the sampled E
.param vr=0.2 preset=0.02

vdd VDD 0 {vdd}

* E 2 mV above the INIT level in the first frame
.include ../benches/core_phases.inc

.save v(e) v(xdut.sbus)

* the first frame of the floor bench after its INIT frame
.control
let at_sample = frame_start + sample_at
let at_compare = frame_start + compare_at
let stop = at_compare + 60u
tran 1u $&stop 0 10u
meas tran es find v(e) at=$&at_sample
meas tran vf find v(xdut.sbus) at=$&at_compare
if length(es) eq 1 and length(vf) eq 1
  let cr1_hold_mv = 1000 * (vf - es)
  echo "cr1_hold_mv = $&cr1_hold_mv"
else
  echo "hold: a measure failed"
  quit 1
end
.endc
.end
