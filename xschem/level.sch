v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 20 0 0 {name=p1 lab=in}
C {opin.sym} 340 -40 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -100 0 1 {name=p3 lab=ib}
C {iopin.sym} 0 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 120 0 1 {name=p5 lab=VSS}
T {pmos follower: out sits one |Vgs| above in, the off or on level of switch gates that must stay near their node} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a few nA from the buffer bias diode} 180 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 20 0 0 {name=M2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {well at vdd: the body effect widens the shift at low inputs} 180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 20 0 0 {name=C1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
T {100 fF: carries the gate charge of the driver edges} 320 0 0 0 0.2 0.2 {}
N 0 -200 300 -200 {lab=VDD}
N 120 -130 120 -200 {lab=VDD}
N 120 -100 160 -100 {lab=VDD}
N 160 -100 160 -200 {lab=VDD}
N 120 20 150 20 {lab=VDD}
C {lab_pin.sym} 150 20 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 0 -100 80 -100 {lab=ib}
N 0 20 80 20 {lab=in}
N 120 -70 120 -10 {lab=out}
N 120 -40 280 -40 {lab=out}
N 280 -40 280 -10 {lab=out}
N 280 -40 340 -40 {lab=out}
N 0 120 300 120 {lab=VSS}
N 120 50 120 120 {lab=VSS}
N 280 50 280 120 {lab=VSS}
