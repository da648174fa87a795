v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrator reset, a T-switch with no PMOS on the summing-node side} -180 -260 0 0 0.3 0.3 {}
T {a and the middle node only ever sit near vref, where the NMOS alone conducts;
an off PMOS there tunnels about 0.7 pA into the summing node at fast_hot} -180 -220 0 0 0.2 0.2 {}
N -120 -60 20 -60 {lab=a}
N 20 -60 20 -30 {lab=a}
N 20 30 20 90 {lab=mid}
N 20 60 220 60 {lab=mid}
N 220 60 220 210 {lab=mid}
N 220 210 440 210 {lab=mid}
N 20 90 160 90 {lab=mid}
N 300 270 540 270 {lab=hold}
N 20 150 160 150 {lab=b}
N 160 150 540 150 {lab=b}
C {iopin.sym} -120 -60 0 1 {name=p1 lab=a}
C {iopin.sym} 540 150 0 0 {name=p2 lab=b}
C {iopin.sym} 540 270 0 0 {name=p3 lab=hold}
C {ipin.sym} -180 -180 0 0 {name=p4 lab=on}
C {ipin.sym} -180 -150 0 0 {name=p5 lab=onb}
C {iopin.sym} -180 -120 0 1 {name=p6 lab=VDD}
C {iopin.sym} -180 -90 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=on}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l3 lab=on}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 120 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l5 lab=onb}
C {lab_pin.sym} 160 120 0 1 {name=l6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 240 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 240 0 0 {name=l7 lab=onb}
C {lab_pin.sym} 300 240 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 240 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 240 0 0 {name=l9 lab=on}
C {lab_pin.sym} 440 240 0 1 {name=l10 lab=VDD}
