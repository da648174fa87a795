pga_ac: pga gain edges and loop gains with the squarer load

.param far=1
.include $ROOT/spice/pga.spice

* supply and inputs ramp from 0 V in the start-up transient; their dc values serve the ac runs
Vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})

* controls through kit buffers
Vfar far_in 0 dc {far*vdd} pwl(0 0 100u {far*vdd})
Xfar far far_in vdd 0 sg13g2_buf_1
Vrst rst_in 0 0
Xrst rst rst_in vdd 0 sg13g2_buf_1
Vswap swap_in 0 0
Xswap swap swap_in vdd 0 sg13g2_buf_1

* bias from the bench reference, outputs for other blocks tied off
Iref vdd ibias 10n
Xbias ibias ib_pga vdd ib_sq vdd vdd 0 bias

* differential source, both inputs at mid-supply
Vinp src_p 0 dc {vdd/2} pwl(0 0 100u {vdd/2}) ac 0.5
Vinn src_n 0 dc {vdd/2} pwl(0 0 100u {vdd/2}) ac 0.5 180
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

* node sets, filled from the start-up transient
.param ns_vop=0 ns_von=0 ns_vcm=0 ns_vcm_sense=0 ns_sump=0 ns_sumn=0 ns_x1=0 ns_x2=0 ns_cm=0
.nodeset v(vop)={ns_vop} v(von)={ns_von} v(vcm)={ns_vcm} v(vcm_sense)={ns_vcm_sense}
+ v(xdut.sump)={ns_sump} v(xdut.sumn)={ns_sumn} v(xdut.xota.x1)={ns_x1} v(xdut.xota.x2)={ns_x2}
+ v(xdut.xota.cm)={ns_cm}

.control
* The common-mode loop has a second dc solution that a plain op can find, so
* the ac runs start from the state that a power-up from 0 V reaches.
save v(vop) v(von) v(vcm) v(vcm_sense) v(xdut.sump) v(xdut.sumn) v(xdut.xota.x1) v(xdut.xota.x2) v(xdut.xota.cm)
* the start-up needs abstol 1e-14 at slow_cold, and the op then fails to converge with it
option abstol=1e-14
tran 2u 10m
meas tran end_vop find v(vop) at=10m
meas tran end_von find v(von) at=10m
meas tran end_vcm find v(vcm) at=10m
meas tran end_vcm_sense find v(vcm_sense) at=10m
meas tran end_sump find v(xdut.sump) at=10m
meas tran end_sumn find v(xdut.sumn) at=10m
meas tran end_x1 find v(xdut.xota.x1) at=10m
meas tran end_x2 find v(xdut.xota.x2) at=10m
meas tran end_cm find v(xdut.xota.cm) at=10m
set powerup_vop = $&end_vop
set powerup_vcm = $&end_vcm
alterparam ns_vop = $&end_vop
alterparam ns_von = $&end_von
alterparam ns_vcm = $&end_vcm
alterparam ns_vcm_sense = $&end_vcm_sense
alterparam ns_sump = $&end_sump
alterparam ns_sumn = $&end_sumn
alterparam ns_x1 = $&end_x1
alterparam ns_x2 = $&end_x2
alterparam ns_cm = $&end_cm
reset
option abstol=1e-12

* the ac runs go ahead only at the power-up state
save v(vop) v(von) v(vcm) i(vtian_p) i(vtian_n)
op
let op_shift_mv = 1e3*max(abs(v(vop) - $powerup_vop), abs(v(vcm) - $powerup_vcm))
if op_shift_mv > 5
  echo "pga_ac: the operating point lies $&op_shift_mv mV from the power-up state; no ac run"
  quit
end
print op_shift_mv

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
