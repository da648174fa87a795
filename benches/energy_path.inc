* energy path
xbias ibias ib_pga ib_int ib_sq ib_nl vdd 0 bias
xpga inp inn vop von vcm vcm_sense ib_pga pgarst farc vdd 0 pga
xsq vop von vcm vcm_sense isq vref ib_sq swap farc vdd 0 squarer
xint isq e vref ib_int rst 0 farc vdd 0 integrator

* loads: nl buffer bias, and the core sampling bus (c_r1 and 20 unit plates, 1.4 pF)
xnlload ib_nl ib_nl vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xbus e 0 cap_cmim w=30.5u l=30.5u m=1
