v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-mirror OTA with PMOS input and one high-impedance node, so the output reaches down to vref} -100 -520 0 0 0.3 0.3 {}
T {MC5 holds the drain of M5 at vref, the output level at zero input, so that M5 matches M6} -100 -480 0 0 0.3 0.3 {}
N -100 -400 1020 -400 {lab=VDD}
N 20 -350 20 -400 {lab=VDD}
N 220 -350 220 -400 {lab=VDD}
N 420 -350 420 -400 {lab=VDD}
N 820 -350 820 -400 {lab=VDD}
N 1020 -350 1020 -400 {lab=VDD}
N -100 220 1020 220 {lab=VSS}
N 420 170 420 220 {lab=VSS}
N 620 170 620 220 {lab=VSS}
N 820 170 820 220 {lab=VSS}
N 1020 170 1020 220 {lab=VSS}
N 20 -290 20 -260 {lab=ib}
N -20 -320 -60 -320 {lab=ib}
N -60 -320 -60 -260 {lab=ib}
N -100 -260 380 -260 {lab=ib}
N 180 -260 180 -320 {lab=ib}
N 380 -260 380 -320 {lab=ib}
N 220 -290 220 -50 {lab=vcn}
N 180 -20 180 -50 {lab=vcn}
N 180 -50 220 -50 {lab=vcn}
N 220 -90 740 -90 {lab=vcn}
N 740 -90 740 -20 {lab=vcn}
N 740 -20 780 -20 {lab=vcn}
N 220 10 220 60 {lab=inp}
N 420 -290 420 -210 {lab=t}
N 420 -240 620 -240 {lab=t}
N 620 -240 620 -210 {lab=t}
N 420 -210 420 -180 {lab=t}
N 620 -210 620 -180 {lab=t}
N 300 -180 380 -180 {lab=inn}
N 500 -180 580 -180 {lab=inp}
N 420 -150 420 110 {lab=f1}
N 380 140 380 110 {lab=f1}
N 380 110 420 110 {lab=f1}
N 420 60 760 60 {lab=f1}
N 760 60 760 140 {lab=f1}
N 760 140 780 140 {lab=f1}
N 620 -150 620 110 {lab=f2}
N 580 140 580 110 {lab=f2}
N 580 110 620 110 {lab=f2}
N 620 80 960 80 {lab=f2}
N 960 80 960 140 {lab=f2}
N 960 140 980 140 {lab=f2}
N 820 10 820 110 {lab=c5}
N 820 -50 820 -150 {lab=d7}
N 780 -180 780 -150 {lab=d7}
N 780 -150 820 -150 {lab=d7}
N 820 -120 960 -120 {lab=d7}
N 960 -120 960 -180 {lab=d7}
N 960 -180 980 -180 {lab=d7}
N 820 -290 820 -210 {lab=y7}
N 780 -320 780 -260 {lab=y7}
N 780 -260 820 -260 {lab=y7}
N 820 -240 940 -240 {lab=y7}
N 940 -240 940 -320 {lab=y7}
N 940 -320 980 -320 {lab=y7}
N 1020 -290 1020 -210 {lab=y8}
N 1020 -150 1020 110 {lab=out}
N 1020 -40 1100 -40 {lab=out}
C {ipin.sym} 500 -180 0 0 {name=p1 lab=inp}
C {ipin.sym} 300 -180 0 0 {name=p2 lab=inn}
C {opin.sym} 1100 -40 0 0 {name=p3 lab=out}
C {iopin.sym} -100 -260 0 1 {name=p4 lab=ib}
C {iopin.sym} -100 -400 0 1 {name=p5 lab=VDD}
C {iopin.sym} -100 220 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MB l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -320 0 1 {name=l1 lab=VDD}
T {reference diode, 10 nA} 40 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=MCB l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -320 0 1 {name=l2 lab=VDD}
T {20 nA into the cascode stack} 240 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -320 0 0 {name=MT l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -320 0 1 {name=l3 lab=VDD}
T {tail, 40 nA for reset settling in near-field} 440 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -320 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -320 0 1 {name=l4 lab=VDD}
T {output mirror} 840 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -320 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -320 0 1 {name=l5 lab=VDD}
T {output source} 1040 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, wells on the tail to halve the gate current onto isq} 440 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -180 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=MQ7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -180 0 0 {name=MQ8 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l9 lab=VDD}
T {output cascode} 1040 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -20 0 0 {name=MCD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -20 0 1 {name=l10 lab=VSS}
T {cascode diode on inp (vref), same density as MC5, so c5 sits at vref at every corner} 240 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=MC5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -20 0 1 {name=l11 lab=VSS}
T {holds c5 near the output level} 840 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 140 0 1 {name=l12 lab=VSS}
T {input diodes} 440 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=M4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 140 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 140 0 0 {name=M5 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 140 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 140 0 0 {name=M6 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 140 0 1 {name=l15 lab=VSS}
T {output sink} 1040 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 60 0 1 {name=l99 lab=inp}
C {lab_wire.sym} 520 -240 0 0 {name=w1 sig_type=std_logic lab=t}
C {lab_wire.sym} 420 0 0 0 {name=w2 sig_type=std_logic lab=f1}
C {lab_wire.sym} 620 0 0 0 {name=w3 sig_type=std_logic lab=f2}
C {lab_wire.sym} 820 60 0 0 {name=w4 sig_type=std_logic lab=c5}
C {lab_wire.sym} 820 -100 0 0 {name=w5 sig_type=std_logic lab=d7}
C {lab_wire.sym} 820 -230 0 0 {name=w6 sig_type=std_logic lab=y7}
C {lab_wire.sym} 1020 -250 0 0 {name=w7 sig_type=std_logic lab=y8}
C {lab_wire.sym} 220 -150 0 0 {name=w8 sig_type=std_logic lab=vcn}
