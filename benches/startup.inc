.include ../spice/rolvad.spice

vvdd vdd 0 pwl(0 0 100u {vdd})
vvref vref 0 0.2
ibias vdd ibias 10n

* input common mode
vcommon common 0 pwl(0 0 100u {incm*vdd})
rplus common inp 1k
rminus common inn 1k

vclk clocks 0 pulse(0 {vdd} 0 1u 1u 249u 500u)
rclk clocks clk 1k
rrst 0 rstn 1k
rfar vdd far_pin 1k
rcode vdd codes 1k

xdut vdd 0 inp inn ibias vref clk rstn far_pin codes codes 0 0 0 0 0 0
+ 0 codes 0 0 0 flag rolvad
cflag flag 0 50f

* the default abstol of 1 pA lets slow_cold stop 1 ms after the ramp
.option abstol=1e-14
.tran 5u 6m
.save v(xdut.vop) v(xdut.von) v(xdut.vcm) v(xdut.e) v(xdut.xcore.nlh) v(vref)

.control
run
let pga = (v(xdut.vop) + v(xdut.von))/2 - v(xdut.vcm)
let integrator = v(xdut.e) - v(vref)
let buffer = v(xdut.xcore.nlh) - v(vref)
wrdata startup.txt pga integrator buffer
.endc
