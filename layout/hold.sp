hold: C_r1 of the drawn core 1.5 ms after the sampling edge, against the sampled E
.param vr=0.2 preset=0.02

vdd VDD 0 {vdd}

* E 2 mV above the INIT level from 2.5 ms
ve esrc 0 pwl(0 {vr+preset} 2.5m {vr+preset} 2.50001m {vr+preset+0.002})
.include ../benches/core_phases.inc

.save v(e) v(xdut.sbus)

* one frame of the floor bench after its INIT frame: S opens at 2.75 ms, compare 2 at 4.25 ms
.control
tran 1u 4.3m 0 10u
meas tran es find v(e) at=2.74m
meas tran vf find v(xdut.sbus) at=4.24m
if length(es) eq 1 and length(vf) eq 1
  let cr1_hold_mv = 1000 * (vf - es)
  echo "cr1_hold_mv = $&cr1_hold_mv"
else
  echo "hold: a measure failed"
  quit 1
end
.endc
.end
