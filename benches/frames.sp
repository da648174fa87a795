rolvad frames: INIT frame, then four frames of noise, burst, burst, noise
.param far=1 b1code=9 b2code=0 thcode=8
.include ../spice/rolvad.spice
* noise and bursts as a B source of fixed tones, so the stimulus sets no transient breakpoints
.include ../tests/cases/frames_input.spice

* supplies and references
* the supply, the reference and every pin ramp up with RSTN low, as at power-up
vvdd vdd 0 pwl(0 0 100u {vdd})
vvref vref 0 pwl(0 0 100u 0.2)
ibias vdd ibias 10n

* microphone: near-field four times the far-field level, 1 k each side
* the sides sit 50 mV apart about 0.6 V, the widest the inputs allow, so a range
* switch that moves after the PGA reset would show in NL0
vcommon_p common_p 0 pwl(0 0 100u 0.625)
vcommon_n common_n 0 pwl(0 0 100u 0.575)
eplus splus common_p signal 0 {0.5*(4-3*far)}
eminus sminus common_n signal 0 {-0.5*(4-3*far)}
rplus splus inp 1k
rminus sminus inn 1k

* clock, reset and codes
vclk clocks 0 pulse(0 {vdd} 0 1u 1u 249u 500u)
rclk clocks clk 1k
vrst resets 0 pwl(0 0 3.75m 0 3.751m {vdd})
rrst resets rstn 1k
vfar far_pin 0 pwl(0 0 100u {far*vdd})
.include code_pins.inc

xdut vdd 0 inp inn ibias vref clk rstn far_pin b1_3 b1_2 b1_1 b1_0 b2_3 b2_2 b2_1 b2_0
+ th_4 th_3 th_2 th_1 th_0 flag rolvad
cflag flag 0 50f

* frames start 4.5 ms + 16 ms k after the reset release (k = 0 is INIT);
* integration ends 14.25 ms into a frame, the share ends at 15.25 ms, and FLAG is taken as the next frame begins
* the default abstol of 1 pA lets slow_cold stop 1 ms after the ramp
.option abstol=1e-14
* ngspice's gmin, 1 pS across each device by default, drains the 10 pF NL node by about 0.2 pA (60 uV/ms)
.option gmin=1e-15
* every source rises from 0 V with the supply, so the run starts from 0 V (uic) rather than from an operating
* point that ngspice reaches only through its transient fallback, after about a minute of failed stepping
* the waveform is written for the datasheet; the run quits in its control block, because ngspice in batch
* mode evaluates the .meas lines once more at the end and then fails every param measure
.control
tran 10u 84.8m uic
wrdata frames_wave.txt v(xdut.e) v(xdut.xcore.nl) v(flag)
quit
.endc
.save v(xdut.e) v(xdut.xcore.nl) v(xdut.xcore.sbus) v(flag) i(vvdd) i(vvref)
.meas tran e_end0 find v(xdut.e) at=18.74m
.meas tran nl_end0 find v(xdut.xcore.nl) at=19.9m
.meas tran E0 param='e_end0-0.2'
.meas tran NL0 param='nl_end0-0.2'
.meas tran e_end1 find v(xdut.e) at=34.74m
.meas tran nl_end1 find v(xdut.xcore.nl) at=35.9m
.meas tran E1 param='e_end1-0.2'
.meas tran NL1 param='nl_end1-0.2'
.meas tran flag_v1 find v(flag) at=36.7m
.meas tran e_end2 find v(xdut.e) at=50.74m
.meas tran nl_end2 find v(xdut.xcore.nl) at=51.9m
.meas tran E2 param='e_end2-0.2'
.meas tran NL2 param='nl_end2-0.2'
.meas tran flag_v2 find v(flag) at=52.7m
.meas tran e_end3 find v(xdut.e) at=66.74m
.meas tran nl_end3 find v(xdut.xcore.nl) at=67.9m
.meas tran E3 param='e_end3-0.2'
.meas tran NL3 param='nl_end3-0.2'
.meas tran flag_v3 find v(flag) at=68.7m
.meas tran e_end4 find v(xdut.e) at=82.74m
.meas tran nl_end4 find v(xdut.xcore.nl) at=83.9m
.meas tran E4 param='e_end4-0.2'
.meas tran NL4 param='nl_end4-0.2'
.meas tran flag_v4 find v(flag) at=84.7m
.meas tran b1_code param='b1code'
.meas tran b2_code param='b2code'
.meas tran th_code param='thcode'
.meas tran vdd_v param='vdd'

* C_r1 against the sampled E in each normal frame: its drift from the sampling edge to the share,
* and from the share to compare 2 referred to E through the ratio; the share's own step is left out
.meas tran cr1_pre1 find v(xdut.xcore.sbus) at=35.49m
.meas tran cr1_post1 find v(xdut.xcore.sbus) at=35.76m
.meas tran cr1_cmp1 find v(xdut.xcore.sbus) at=35.99m
.meas tran cr1_hold1 param='1e3*(cr1_pre1-e_end1+(cr1_cmp1-cr1_post1)*(8+thcode)/8)'
.meas tran cr1_pre2 find v(xdut.xcore.sbus) at=51.49m
.meas tran cr1_post2 find v(xdut.xcore.sbus) at=51.76m
.meas tran cr1_cmp2 find v(xdut.xcore.sbus) at=51.99m
.meas tran cr1_hold2 param='1e3*(cr1_pre2-e_end2+(cr1_cmp2-cr1_post2)*(8+thcode)/8)'
.meas tran cr1_pre3 find v(xdut.xcore.sbus) at=67.49m
.meas tran cr1_post3 find v(xdut.xcore.sbus) at=67.76m
.meas tran cr1_cmp3 find v(xdut.xcore.sbus) at=67.99m
.meas tran cr1_hold3 param='1e3*(cr1_pre3-e_end3+(cr1_cmp3-cr1_post3)*(8+thcode)/8)'
.meas tran cr1_pre4 find v(xdut.xcore.sbus) at=83.49m
.meas tran cr1_post4 find v(xdut.xcore.sbus) at=83.76m
.meas tran cr1_cmp4 find v(xdut.xcore.sbus) at=83.99m
.meas tran cr1_hold4 param='1e3*(cr1_pre4-e_end4+(cr1_cmp4-cr1_post4)*(8+thcode)/8)'

* supply power over the last frame, reference current and VREF included
.meas tran i_vdd avg i(vvdd) from=68.5m to=84.5m
.meas tran i_vref avg i(vvref) from=68.5m to=84.5m
.meas tran p_uw param='(-i_vdd*vdd + abs(i_vref)*0.2)*1e6'
.end
