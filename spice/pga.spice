.include ../build/xschem/pga_ota.spice
.include ../build/xschem/pseudo_res.spice

.subckt pga inp inn vop von vcm vcm_sense ib rst far VDD VSS
Xloop inp inn vop von vop von vcm vcm_sense ib rst far VDD VSS pga_loop
.ends

* the same amplifier with the ota outputs (otap, otan) apart from the
* feedback network (vop, von), so a testbench can break the loop there
.subckt pga_loop inp inn otap otan vop von vcm vcm_sense ib rst far VDD VSS

* control complements
Xfarinv farb far VDD VSS sg13g2_inv_1
Xrstinv rstb rst VDD VSS sg13g2_inv_1

* amplifier
Xota sump sumn otap otan vcm vcm_sense ib VDD VSS pga_ota

* input half units, 1.25 pF each, top plate on the summing node
XCp1 sump inp cap_cmim w=28.87u l=28.87u
XCp2 sump inp cap_cmim w=28.87u l=28.87u
XCp3 sump inp cap_cmim w=28.87u l=28.87u
XCp4 sump inp cap_cmim w=28.87u l=28.87u
XCp5 sump inp cap_cmim w=28.87u l=28.87u
XCp6 sump swp cap_cmim w=28.87u l=28.87u
XCp7 sump swp cap_cmim w=28.87u l=28.87u
XCp8 sump swp cap_cmim w=28.87u l=28.87u
XCn1 sumn inn cap_cmim w=28.87u l=28.87u
XCn2 sumn inn cap_cmim w=28.87u l=28.87u
XCn3 sumn inn cap_cmim w=28.87u l=28.87u
XCn4 sumn inn cap_cmim w=28.87u l=28.87u
XCn5 sumn inn cap_cmim w=28.87u l=28.87u
XCn6 sumn swn cap_cmim w=28.87u l=28.87u
XCn7 sumn swn cap_cmim w=28.87u l=28.87u
XCn8 sumn swn cap_cmim w=28.87u l=28.87u

* range switches
* far = 1 puts the three switched units on their own input; far = 0 puts them
* on the opposite input, which sits at the same DC level, so no plate steps
XMfp1 swp far inp VSS sg13_lv_nmos w=1u l=0.13u
XMfp2 swp farb inp VDD sg13_lv_pmos w=1u l=0.13u
XMfp3 swp farb inn VSS sg13_lv_nmos w=1u l=0.13u
XMfp4 swp far inn VDD sg13_lv_pmos w=1u l=0.13u
XMfn1 swn far inn VSS sg13_lv_nmos w=1u l=0.13u
XMfn2 swn farb inn VDD sg13_lv_pmos w=1u l=0.13u
XMfn3 swn farb inp VSS sg13_lv_nmos w=1u l=0.13u
XMfn4 swn far inp VDD sg13_lv_pmos w=1u l=0.13u

* feedback, 2.5 pF
XCfp sump von cap_cmim w=40.82u l=40.82u
XCfn sumn vop cap_cmim w=40.82u l=40.82u

* dc path, about 350 M each
Xprp sump von ib VDD VSS pseudo_res
Xprn sumn vop ib VDD VSS pseudo_res

* reset
XMrp1 sump rst von VSS sg13_lv_nmos w=0.3u l=0.13u
XMrp2 sump rstb von VDD sg13_lv_pmos w=0.3u l=0.13u
XMrn1 sumn rst vop VSS sg13_lv_nmos w=0.3u l=0.13u
XMrn2 sumn rstb vop VDD sg13_lv_pmos w=0.3u l=0.13u

* output common-mode sense, 8 M each
* linear resistors, because a pseudo-resistor here rectifies the output swing
* and would lift vcm_sense by about 10 mV at full scale
XRsp vcm_sense vop VSS rhigh w=0.5u l=2700u
XRsn vcm_sense von VSS rhigh w=0.5u l=2700u
.ends
