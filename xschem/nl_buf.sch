v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -40 0 0 {name=p1 lab=in}
C {ipin.sym} 560 -40 0 0 {name=p2 lab=fb}
C {opin.sym} 700 20 0 0 {name=p3 lab=out}
C {iopin.sym} 0 -140 0 1 {name=p4 lab=ib}
C {iopin.sym} 0 -300 0 1 {name=p5 lab=VDD}
C {iopin.sym} 0 180 0 1 {name=p6 lab=VSS}
T {pmos-input follower with fb tied to out by its user, pair body on the tail} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 1 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode for the 10 nA sunk at ib, long for mirror accuracy} -260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -200 0 1 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, two halves of 20 nA} 520 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -40 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small gate on NL: its tunnelling current adds to the NL droop} 20 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -40 0 1 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M4} 460 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 1 {name=M6 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 80 0 0 {name=M7 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: its Early voltage sets the systematic offset, which the latch floor sees in full} 20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 80 0 0 {name=C1 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
T {400 fF: dominant pole, and balances latch kickback against C_r1} 660 60 0 0 0.2 0.2 {}
N 0 -300 520 -300 {lab=VDD}
N 80 -230 80 -300 {lab=VDD}
N 80 -200 60 -200 {lab=VDD}
N 60 -200 60 -300 {lab=VDD}
N 320 -230 320 -300 {lab=VDD}
N 320 -200 340 -200 {lab=VDD}
N 340 -200 340 -300 {lab=VDD}
N 440 -230 440 -300 {lab=VDD}
N 440 -200 420 -200 {lab=VDD}
N 420 -200 420 -300 {lab=VDD}
N 0 -140 80 -140 {lab=ib}
N 80 -170 80 -140 {lab=ib}
N 80 -140 140 -140 {lab=ib}
N 140 -140 140 -200 {lab=ib}
N 140 -200 120 -200 {lab=ib}
N 120 -200 280 -200 {lab=ib}
N 480 -200 500 -200 {lab=ib}
C {lab_pin.sym} 500 -200 0 1 {name=l1 sig_type=std_logic lab=ib}
N 320 -170 320 -130 {lab=tail}
N 320 -130 440 -130 {lab=tail}
N 440 -130 440 -170 {lab=tail}
N 380 -130 380 -100 {lab=tail}
N 360 -70 360 -100 {lab=tail}
N 360 -100 400 -100 {lab=tail}
N 400 -100 400 -70 {lab=tail}
N 360 -40 380 -40 {lab=tail}
N 380 -40 400 -40 {lab=tail}
N 380 -40 380 -100 {lab=tail}
N 0 -40 320 -40 {lab=in}
N 440 -40 560 -40 {lab=fb}
N 360 -10 360 20 {lab=mirror}
N 280 50 280 20 {lab=mirror}
N 280 20 380 20 {lab=mirror}
N 380 20 380 80 {lab=mirror}
N 320 80 440 80 {lab=mirror}
N 400 -10 400 20 {lab=out}
N 400 20 480 20 {lab=out}
N 480 20 480 50 {lab=out}
N 480 20 620 20 {lab=out}
N 620 20 620 50 {lab=out}
N 620 20 700 20 {lab=out}
N 0 180 660 180 {lab=VSS}
N 280 110 280 180 {lab=VSS}
N 280 80 260 80 {lab=VSS}
N 260 80 260 180 {lab=VSS}
N 480 110 480 180 {lab=VSS}
N 480 80 500 80 {lab=VSS}
N 500 80 500 180 {lab=VSS}
N 620 110 620 180 {lab=VSS}
C {lab_wire.sym} 350 -130 0 0 {name=l2 sig_type=std_logic lab=tail}
C {lab_wire.sym} 330 20 0 0 {name=l3 sig_type=std_logic lab=mirror}
