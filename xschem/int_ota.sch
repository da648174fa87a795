v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-mirror OTA with PMOS input and one high-impedance node, so the output reaches down to vref} -400 -300 0 0 0.3 0.3 {}
T {10 nA reference at ib, 40 nA tail, 20 nA in each output branch} -400 -270 0 0 0.3 0.3 {}
T {MC5 holds the drain of M5 near 0.2 V so that it matches M6 at zero input} -400 -240 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -130 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -100 0 1 {name=p3 lab=out}
C {iopin.sym} -400 -70 0 1 {name=p4 lab=ib}
C {iopin.sym} -400 -40 0 1 {name=p5 lab=VDD}
C {iopin.sym} -400 -10 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {reference diode, 10 nA} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MT l=4u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=t}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {tail, 40 nA for reset settling in near-field} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=t}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=f1}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=t}
T {input pair, wells on the tail: lower Vsg, half the gate current onto isq} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=t}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=f2}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=t}
T {input pair} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=f1}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=f1}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {input diode} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=f2}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=f2}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
T {input diode} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=M5 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l25 lab=c5}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=f1}
C {lab_pin.sym} 2540 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2540 0 0 1 {name=l28 lab=VSS}
T {to the PMOS mirror} 2580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=M6 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 1 {name=l29 lab=out}
C {lab_pin.sym} 2920 0 0 0 {name=l30 lab=f2}
C {lab_pin.sym} 2960 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2960 0 0 1 {name=l32 lab=VSS}
T {output sink} 3000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MC5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=d7}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=c5}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=VSS}
T {holds c5 near the output level} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 400 220 0 0 {name=l38 lab=y7}
C {lab_pin.sym} 440 250 0 1 {name=l39 lab=y7}
C {lab_pin.sym} 440 220 0 1 {name=l40 lab=VDD}
T {output mirror, stacked diodes} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MQ7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l41 lab=y7}
C {lab_pin.sym} 820 220 0 0 {name=l42 lab=d7}
C {lab_pin.sym} 860 250 0 1 {name=l43 lab=d7}
C {lab_pin.sym} 860 220 0 1 {name=l44 lab=VDD}
T {mirror cascode diode} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1240 220 0 0 {name=l46 lab=y7}
C {lab_pin.sym} 1280 250 0 1 {name=l47 lab=y8}
C {lab_pin.sym} 1280 220 0 1 {name=l48 lab=VDD}
T {output source} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 220 0 0 {name=MQ8 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l49 lab=y8}
C {lab_pin.sym} 1660 220 0 0 {name=l50 lab=d7}
C {lab_pin.sym} 1700 250 0 1 {name=l51 lab=out}
C {lab_pin.sym} 1700 220 0 1 {name=l52 lab=VDD}
T {output cascode} 1740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=MCB l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2080 220 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 2120 250 0 1 {name=l55 lab=vcn}
C {lab_pin.sym} 2120 220 0 1 {name=l56 lab=VDD}
T {20 nA into the cascode stack} 2160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 220 0 0 {name=MCD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 190 0 1 {name=l57 lab=vcn}
C {lab_pin.sym} 2500 220 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 2540 250 0 1 {name=l59 lab=sb}
C {lab_pin.sym} 2540 220 0 1 {name=l60 lab=VSS}
T {cascode diode, same density as MC5} 2580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 220 0 0 {name=MSD l=10u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 190 0 1 {name=l61 lab=sb}
C {lab_pin.sym} 2920 220 0 0 {name=l62 lab=sb}
C {lab_pin.sym} 2960 250 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2960 220 0 1 {name=l64 lab=VSS}
T {narrow diode, about 0.2 V} 3000 260 0 0 0.2 0.2 {}
