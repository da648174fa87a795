pga_noise: pga input-referred noise, 300 Hz to 6.8 kHz

.param far=1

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

* one differential source so the noise is referred to it
* the source resistors are noiseless, so only the pga is counted
Vmid src_n 0 {vdd/2}
Vdiff src_p src_n dc 0 ac 1
Rinp src_p inp 10k noisy=0
Rinn src_n inn 10k noisy=0

Xdut inp inn vop von vcm vcm_sense ib_pga rst far vdd 0 pga

* squarer load, its summing node held at vref as the integrator holds it
Vref vref 0 0.2
Xsq vop von vcm vcm_sense vref vref ib_sq swap far vdd 0 squarer

.control
op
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
