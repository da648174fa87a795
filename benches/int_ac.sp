integrator loop gain: integrate, reset and init loads, loop broken at the ota output
.include ../spice/integrator.spice
.include ../build/xschem/squarer.spice
.include ../build/xschem/bias.spice
.param far=1

* supplies and references
vdd vdd 0 {vdd}
vrefs vrefs 0 0.2
rref vrefs vref 1k
cref vref 0 10p

* controls through kit buffers
vfar farx 0 {far*vdd}
vhigh highx 0 {vdd}
vlow lowx 0 0
xbfar farc farx vdd 0 sg13g2_buf_1
xbhigh high highx vdd 0 sg13g2_buf_1
xblow low lowx vdd 0 sg13g2_buf_1

* integrate: c_int in the loop, the sampling bus on the output
ibias1 vdd ibias1 10n
cibias1 ibias1 0 1p
xbias1 ibias1 ibp1 ibi1 ibs1 ibn1 vdd 0 bias
xsq1 vcm1 vcm1 vcm1 vcm1 isq1 vref ibs1 low farc vdd 0 squarer
xint1 isq1 out1 e1 vref ibi1 low farc vdd 0 integrator_loop
xbus1 e1 0 cap_cmim w=30.5u l=30.5u m=1
Vtian_int_integrate e1 out1 dc 0 ac 0
Itian_int_integrate 0 e1 dc 0 ac 0

* reset: the t-switch closed across c_int
ibias2 vdd ibias2 10n
cibias2 ibias2 0 1p
xbias2 ibias2 ibp2 ibi2 ibs2 ibn2 vdd 0 bias
xsq2 vcm2 vcm2 vcm2 vcm2 isq2 vref ibs2 low farc vdd 0 squarer
xint2 isq2 out2 e2 vref ibi2 high farc vdd 0 integrator_loop
xbus2 e2 0 cap_cmim w=30.5u l=30.5u m=1
Vtian_int_reset e2 out2 dc 0 ac 0
Itian_int_reset 0 e2 dc 0 ac 0

* init frame: c_nl on the sampling bus as well
ibias3 vdd ibias3 10n
cibias3 ibias3 0 1p
xbias3 ibias3 ibp3 ibi3 ibs3 ibn3 vdd 0 bias
xsq3 vcm3 vcm3 vcm3 vcm3 isq3 vref ibs3 low farc vdd 0 squarer
xint3 isq3 out3 e3 vref ibi3 low farc vdd 0 integrator_loop
xbus3 e3 0 cap_cmim w=30.5u l=30.5u m=1
xcnl3a e3 0 cap_cmim w=57.7u l=57.7u m=1
xcnl3b e3 0 cap_cmim w=57.7u l=57.7u m=1
Vtian_int_init e3 out3 dc 0 ac 0
Itian_int_init 0 e3 dc 0 ac 0

* pga and nl buffer bias loads
xpgaload1 ibp1 ibp1 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xpgaload2 ibp2 ibp2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xpgaload3 ibp3 ibp3 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xnlload1 ibn1 ibn1 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xnlload2 ibn2 ibn2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xnlload3 ibn3 ibn3 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1

* while integrating the loop has no dc path, so the operating point is set through 1 Gohm
* across c_int, enough to hold the output in range against the summing-node leakage; its corner (16 Hz or less) lies below the sweep
rdc1 isq1 e1 1g
rdc3 isq3 e3 1g

.control
op

* the squarer output (0.1 to 0.5 Gohm) makes the integrator lossy below 10 to 50 Hz, so the sweep starts at 100 Hz

alter @vtian_int_integrate[acmag] = 1
ac dec 40 100 100meg
wrdata int_integrate.v v(e1) i(vtian_int_integrate)
alter @vtian_int_integrate[acmag] = 0
alter @itian_int_integrate[acmag] = 1
ac dec 40 100 100meg
wrdata int_integrate.i v(e1) i(vtian_int_integrate)
alter @itian_int_integrate[acmag] = 0

alter @vtian_int_reset[acmag] = 1
ac dec 40 100 100meg
wrdata int_reset.v v(e2) i(vtian_int_reset)
alter @vtian_int_reset[acmag] = 0
alter @itian_int_reset[acmag] = 1
ac dec 40 100 100meg
wrdata int_reset.i v(e2) i(vtian_int_reset)
alter @itian_int_reset[acmag] = 0

alter @vtian_int_init[acmag] = 1
ac dec 40 100 100meg
wrdata int_init.v v(e3) i(vtian_int_init)
alter @vtian_int_init[acmag] = 0
alter @itian_int_init[acmag] = 1
ac dec 40 100 100meg
wrdata int_init.i v(e3) i(vtian_int_init)
alter @itian_int_init[acmag] = 0
.endc
