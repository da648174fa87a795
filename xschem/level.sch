v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos follower: out sits one |Vgs| above in, the off or on level of switch gates that must stay near their node} -20 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -270 0 1 {name=p2 lab=out}
C {iopin.sym} -400 -240 0 1 {name=p3 lab=ib}
C {iopin.sym} -400 -210 0 1 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {a few nA from the buffer's bias diode} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
T {well at vdd: the body effect widens the shift at low inputs} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=VSS}
T {100 fF: carries the gate charge of the driver edges} 440 40 0 0 0.2 0.2 {}
