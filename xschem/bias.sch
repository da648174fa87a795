v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stacked-diode cascode mirror from the 10 nA IBIAS pin, one unit per output} -400 -300 0 0 0.3 0.3 {}
T {every unit is its own instance so that each output draws its own mismatch} -400 -270 0 0 0.3 0.3 {}
T {the stack holds every unit drain at the Vds of the reference diode, so ib_pga and ib_nl sink 10 nA} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 -160 0 1 {name=p1 lab=ibias}
C {iopin.sym} -400 -130 0 1 {name=p2 lab=ib_pga}
C {iopin.sym} -400 -100 0 1 {name=p3 lab=ib_int}
C {iopin.sym} -400 -70 0 1 {name=p4 lab=ib_sq}
C {iopin.sym} -400 -40 0 1 {name=p5 lab=ib_nl}
C {iopin.sym} -400 -10 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 20 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nr}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {cascode diode, 10 nA} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M0 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=nr}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=nr}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {reference diode, long for matching} 480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=nr}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {PGA unit, 10 nA} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MC1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=ib_pga}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {PGA cascode} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=nr}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {NL buffer unit, 10 nA} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MC2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=ib_nl}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=n2}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
T {NL buffer cascode} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l25 lab=n3}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=nr}
C {lab_pin.sym} 2540 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2540 0 0 1 {name=l28 lab=VSS}
T {integrator unit, 10 nA} 2580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=MC3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 1 {name=l29 lab=ib_int}
C {lab_pin.sym} 2920 0 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 2960 30 0 1 {name=l31 lab=n3}
C {lab_pin.sym} 2960 0 0 1 {name=l32 lab=VSS}
T {integrator cascode} 3000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=n4}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=nr}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=VSS}
T {squarer unit, 10 nA} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MC4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l37 lab=ib_sq}
C {lab_pin.sym} 400 220 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 440 250 0 1 {name=l39 lab=n4}
C {lab_pin.sym} 440 220 0 1 {name=l40 lab=VSS}
T {squarer cascode} 480 260 0 0 0.2 0.2 {}
