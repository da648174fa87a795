.subckt rolvad VDD VSS INP INN IBIAS VREF CLK RSTN FAR B1_3 B1_2 B1_1 B1_0 B2_3 B2_2 B2_1 B2_0
+ TH_4 TH_3 TH_2 TH_1 TH_0 FLAG

* energy path
xbias IBIAS ib_pga ib_int ib_sq ib_nl VDD VSS bias
xpga INP INN vop von vcm vcm_sense ib_pga pga_rst far_q VDD VSS pga
xsquarer vop von vcm vcm_sense isq VREF ib_sq swap far_q VDD VSS squarer
xintegrator isq e VREF ib_int int_rst freeze far_q VDD VSS integrator

* decision core
xcore e VREF ib_nl samp nlinit cr2rst r2sh0 r2sh1 r2sh2 r2sh3 r2sh4
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9
+ sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 sel2_7 sel2_8 sel2_9
+ sh1 sh2 hold1 hold2 lclk flen cmp VDD VSS core

* sequencer
aseq_in [CLK RSTN FAR B1_3 B1_2 B1_1 B1_0 B2_3 B2_2
+ B2_1 B2_0 TH_4 TH_3 TH_2 TH_1 TH_0 cmp]
+ [in_clk in_rstn in_far in_b1_3 in_b1_2 in_b1_1 in_b1_0 in_b2_3 in_b2_2
+ in_b2_1 in_b2_0 in_th_4 in_th_3 in_th_2 in_th_1 in_th_0 in_cmp] seq_adc
aseq [in_clk in_rstn in_far in_b1_3 in_b1_2 in_b1_1 in_b1_0 in_b2_3 in_b2_2
+ in_b2_1 in_b2_0 in_th_4 in_th_3 in_th_2 in_th_1 in_th_0 in_cmp]
+ [pga_rst_d far_q_d int_rst_d freeze_d swap_d samp_d nlinit_d cr2rst_d r2sh4_d r2sh3_d r2sh2_d
+ r2sh1_d r2sh0_d sel1_9_d sel1_8_d sel1_7_d sel1_6_d sel1_5_d sel1_4_d sel1_3_d sel1_2_d
+ sel1_1_d sel1_0_d sel2_9_d sel2_8_d sel2_7_d sel2_6_d sel2_5_d sel2_4_d sel2_3_d sel2_2_d
+ sel2_1_d sel2_0_d sh1_d sh2_d hold1_d hold2_d lclk_d flen_d flag_d] seq_logic
aseq_out [pga_rst_d far_q_d int_rst_d freeze_d swap_d samp_d nlinit_d cr2rst_d r2sh4_d r2sh3_d r2sh2_d
+ r2sh1_d r2sh0_d sel1_9_d sel1_8_d sel1_7_d sel1_6_d sel1_5_d sel1_4_d sel1_3_d sel1_2_d
+ sel1_1_d sel1_0_d sel2_9_d sel2_8_d sel2_7_d sel2_6_d sel2_5_d sel2_4_d sel2_3_d sel2_2_d
+ sel2_1_d sel2_0_d sh1_d sh2_d hold1_d hold2_d lclk_d flen_d flag_d]
+ [pga_rst_a far_q_a int_rst_a freeze_a swap_a samp_a nlinit_a cr2rst_a r2sh4_a r2sh3_a r2sh2_a
+ r2sh1_a r2sh0_a sel1_9_a sel1_8_a sel1_7_a sel1_6_a sel1_5_a sel1_4_a sel1_3_a sel1_2_a
+ sel1_1_a sel1_0_a sel2_9_a sel2_8_a sel2_7_a sel2_6_a sel2_5_a sel2_4_a sel2_3_a sel2_2_a
+ sel2_1_a sel2_0_a sh1_a sh2_a hold1_a hold2_a lclk_a flen_a flag_a] seq_dac

* kit buffers drive the blocks
xdrv_pga_rst pga_rst pga_rst_a VDD VSS sg13g2_buf_1
xdrv_far_q far_q far_q_a VDD VSS sg13g2_buf_1
xdrv_int_rst int_rst int_rst_a VDD VSS sg13g2_buf_1
xdrv_freeze freeze freeze_a VDD VSS sg13g2_buf_1
xdrv_swap swap swap_a VDD VSS sg13g2_buf_1
xdrv_samp samp samp_a VDD VSS sg13g2_buf_1
xdrv_nlinit nlinit nlinit_a VDD VSS sg13g2_buf_1
xdrv_cr2rst cr2rst cr2rst_a VDD VSS sg13g2_buf_1
xdrv_r2sh4 r2sh4 r2sh4_a VDD VSS sg13g2_buf_1
xdrv_r2sh3 r2sh3 r2sh3_a VDD VSS sg13g2_buf_1
xdrv_r2sh2 r2sh2 r2sh2_a VDD VSS sg13g2_buf_1
xdrv_r2sh1 r2sh1 r2sh1_a VDD VSS sg13g2_buf_1
xdrv_r2sh0 r2sh0 r2sh0_a VDD VSS sg13g2_buf_1
xdrv_sel1_9 sel1_9 sel1_9_a VDD VSS sg13g2_buf_1
xdrv_sel1_8 sel1_8 sel1_8_a VDD VSS sg13g2_buf_1
xdrv_sel1_7 sel1_7 sel1_7_a VDD VSS sg13g2_buf_1
xdrv_sel1_6 sel1_6 sel1_6_a VDD VSS sg13g2_buf_1
xdrv_sel1_5 sel1_5 sel1_5_a VDD VSS sg13g2_buf_1
xdrv_sel1_4 sel1_4 sel1_4_a VDD VSS sg13g2_buf_1
xdrv_sel1_3 sel1_3 sel1_3_a VDD VSS sg13g2_buf_1
xdrv_sel1_2 sel1_2 sel1_2_a VDD VSS sg13g2_buf_1
xdrv_sel1_1 sel1_1 sel1_1_a VDD VSS sg13g2_buf_1
xdrv_sel1_0 sel1_0 sel1_0_a VDD VSS sg13g2_buf_1
xdrv_sel2_9 sel2_9 sel2_9_a VDD VSS sg13g2_buf_1
xdrv_sel2_8 sel2_8 sel2_8_a VDD VSS sg13g2_buf_1
xdrv_sel2_7 sel2_7 sel2_7_a VDD VSS sg13g2_buf_1
xdrv_sel2_6 sel2_6 sel2_6_a VDD VSS sg13g2_buf_1
xdrv_sel2_5 sel2_5 sel2_5_a VDD VSS sg13g2_buf_1
xdrv_sel2_4 sel2_4 sel2_4_a VDD VSS sg13g2_buf_1
xdrv_sel2_3 sel2_3 sel2_3_a VDD VSS sg13g2_buf_1
xdrv_sel2_2 sel2_2 sel2_2_a VDD VSS sg13g2_buf_1
xdrv_sel2_1 sel2_1 sel2_1_a VDD VSS sg13g2_buf_1
xdrv_sel2_0 sel2_0 sel2_0_a VDD VSS sg13g2_buf_1
xdrv_sh1 sh1 sh1_a VDD VSS sg13g2_buf_1
xdrv_sh2 sh2 sh2_a VDD VSS sg13g2_buf_1
xdrv_hold1 hold1 hold1_a VDD VSS sg13g2_buf_1
xdrv_hold2 hold2 hold2_a VDD VSS sg13g2_buf_1
xdrv_lclk lclk lclk_a VDD VSS sg13g2_buf_1
xdrv_flen flen flen_a VDD VSS sg13g2_buf_1
xdrv_flag FLAG flag_a VDD VSS sg13g2_buf_1

* one threshold, so the bridge never passes an unknown level as extra edges
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"] delay=1n
.ends rolvad
