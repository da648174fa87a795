beta: realized 1-beta of both arrays at codes 0.95 and 0.995 over a 16 ms hold, NL at two levels
.param vr=0.2

vdd VDD 0 {vdd}

* E from a source, through an output resistance like the integrator's
re esrc e 100k
vvref vrefsrc 0 {vr}
rvref vrefsrc vref 10k

* ib: sink of the bias block
iref VDD ibdiode 10n
xbias_d ibdiode ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1
xbias_m ib ibdiode 0 0 sg13_lv_nmos w=1u l=4u ng=1

* E and the sequencer's phases in full frames. Frames 0 and 5 are INIT frames that preset NL to
* 300 mV and 20 mV above vref. At 300 mV, E - NL = +-300 mV: array 1 at 0.95, array 2 at 0.995,
* array 1 at 0.995, array 2 at 0.95. At 20 mV the same order with E about 300 mV above NL in every
* frame. TH = 8.
.include ../build/phases/beta_phases.inc
vlow low_s 0 0
xb_low low low_s VDD 0 sg13g2_buf_1

xdut e vref ib samp nlinit cr2rst low low low r2sh3 low
+ sel1_0 sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n sel1_n
+ sel2_0 sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n sel2_n
+ sh1 sh2 hold1 hold2 lclk flen cmp VDD 0 core

.save v(e) v(vref) v(xdut.nl) v(xdut.nlbus) v(xdut.xu1_0.u) v(xdut.xu2_0.u) v(sh1) v(sh2) v(lclk) v(cmp) v(VDD)

.control
tran 2u $&stop_at 0 20u

* E(i) at the sampling edge, NL(i) after each share, NL before the next share
meas tran e0 find v(e) at=$&e_at_0
meas tran e1 find v(e) at=$&e_at_1
meas tran e2 find v(e) at=$&e_at_2
meas tran e3 find v(e) at=$&e_at_3
meas tran e4 find v(e) at=$&e_at_4
meas tran e5 find v(e) at=$&e_at_5
meas tran e6 find v(e) at=$&e_at_6
meas tran e7 find v(e) at=$&e_at_7
meas tran e8 find v(e) at=$&e_at_8
meas tran e9 find v(e) at=$&e_at_9
meas tran nl0 find v(xdut.nl) at=$&nl_at_0
meas tran nl1 find v(xdut.nl) at=$&nl_at_1
meas tran nl2 find v(xdut.nl) at=$&nl_at_2
meas tran nl3 find v(xdut.nl) at=$&nl_at_3
meas tran nl4 find v(xdut.nl) at=$&nl_at_4
meas tran nl5 find v(xdut.nl) at=$&nl_at_5
meas tran nl6 find v(xdut.nl) at=$&nl_at_6
meas tran nl7 find v(xdut.nl) at=$&nl_at_7
meas tran nl8 find v(xdut.nl) at=$&nl_at_8
meas tran nl9 find v(xdut.nl) at=$&nl_at_9
meas tran nlend0 find v(xdut.nl) at=$&nlend_at_0
meas tran nlend1 find v(xdut.nl) at=$&nlend_at_1
meas tran nlend2 find v(xdut.nl) at=$&nlend_at_2
meas tran nlend3 find v(xdut.nl) at=$&nlend_at_3
meas tran nlend5 find v(xdut.nl) at=$&nlend_at_5
meas tran nlend6 find v(xdut.nl) at=$&nlend_at_6
meas tran nlend7 find v(xdut.nl) at=$&nlend_at_7
meas tran nlend8 find v(xdut.nl) at=$&nlend_at_8

* compare 1 must find E above NL in every frame but 2 and 4
meas tran pick1 find v(cmp) at=$&pick_at_1
meas tran pick2 find v(cmp) at=$&pick_at_2
meas tran pick3 find v(cmp) at=$&pick_at_3
meas tran pick4 find v(cmp) at=$&pick_at_4
meas tran pick6 find v(cmp) at=$&pick_at_6
meas tran pick7 find v(cmp) at=$&pick_at_7
meas tran pick8 find v(cmp) at=$&pick_at_8
meas tran pick9 find v(cmp) at=$&pick_at_9

* unit 0 against NL as the ten-unit shares end, at the falling edge of sh1 or sh2
meas tran unit1 find v(xdut.xu1_0.u) when v(sh1)=0.5 fall=2
meas tran link1 find v(xdut.nl) when v(sh1)=0.5 fall=2
meas tran unit4 find v(xdut.xu2_0.u) when v(sh2)=0.5 fall=3
meas tran link4 find v(xdut.nl) when v(sh2)=0.5 fall=3
meas tran unit6 find v(xdut.xu1_0.u) when v(sh1)=0.5 fall=4
meas tran link6 find v(xdut.nl) when v(sh1)=0.5 fall=4
meas tran unit9 find v(xdut.xu2_0.u) when v(sh2)=0.5 fall=5
meas tran link9 find v(xdut.nl) when v(sh2)=0.5 fall=5

* nlbus against NL as compare 2 starts, the second rising edge of lclk in each normal frame
meas tran bus1 find v(xdut.nlbus) when v(lclk)=0.5 rise=2
meas tran hold1 find v(xdut.nl) when v(lclk)=0.5 rise=2
meas tran bus2 find v(xdut.nlbus) when v(lclk)=0.5 rise=4
meas tran hold2 find v(xdut.nl) when v(lclk)=0.5 rise=4
meas tran bus3 find v(xdut.nlbus) when v(lclk)=0.5 rise=6
meas tran hold3 find v(xdut.nl) when v(lclk)=0.5 rise=6
meas tran bus4 find v(xdut.nlbus) when v(lclk)=0.5 rise=8
meas tran hold4 find v(xdut.nl) when v(lclk)=0.5 rise=8

meas tran vr0 find v(vref) at=1m
meas tran supply find v(VDD) at=1m
let half = supply / 2
let e0 = e0 - vr0
let e1 = e1 - vr0
let e2 = e2 - vr0
let e3 = e3 - vr0
let e4 = e4 - vr0
let e5 = e5 - vr0
let e6 = e6 - vr0
let e7 = e7 - vr0
let e8 = e8 - vr0
let e9 = e9 - vr0
let nl0 = nl0 - vr0
let nl1 = nl1 - vr0
let nl2 = nl2 - vr0
let nl3 = nl3 - vr0
let nl4 = nl4 - vr0
let nl5 = nl5 - vr0
let nl6 = nl6 - vr0
let nl7 = nl7 - vr0
let nl8 = nl8 - vr0
let nl9 = nl9 - vr0

let realized1 = (nl1 - nl0) / (e1 - nl0)
let err1 = 100 * abs(realized1 / 0.05 - 1)
let realized2 = (nl2 - nl1) / (e2 - nl1)
let err2 = 100 * abs(realized2 / 0.005 - 1)
let realized3 = (nl3 - nl2) / (e3 - nl2)
let err3 = 100 * abs(realized3 / 0.005 - 1)
let realized4 = (nl4 - nl3) / (e4 - nl3)
let err4 = 100 * abs(realized4 / 0.05 - 1)
let realized6 = (nl6 - nl5) / (e6 - nl5)
let err6 = 100 * abs(realized6 / 0.05 - 1)
let realized7 = (nl7 - nl6) / (e7 - nl6)
let err7 = 100 * abs(realized7 / 0.005 - 1)
let realized8 = (nl8 - nl7) / (e8 - nl7)
let err8 = 100 * abs(realized8 / 0.005 - 1)
let realized9 = (nl9 - nl8) / (e9 - nl8)
let err9 = 100 * abs(realized9 / 0.05 - 1)
let err_095_high_pct = max(err1, err4)
let err_0995_high_pct = max(err2, err3)
let err_095_low_pct = max(err6, err9)
let err_0995_low_pct = max(err7, err8)
let err_095_pct = max(err_095_high_pct, err_095_low_pct)
let err_0995_pct = max(err_0995_high_pct, err_0995_low_pct)

* worst NL drift over a hold
let droop_uv = 0
let droop = 1e6 * (nlend0 - vr0 - nl0)
if abs(droop) gt abs(droop_uv)
  let droop_uv = droop
end
let droop = 1e6 * (nlend1 - vr0 - nl1)
if abs(droop) gt abs(droop_uv)
  let droop_uv = droop
end
let droop = 1e6 * (nlend2 - vr0 - nl2)
if abs(droop) gt abs(droop_uv)
  let droop_uv = droop
end
let droop = 1e6 * (nlend3 - vr0 - nl3)
if abs(droop) gt abs(droop_uv)
  let droop_uv = droop
end
let droop = 1e6 * (nlend5 - vr0 - nl5)
if abs(droop) gt abs(droop_uv)
  let droop_uv = droop
end
let droop = 1e6 * (nlend6 - vr0 - nl6)
if abs(droop) gt abs(droop_uv)
  let droop_uv = droop
end
let droop = 1e6 * (nlend7 - vr0 - nl7)
if abs(droop) gt abs(droop_uv)
  let droop_uv = droop
end
let droop = 1e6 * (nlend8 - vr0 - nl8)
if abs(droop) gt abs(droop_uv)
  let droop_uv = droop
end

* share residual of the ten-unit frames, in % of E - NL before the share
let residual1 = 100 * (unit1 - link1) / (e1 - nl0)
let residual4 = 100 * (unit4 - link4) / (e4 - nl3)
let residual6 = 100 * (unit6 - link6) / (e6 - nl5)
let residual9 = 100 * (unit9 - link9) / (e9 - nl8)
let residual_pct = residual1
if abs(residual4) gt abs(residual_pct)
  let residual_pct = residual4
end
if abs(residual6) gt abs(residual_pct)
  let residual_pct = residual6
end
if abs(residual9) gt abs(residual_pct)
  let residual_pct = residual9
end

* nlbus - nl at compare 2 of frames 1 to 4
let bus_nl1 = 1e3 * (bus1 - hold1)
let bus_nl2 = 1e3 * (bus2 - hold2)
let bus_nl3 = 1e3 * (bus3 - hold3)
let bus_nl4 = 1e3 * (bus4 - hold4)

let pick_errors = (pick1 lt half) + (pick2 gt half) + (pick3 lt half) + (pick4 gt half) + (pick6 lt half) + (pick7 lt half) + (pick8 lt half) + (pick9 lt half)

echo "realized_1 = $&realized1"
echo "realized_2 = $&realized2"
echo "realized_3 = $&realized3"
echo "realized_4 = $&realized4"
echo "realized_6 = $&realized6"
echo "realized_7 = $&realized7"
echo "realized_8 = $&realized8"
echo "realized_9 = $&realized9"
echo "err_095_high_pct = $&err_095_high_pct"
echo "err_0995_high_pct = $&err_0995_high_pct"
echo "err_095_low_pct = $&err_095_low_pct"
echo "err_0995_low_pct = $&err_0995_low_pct"
echo "err_095_pct = $&err_095_pct"
echo "err_0995_pct = $&err_0995_pct"
echo "droop_uv = $&droop_uv"
echo "residual_1_pct = $&residual1"
echo "residual_4_pct = $&residual4"
echo "residual_6_pct = $&residual6"
echo "residual_9_pct = $&residual9"
echo "residual_pct = $&residual_pct"
echo "nlbus_nl_1_mv = $&bus_nl1"
echo "nlbus_nl_2_mv = $&bus_nl2"
echo "nlbus_nl_3_mv = $&bus_nl3"
echo "nlbus_nl_4_mv = $&bus_nl4"
echo "pick_errors = $&pick_errors"
.endc
.end
