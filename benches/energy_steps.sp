energy steps: pga, squarer, integrator and bias at full scale, -6, -12, -18 dBFS and zero
.include ../spice/pga.spice
.include ../build/xschem/squarer.spice
.include ../spice/integrator.spice
.include ../build/xschem/bias.spice
.param far=1

* supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 10n
cibias ibias 0 1p
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* 1 kHz input, 80 mV peak differential at the pga output in both ranges
* each step starts at a zero crossing and subtracts part of the amplitude, so one frame carries one level
vp0 p0 0 0.6
vp1 p1 p0 sin(0 {0.04/(1+3*far)} 1k 0 0 0)
vp2 p2 p1 sin(0 {-0.02/(1+3*far)} 1k 18m 0 0)
vp3 p3 p2 sin(0 {-0.01/(1+3*far)} 1k 34m 0 0)
vp4 p4 p3 sin(0 {-0.005/(1+3*far)} 1k 50m 0 0)
vp5 p5 p4 sin(0 {-0.005/(1+3*far)} 1k 66m 0 0)
vn0 n0 0 0.6
vn1 n1 n0 sin(0 {-0.04/(1+3*far)} 1k 0 0 0)
vn2 n2 n1 sin(0 {0.02/(1+3*far)} 1k 18m 0 0)
vn3 n3 n2 sin(0 {0.01/(1+3*far)} 1k 34m 0 0)
vn4 n4 n3 sin(0 {0.005/(1+3*far)} 1k 50m 0 0)
vn5 n5 n4 sin(0 {0.005/(1+3*far)} 1k 66m 0 0)
rinp p5 inp 1k
rinn n5 inn 1k

* sequencer outputs through kit buffers
* 2 ms of reset, then five frames from 2 ms, each with the integrator reset for its first 250 us
* and swap high from 7.25 ms to its end
* the buffer inputs switch in 10 ns, because slow ramps through the buffer threshold stop the time step
vpgarst pgarstx 0 pwl(0 {vdd} 2m {vdd} 2.00001m 0)
vrst rstx 0 pwl(0 {vdd} 2.25m {vdd} 2.25001m 0
+ 18m 0 18.00001m {vdd} 18.25m {vdd} 18.25001m 0
+ 34m 0 34.00001m {vdd} 34.25m {vdd} 34.25001m 0
+ 50m 0 50.00001m {vdd} 50.25m {vdd} 50.25001m 0
+ 66m 0 66.00001m {vdd} 66.25m {vdd} 66.25001m 0)
vswap swapx 0 pwl(0 0 9.25m 0 9.25001m {vdd}
+ 18m {vdd} 18.00001m 0 25.25m 0 25.25001m {vdd}
+ 34m {vdd} 34.00001m 0 41.25m 0 41.25001m {vdd}
+ 50m {vdd} 50.00001m 0 57.25m 0 57.25001m {vdd}
+ 66m {vdd} 66.00001m 0 73.25m 0 73.25001m {vdd})
vfar farx 0 {far*vdd}
xbpgarst pgarst pgarstx vdd 0 sg13g2_buf_1
xbrst rst rstx vdd 0 sg13g2_buf_1
xbswap swap swapx vdd 0 sg13g2_buf_1
xbfar farc farx vdd 0 sg13g2_buf_1

.include energy_path.inc

.save v(e) v(vref)
.control
tran 5u 80.3m
let ev = v(e) - v(vref)
meas tran e0 find ev at=16.25m
meas tran e1 find ev at=32.25m
meas tran e2 find ev at=48.25m
meas tran e3 find ev at=64.25m
meas tran e4 find ev at=80.25m
let r1 = e0/e1
let r2 = e1/e2
let r3 = e2/e3
let ratio_min = r1
let ratio_max = r1
if r2 < ratio_min
  let ratio_min = r2
end
if r3 < ratio_min
  let ratio_min = r3
end
if r2 > ratio_max
  let ratio_max = r2
end
if r3 > ratio_max
  let ratio_max = r3
end
let zero_mv = 1000*e4
let fs_mv = 1000*e0
let m6_mv = 1000*e1
let m12_mv = 1000*e2
let m18_mv = 1000*e3
echo "e_ratio_min = $&ratio_min"
echo "e_ratio_max = $&ratio_max"
echo "e_zero_mv = $&zero_mv"
echo "e_fs_mv = $&fs_mv"
echo "e_m6_mv = $&m6_mv"
echo "e_m12_mv = $&m12_mv"
echo "e_m18_mv = $&m18_mv"
.endc
