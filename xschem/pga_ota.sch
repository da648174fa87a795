v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-stage miller ota, pmos input, cmfb on part of the first-stage load} -20 -330 0 0 0.3 0.3 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -130 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -100 0 1 {name=p3 lab=outp}
C {opin.sym} -300 -70 0 1 {name=p4 lab=outn}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=vcm}
C {ipin.sym} -300 -10 0 0 {name=p6 lab=vcm_sense}
C {iopin.sym} -300 20 0 1 {name=p7 lab=ib}
C {iopin.sym} -300 50 0 1 {name=p8 lab=VDD}
C {iopin.sym} -300 80 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MB w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDD}
T {bias diode, 10 nA unit} 60 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=M5 w=1u l=4u ng=1 m=34 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 500 -100 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 540 -70 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 540 -100 0 1 {name=l8 lab=VDD}
T {tail 340 nA, 34 units, most of the budget for noise} 480 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -100 0 0 {name=M1 w=80u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -130 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 920 -100 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 960 -70 0 1 {name=l11 lab=x1}
C {lab_pin.sym} 960 -100 0 1 {name=l12 lab=tail}
T {weak inversion for gm/I, area for 1/f} 900 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -100 0 0 {name=M2 w=80u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -130 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1340 -100 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1380 -70 0 1 {name=l15 lab=x2}
C {lab_pin.sym} 1380 -100 0 1 {name=l16 lab=tail}
T {matches M1} 1320 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 120 0 0 {name=M19 w=40u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 80 120 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 120 150 0 1 {name=l19 lab=x1}
C {lab_pin.sym} 120 120 0 1 {name=l20 lab=tail}
T {off in use, carries the tail if the inputs rise near VDD, so the amplifier cannot latch with its outputs high} 60 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=M20 w=40u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 500 120 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 540 150 0 1 {name=l23 lab=x2}
C {lab_pin.sym} 540 120 0 1 {name=l24 lab=tail}
T {matches M19} 480 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 120 0 0 {name=M15 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 90 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 920 120 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 960 150 0 1 {name=l27 lab=nb}
C {lab_pin.sym} 960 120 0 1 {name=l28 lab=VDD}
T {10 nA into the nmos diode} 900 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 120 0 0 {name=M16 w=1u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 90 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 1340 120 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 1380 150 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1380 120 0 1 {name=l32 lab=VSS}
T {nmos bias diode} 1320 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=M3 w=1u l=40u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l33 lab=x1}
C {lab_pin.sym} 80 340 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 120 370 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 120 340 0 1 {name=l36 lab=VSS}
T {fixed load 160 nA, takes the zero replica current too} 60 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 340 0 0 {name=M4 w=1u l=40u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 1 {name=l37 lab=x2}
C {lab_pin.sym} 500 340 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 540 370 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 540 340 0 1 {name=l40 lab=VSS}
T {matches M3} 480 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 340 0 0 {name=M17 w=1u l=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 310 0 1 {name=l41 lab=x1}
C {lab_pin.sym} 920 340 0 0 {name=l42 lab=cm}
C {lab_pin.sym} 960 370 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 960 340 0 1 {name=l44 lab=VSS}
T {cmfb share 20 nA, small so the cm loop stays near the dm loop} 900 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 340 0 0 {name=M18 w=1u l=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 310 0 1 {name=l45 lab=x2}
C {lab_pin.sym} 1340 340 0 0 {name=l46 lab=cm}
C {lab_pin.sym} 1380 370 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1380 340 0 1 {name=l48 lab=VSS}
T {matches M17} 1320 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=M6 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 530 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 80 560 0 0 {name=l50 lab=x1}
C {lab_pin.sym} 120 590 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 120 560 0 1 {name=l52 lab=VSS}
T {second stage 40 nA} 60 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=M7 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 530 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 500 560 0 0 {name=l54 lab=x2}
C {lab_pin.sym} 540 590 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 540 560 0 1 {name=l56 lab=VSS}
T {matches M6} 480 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 560 0 0 {name=M13 w=1u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 530 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 920 560 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 960 590 0 1 {name=l59 lab=outp}
C {lab_pin.sym} 960 560 0 1 {name=l60 lab=VDD}
T {second stage load, 4 units} 900 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 560 0 0 {name=M14 w=1u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 530 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1340 560 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 1380 590 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 1380 560 0 1 {name=l64 lab=VDD}
T {matches M13} 1320 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 780 0 0 {name=M10 w=1u l=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 750 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 80 780 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 120 810 0 1 {name=l67 lab=ctail}
C {lab_pin.sym} 120 780 0 1 {name=l68 lab=VDD}
T {cmfb tail 20 nA} 60 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=M8 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l69 lab=ctail}
C {lab_pin.sym} 500 780 0 0 {name=l70 lab=vcm_sense}
C {lab_pin.sym} 540 810 0 1 {name=l71 lab=cm}
C {lab_pin.sym} 540 780 0 1 {name=l72 lab=ctail}
T {sensed output common mode} 480 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 780 0 0 {name=M9 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 750 0 1 {name=l73 lab=ctail}
C {lab_pin.sym} 920 780 0 0 {name=l74 lab=vcm}
C {lab_pin.sym} 960 810 0 1 {name=l75 lab=cmr}
C {lab_pin.sym} 960 780 0 1 {name=l76 lab=ctail}
T {wanted common mode} 900 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 780 0 0 {name=M11 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 750 0 1 {name=l77 lab=cm}
C {lab_pin.sym} 1340 780 0 0 {name=l78 lab=cm}
C {lab_pin.sym} 1380 810 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1380 780 0 1 {name=l80 lab=VSS}
T {diode, half of M17} 1320 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=M12 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l81 lab=cmr}
C {lab_pin.sym} 80 1000 0 0 {name=l82 lab=cmr}
C {lab_pin.sym} 120 1030 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 120 1000 0 1 {name=l84 lab=VSS}
T {dummy diode, balances the pair} 60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=M21 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 500 1000 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 540 1030 0 1 {name=l87 lab=z1}
C {lab_pin.sym} 540 1000 0 1 {name=l88 lab=VDD}
T {10 nA into the zero replica} 480 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1000 0 0 {name=M22 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 970 0 1 {name=l89 lab=z1}
C {lab_pin.sym} 920 1000 0 0 {name=l90 lab=z1}
C {lab_pin.sym} 960 1030 0 1 {name=l91 lab=x1}
C {lab_pin.sym} 960 1000 0 1 {name=l92 lab=VSS}
T {replica, its current returns through x1} 900 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1000 0 0 {name=M23 w=0.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 970 0 1 {name=l93 lab=c1}
C {lab_pin.sym} 1340 1000 0 0 {name=l94 lab=z1}
C {lab_pin.sym} 1380 1030 0 1 {name=l95 lab=x1}
C {lab_pin.sym} 1380 1000 0 1 {name=l96 lab=VSS}
T {nulling resistor, 1.3 M at typical, follows 1/gm6 over corners} 1320 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1220 0 0 {name=M24 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1190 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 80 1220 0 0 {name=l98 lab=ib}
C {lab_pin.sym} 120 1250 0 1 {name=l99 lab=z2}
C {lab_pin.sym} 120 1220 0 1 {name=l100 lab=VDD}
T {matches M21} 60 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1220 0 0 {name=M25 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1190 0 1 {name=l101 lab=z2}
C {lab_pin.sym} 500 1220 0 0 {name=l102 lab=z2}
C {lab_pin.sym} 540 1250 0 1 {name=l103 lab=x2}
C {lab_pin.sym} 540 1220 0 1 {name=l104 lab=VSS}
T {matches M22} 480 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1220 0 0 {name=M26 w=0.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1190 0 1 {name=l105 lab=c2}
C {lab_pin.sym} 920 1220 0 0 {name=l106 lab=z2}
C {lab_pin.sym} 960 1250 0 1 {name=l107 lab=x2}
C {lab_pin.sym} 960 1220 0 1 {name=l108 lab=VSS}
T {matches M23} 900 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1220 0 0 {name=C1 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1190 0 1 {name=l109 lab=c1}
C {lab_pin.sym} 1360 1250 0 1 {name=l110 lab=outp}
T {miller, four 4.7 pF plates a side, sets beta GBW} 1320 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1440 0 0 {name=C2 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1410 0 1 {name=l111 lab=c1}
C {lab_pin.sym} 100 1470 0 1 {name=l112 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 520 1440 0 0 {name=C3 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1410 0 1 {name=l113 lab=c1}
C {lab_pin.sym} 520 1470 0 1 {name=l114 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 940 1440 0 0 {name=C4 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 940 1410 0 1 {name=l115 lab=c1}
C {lab_pin.sym} 940 1470 0 1 {name=l116 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1360 1440 0 0 {name=C5 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1410 0 1 {name=l117 lab=c2}
C {lab_pin.sym} 1360 1470 0 1 {name=l118 lab=outn}
T {matches C1 to C4} 1320 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1660 0 0 {name=C6 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1630 0 1 {name=l119 lab=c2}
C {lab_pin.sym} 100 1690 0 1 {name=l120 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 520 1660 0 0 {name=C7 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1630 0 1 {name=l121 lab=c2}
C {lab_pin.sym} 520 1690 0 1 {name=l122 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 940 1660 0 0 {name=C8 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 940 1630 0 1 {name=l123 lab=c2}
C {lab_pin.sym} 940 1690 0 1 {name=l124 lab=outn}
