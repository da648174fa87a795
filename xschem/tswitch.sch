v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series gates, middle node held at hold while off} -20 -230 0 0 0.3 0.3 {}
T {all 0.15/0.13 um: least gate area on the held node (tunnelling while on) and least charge injection} -20 -200 0 0 0.2 0.2 {}
C {iopin.sym} -200 -160 0 1 {name=p1 lab=a}
C {iopin.sym} -200 -130 0 1 {name=p2 lab=b}
C {iopin.sym} -200 -100 0 1 {name=p3 lab=hold}
C {ipin.sym} -200 -70 0 0 {name=p4 lab=on}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=onb}
C {iopin.sym} -200 -10 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 20 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -100 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 1 {name=l5 lab=a}
C {lab_pin.sym} 130 -100 0 0 {name=l6 lab=onb}
C {lab_pin.sym} 170 -70 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 170 -100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l9 lab=mid}
C {lab_pin.sym} -20 50 0 0 {name=l10 lab=on}
C {lab_pin.sym} 20 80 0 1 {name=l11 lab=b}
C {lab_pin.sym} 20 50 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 50 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 20 0 1 {name=l13 lab=mid}
C {lab_pin.sym} 130 50 0 0 {name=l14 lab=onb}
C {lab_pin.sym} 170 80 0 1 {name=l15 lab=b}
C {lab_pin.sym} 170 50 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -50 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 280 -20 0 0 {name=l18 lab=onb}
C {lab_pin.sym} 320 10 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 320 -20 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -20 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -50 0 1 {name=l21 lab=mid}
C {lab_pin.sym} 430 -20 0 0 {name=l22 lab=on}
C {lab_pin.sym} 470 10 0 1 {name=l23 lab=hold}
C {lab_pin.sym} 470 -20 0 1 {name=l24 lab=VDD}
