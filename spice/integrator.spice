.include ../build/xschem/int_ota.spice
.include ../build/xschem/int_reset.spice

.subckt integrator isq e vref ib rst freeze far VDD VSS

* squarer current into the summing node while integrating, into vref while frozen.
* Minimum nmos with both sides at vref. The pass switch closes at passon, one |Vgs| above vref,
* because a gate at VDD over a channel at vref tunnels about 3 pA into the summing node at
* fast_hot (zero-input E -9.1 mV near-field against -5.0 mV without the switch).
xlevel_bias passon ib VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 m=1
xlevel_follow VSS vref passon VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1
xlevel_hold passon VSS cap_cmim w=8.2u l=8.2u m=1
xpass_drv passgate freeze passon VSS sg13g2_inv_1
xpass isq passgate sum VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xdump isq freeze vref VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

xloop sum e e vref ib rst far VDD VSS integrator_loop
.ends

* the same integrator with the ota output (out) apart from its output node (e),
* so a testbench can break the loop there
.subckt integrator_loop isq out e vref ib rst far VDD VSS

* complements
xrstb rstb rst VDD VSS sg13g2_inv_1
xfarb farb far VDD VSS sg13g2_inv_1

xota vref isq out ib VDD VSS int_ota

* c_int, 10 pF in 5 pF units, top plates on the summing node
xcint1 isq e cap_cmim w=57.7u l=57.7u m=1
xcint2 isq e cap_cmim w=57.7u l=57.7u m=1

* far adds 30 pF
* its switches sit on the output side, and the plate is parked at vref in near-field so that
* no leakage of a floating plate reaches the summing node
xcfar1 isq cf cap_cmim w=57.7u l=57.7u m=1
xcfar2 isq cf cap_cmim w=57.7u l=57.7u m=1
xcfar3 isq cf cap_cmim w=57.7u l=57.7u m=1
xcfar4 isq cf cap_cmim w=57.7u l=57.7u m=1
xcfar5 isq cf cap_cmim w=57.7u l=57.7u m=1
xcfar6 isq cf cap_cmim w=57.7u l=57.7u m=1
xfarn cf far e VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xfarp cf farb e VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xparkn cf farb vref VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xparkp cf far vref VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* reset across c_int, middle node held at vref while open
xreset isq e vref rst rstb VDD VSS int_reset

.ends
