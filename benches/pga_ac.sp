pga_ac: pga gain edges and loop gains with the squarer load

.param far=1
.include $ROOT/spice/pga.spice

Vdd vdd 0 {vdd}

* controls through kit buffers
Vfar far_in 0 {far*vdd}
Xfar far far_in vdd 0 sg13g2_buf_1
Vrst rst_in 0 0
Xrst rst rst_in vdd 0 sg13g2_buf_1
Vswap swap_in 0 0
Xswap swap swap_in vdd 0 sg13g2_buf_1

* bias from the bench reference, outputs for other blocks tied off
Iref vdd ibias 10n
Xbias ibias ib_pga vdd ib_sq vdd vdd 0 bias

* differential source, both inputs at mid-supply
Vinp src_p 0 dc {vdd/2} ac 0.5
Vinn src_n 0 dc {vdd/2} ac 0.5 180
Rinp src_p inp 10k
Rinn src_n inn 10k

* ota outputs (otap, otan) drive the feedback side (vop, von) through the probes
Xdut inp inn otap otan vop von vcm vcm_sense ib_pga rst far vdd 0 pga_loop
Vtian_p vop otap dc 0 ac 0
Itian_p 0 vop dc 0 ac 0
Vtian_n von otan dc 0 ac 0
Itian_n 0 von dc 0 ac 0

* squarer load, its summing node held at vref as the integrator holds it
Vref vref 0 0.2
Xsq vop von vcm vcm_sense vref vref ib_sq swap far vdd 0 squarer

.control
save v(vop) v(von) i(vtian_p) i(vtian_n)
op

* closed-loop gain edges, 3 dB below the mid-band maximum
ac dec 40 1 1meg
let gain_db = db(v(vop) - v(von))
let edge_db = vecmax(gain_db) - 3
meas ac f_hp_hz when gain_db = edge_db rise = 1
meas ac f_lp_hz when gain_db = edge_db fall = last
alter vinp acmag = 0
alter vinn acmag = 0

* differential loop, probes in antiphase
alter @vtian_p[acmag] = 1
alter @vtian_n[acmag] = 1
alter @vtian_n[acphase] = 180
ac dec 40 0.1 100meg
let vx = (v(vop) - v(von))/2
let ix = (i(vtian_p) - i(vtian_n))/2
wrdata pga_dm.v vx ix
alter @vtian_p[acmag] = 0
alter @vtian_n[acmag] = 0
alter @itian_p[acmag] = 1
alter @itian_n[acmag] = 1
alter @itian_n[acphase] = 180
ac dec 40 0.1 100meg
let vx = (v(vop) - v(von))/2
let ix = (i(vtian_p) - i(vtian_n))/2
wrdata pga_dm.i vx ix

* common-mode loop, probes in phase
alter @itian_p[acmag] = 0
alter @itian_n[acmag] = 0
alter @vtian_p[acmag] = 1
alter @vtian_n[acmag] = 1
alter @vtian_n[acphase] = 0
ac dec 40 0.1 100meg
let vx = (v(vop) + v(von))/2
let ix = (i(vtian_p) + i(vtian_n))/2
wrdata pga_cm.v vx ix
alter @vtian_p[acmag] = 0
alter @vtian_n[acmag] = 0
alter @itian_p[acmag] = 1
alter @itian_n[acmag] = 1
alter @itian_n[acphase] = 0
ac dec 40 0.1 100meg
let vx = (v(vop) + v(von))/2
let ix = (i(vtian_p) + i(vtian_n))/2
wrdata pga_cm.i vx ix
.endc

.end
