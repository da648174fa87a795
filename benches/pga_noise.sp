pga_noise: pga input-referred noise, 300 Hz to 6.8 kHz

.param far=1

* supply and inputs ramp from 0 V in the start-up transient; their dc values serve the noise run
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

* one differential source so the noise is referred to it
* the source resistors are noiseless, so only the pga is counted
Vmid src_n 0 dc {vdd/2} pwl(0 0 100u {vdd/2})
Vdiff src_p src_n dc 0 ac 1
Rinp src_p inp 10k noisy=0
Rinn src_n inn 10k noisy=0

Xdut inp inn vop von vcm vcm_sense ib_pga rst far vdd 0 pga

* squarer load, its summing node held at vref as the integrator holds it
Vref vref 0 0.2
Xsq vop von vcm vcm_sense vref vref ib_sq swap far vdd 0 squarer

* node sets, filled from the start-up transient
.param ns_vop=0 ns_von=0 ns_vcm=0 ns_vcm_sense=0 ns_sump=0 ns_sumn=0 ns_x1=0 ns_x2=0 ns_cm=0
.nodeset v(vop)={ns_vop} v(von)={ns_von} v(vcm)={ns_vcm} v(vcm_sense)={ns_vcm_sense}
+ v(xdut.xloop.sump)={ns_sump} v(xdut.xloop.sumn)={ns_sumn} v(xdut.xloop.xota.x1)={ns_x1}
+ v(xdut.xloop.xota.x2)={ns_x2} v(xdut.xloop.xota.cm)={ns_cm}

.control
* the operating point is the one a power-up from 0 V reaches, as in pga_ac
save v(vop) v(von) v(vcm) v(vcm_sense) v(xdut.xloop.sump) v(xdut.xloop.sumn) v(xdut.xloop.xota.x1) v(xdut.xloop.xota.x2) v(xdut.xloop.xota.cm)
option abstol=1e-14
tran 2u 10m
meas tran end_vop find v(vop) at=10m
meas tran end_von find v(von) at=10m
meas tran end_vcm find v(vcm) at=10m
meas tran end_vcm_sense find v(vcm_sense) at=10m
meas tran end_sump find v(xdut.xloop.sump) at=10m
meas tran end_sumn find v(xdut.xloop.sumn) at=10m
meas tran end_x1 find v(xdut.xloop.xota.x1) at=10m
meas tran end_x2 find v(xdut.xloop.xota.x2) at=10m
meas tran end_cm find v(xdut.xloop.xota.cm) at=10m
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

save all
op
let op_shift_mv = 1e3*max(abs(v(vop) - $powerup_vop), abs(v(vcm) - $powerup_vcm))
if op_shift_mv > 5
  echo "pga_noise: the operating point lies $&op_shift_mv mV from the power-up state; no noise run"
  quit
end
print op_shift_mv
noise v(vop, von) vdiff dec 40 300 6.8k 1
let vn_in_uv = inoise_total*1e6
echo "vn_in_uv = $&vn_in_uv"

* pseudo-resistor share, every device of both cells
* the per-device totals of the integrated plot cannot be read by name,
* so the spectra are referred to the input and integrated here
setplot noise1
let pr_sq = 0*frequency
let pr_sq = pr_sq + onoise_n.xdut.xloop.xprp.xm1.nsg13_lv_pmos^2
let pr_sq = pr_sq + onoise_n.xdut.xloop.xprp.xm2.nsg13_lv_nmos^2
let pr_sq = pr_sq + onoise_n.xdut.xloop.xprp.xm3.nsg13_lv_nmos^2
let pr_sq = pr_sq + onoise_n.xdut.xloop.xprn.xm1.nsg13_lv_pmos^2
let pr_sq = pr_sq + onoise_n.xdut.xloop.xprn.xm2.nsg13_lv_nmos^2
let pr_sq = pr_sq + onoise_n.xdut.xloop.xprn.xm3.nsg13_lv_nmos^2
let input_sq = pr_sq*(inoise_spectrum/onoise_spectrum)^2
let points = length(frequency)
let step = real(frequency[1,points-1]) - real(frequency[0,points-2])
let area = mean(step*(input_sq[1,points-1] + input_sq[0,points-2])/2)*(points - 1)
let vn_pr_uv = sqrt(area)*1e6
echo "vn_pr_uv = $&vn_pr_uv"
.endc

.end
