v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos-input follower with fb tied to out by its user, pair body on the tail} -20 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=fb}
C {opin.sym} -400 -240 0 1 {name=p3 lab=out}
C {iopin.sym} -400 -210 0 1 {name=p4 lab=ib}
C {iopin.sym} -400 -180 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {diode for the 10 nA sunk at ib, long for mirror accuracy} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
T {tail, half of 20 nA} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {tail, half of 20 nA} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=tail}
T {small gate on NL: its tunnelling current adds to the NL droop} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=out}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=tail}
T {matched to M4} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VSS}
T {long: its Early voltage sets the systematic offset, which the latch floor sees in full} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=out}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C1 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l29 lab=out}
C {lab_pin.sym} 200 230 0 1 {name=l30 lab=VSS}
T {400 fF: dominant pole, and balances latch kickback against C_r1} 240 240 0 0 0.2 0.2 {}
