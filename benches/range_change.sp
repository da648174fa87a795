rolvad range_change: FAR toggled both ways in steady noise, input dc at 0 V or at the supply
.param incm=0 b1code=9 b2code=0 thcode=8
.include ../spice/rolvad.spice
* noise and bursts as a B source of fixed tones, so the stimulus sets no transient breakpoints
.include ../tests/cases/range_input.spice

* supplies and references, ramped with RSTN low as at power-up
vvdd vdd 0 pwl(0 0 100u {vdd})
vvref vref 0 pwl(0 0 100u 0.2)
ibias vdd ibias 10n

* microphone at a fixed level, so E moves 16 times with the range
* the sides sit 50 mV apart at the chosen rail and ramp with the supply
vcommon_p common_p 0 pwl(0 0 100u {incm*vdd + (1-incm)*0.05})
vcommon_n common_n 0 pwl(0 0 100u {incm*(vdd-0.05)})
eplus splus common_p signal 0 0.5
eminus sminus common_n signal 0 -0.5
rplus splus inp 1k
rminus sminus inn 1k

* clock, reset and codes
vclk clocks 0 pulse(0 {vdd} 0 1u 1u 249u 500u)
rclk clocks clk 1k
vrst resets 0 pwl(0 0 3.75m 0 3.751m {vdd})
rrst resets rstn 1k

* near-field INIT frame 0; far-field from frame 1 (blank) to frame 4; near-field again from frame 5 (blank)
vfar fars 0 pwl(0 0 12m 0 12.001m {vdd} 76m {vdd} 76.001m 0)
rfar fars far_pin 1k
.include code_pins.inc

xdut vdd 0 inp inn ibias vref clk rstn far_pin b1_3 b1_2 b1_1 b1_0 b2_3 b2_2 b2_1 b2_0
+ th_4 th_3 th_2 th_1 th_0 flag rolvad
cflag flag 0 50f

* frame k starts at 4.5 ms + 16 ms k; E is read at the end of integration, NL
* after the share, and FLAG once the next frame has begun
.option abstol=1e-14
* ngspice's gmin, 1 pS across each device by default, drains the 10 pF NL node by about 0.2 pA (60 uV/ms)
.option gmin=1e-15
* every source rises from 0 V with the supply, so the run starts from 0 V (uic) rather than from an operating
* point that ngspice reaches only through its transient fallback, after about a minute of failed stepping
.tran 10u 148.8m uic
.save v(xdut.e) v(xdut.xcore.nl) v(flag)
.meas tran e_end0 find v(xdut.e) at=18.74m
.meas tran nl_end0 find v(xdut.xcore.nl) at=19.9m
.meas tran e_end1 find v(xdut.e) at=34.74m
.meas tran nl_end1 find v(xdut.xcore.nl) at=35.9m
.meas tran flag_v1 find v(flag) at=36.7m
.meas tran e_end2 find v(xdut.e) at=50.74m
.meas tran nl_end2 find v(xdut.xcore.nl) at=51.9m
.meas tran flag_v2 find v(flag) at=52.7m
.meas tran e_end3 find v(xdut.e) at=66.74m
.meas tran nl_end3 find v(xdut.xcore.nl) at=67.9m
.meas tran flag_v3 find v(flag) at=68.7m
.meas tran e_end4 find v(xdut.e) at=82.74m
.meas tran nl_end4 find v(xdut.xcore.nl) at=83.9m
.meas tran flag_v4 find v(flag) at=84.7m
.meas tran e_end5 find v(xdut.e) at=98.74m
.meas tran nl_end5 find v(xdut.xcore.nl) at=99.9m
.meas tran flag_v5 find v(flag) at=100.7m
.meas tran e_end6 find v(xdut.e) at=114.74m
.meas tran nl_end6 find v(xdut.xcore.nl) at=115.9m
.meas tran flag_v6 find v(flag) at=116.7m
.meas tran e_end7 find v(xdut.e) at=130.74m
.meas tran nl_end7 find v(xdut.xcore.nl) at=131.9m
.meas tran flag_v7 find v(flag) at=132.7m
.meas tran e_end8 find v(xdut.e) at=146.74m
.meas tran nl_end8 find v(xdut.xcore.nl) at=147.9m
.meas tran flag_v8 find v(flag) at=148.7m
.meas tran E0 param='e_end0-0.2'
.meas tran NL0 param='nl_end0-0.2'
.meas tran E2 param='e_end2-0.2'
.meas tran NL2 param='nl_end2-0.2'
.meas tran E3 param='e_end3-0.2'
.meas tran NL3 param='nl_end3-0.2'
.meas tran E4 param='e_end4-0.2'
.meas tran NL4 param='nl_end4-0.2'
.meas tran E6 param='e_end6-0.2'
.meas tran NL6 param='nl_end6-0.2'
.meas tran E7 param='e_end7-0.2'
.meas tran NL7 param='nl_end7-0.2'
.meas tran E8 param='e_end8-0.2'
.meas tran NL8 param='nl_end8-0.2'
.meas tran vdd_v param='vdd'
.end
