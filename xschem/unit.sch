v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {array unit: samples E on its own plate, then shares it onto the common node c} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=e}
C {iopin.sym} 560 0 0 0 {name=p2 lab=c}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=samp_on}
C {ipin.sym} 0 100 0 0 {name=p4 lab=sampoff}
C {ipin.sym} 0 -200 0 0 {name=p5 lab=sel_on}
C {iopin.sym} 0 220 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 1 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 3 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum sampling switches: every fF that carries E into the share adds 2 % to 1 - beta at 0.995;
the pmos well sits on e, so no junction of it sees the held plate move} 40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 80 0 0 {name=C1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
T {50 fF, the unit of C_NL, C_r1 and C_r2} 270 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -20 1 0 {name=M3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.2 um: ten units settle within 1 % in the share at slow_cold} 300 -90 0 0 0.2 0.2 {}
N 0 0 40 0 {lab=e}
N 40 -40 40 0 {lab=e}
N 40 0 40 40 {lab=e}
N 40 -40 70 -40 {lab=e}
N 40 40 70 40 {lab=e}
N 130 -40 160 -40 {lab=u}
N 130 40 160 40 {lab=u}
N 160 -40 160 0 {lab=u}
N 160 0 160 40 {lab=u}
N 160 0 240 0 {lab=u}
N 240 0 310 0 {lab=u}
N 240 0 240 50 {lab=u}
N 370 0 560 0 {lab=c}
N 0 -160 100 -160 {lab=samp_on}
N 100 -160 100 -80 {lab=samp_on}
N 0 100 100 100 {lab=sampoff}
N 100 100 100 80 {lab=sampoff}
N 0 -200 340 -200 {lab=sel_on}
N 340 -200 340 -40 {lab=sel_on}
N 0 220 240 220 {lab=VSS}
N 240 110 240 220 {lab=VSS}
C {lab_pin.sym} 100 -40 3 0 {name=l1 lab=VSS}
C {lab_pin.sym} 100 40 1 0 {name=l2 lab=e}
C {lab_pin.sym} 200 0 3 0 {name=l5 lab=u}
C {lab_pin.sym} 340 0 3 0 {name=l3 lab=VSS}
