v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 570 -150 0 0 {name=p_inp lab=inp}
C {ipin.sym} 960 -150 0 0 {name=p_inn lab=inn}
C {opin.sym} 2030 -90 0 0 {name=p_outp lab=outp}
C {opin.sym} 2810 -90 0 0 {name=p_outn lab=outn}
C {ipin.sym} 3300 -150 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} 3040 -150 0 0 {name=p_vcm_sense lab=vcm_sense}
C {iopin.sym} -100 -220 0 1 {name=p_ib lab=ib}
C {iopin.sym} -60 -360 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} 200 320 0 1 {name=p_VSS lab=VSS}
T {two-stage miller ota, pmos input, cmfb on part of the first-stage load} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -290 0 0 {name=MB w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias diode,
10 nA unit} 40 -282 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -290 0 0 {name=M15 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 nA into
the nmos diode} 300 -282 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -290 0 0 {name=l1 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 250 0 0 {name=M16 w=1u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos bias
diode} 300 258 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 180 0 0 {name=l2 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 910 -290 0 0 {name=M5 w=1u l=4u ng=1 m=34 model=sg13_lv_pmos spiceprefix=X}
T {tail 340 nA,
34 units, most of
the budget for noise} 950 -282 0 0 0.2 0.2 {}
C {lab_pin.sym} 890 -290 0 0 {name=l3 lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -150 0 0 {name=M1 w=80u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion
for gm/I,
area for 1/f} 690 -142 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -10 0 0 {name=M19 w=40u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -150 0 0 {name=M2 w=80u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M1} 1080 -142 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 -10 0 0 {name=M20 w=40u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M19, M20: off in use, carry the tail if the
inputs rise near VDD, so the amplifier
cannot latch with its outputs high} 610 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -10 0 0 {name=l4 lab=ib}
C {lab_pin.sym} 1150 -10 0 0 {name=l5 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 250 0 0 {name=M3 w=1u l=40u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
T {M3, M4: fixed load 140 nA,
takes the zero replica current too} 610 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 250 0 0 {name=M17 w=1u l=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 250 0 0 {name=M4 w=1u l=40u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 250 0 0 {name=M18 w=1u l=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {M17, M18: cmfb share 40 nA a side} 610 395 0 0 0.2 0.2 {}
C {lab_pin.sym} 630 250 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 1020 250 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 760 250 0 0 {name=l8 lab=cm}
C {lab_pin.sym} 1150 250 0 0 {name=l9 lab=cm}
C {lab_pin.sym} 670 150 0 0 {name=l10 lab=x1}
C {lab_pin.sym} 1060 150 0 0 {name=l11 lab=x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1430 -290 0 0 {name=M21 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 nA into the
zero replica} 1470 -282 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 -40 0 0 {name=M22 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica, its
current returns
through x1} 1470 -32 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1612 -40 0 0 {name=M23 w=0.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {nulling resistor,
1.3 M at typical,
follows 1/gm6
over corners} 1652 -32 0 0 0.2 0.2 {}
C {lab_pin.sym} 1410 -290 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 1450 -40 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1632 -40 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1450 20 0 0 {name=l15 lab=x1}
C {sg13g2_pr/cap_cmim.sym} 1712 -120 0 0 {name=C1 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1762 -120 0 0 {name=C2 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1812 -120 0 0 {name=C3 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1862 -120 0 0 {name=C4 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
T {miller, four 4.7 pF
plates a side,
sets beta GBW} 1702 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -290 0 0 {name=M13 w=1u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {second stage
load, 4 units} 1990 -282 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 250 0 0 {name=M6 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second stage
40 nA} 1990 258 0 0 0.2 0.2 {}
C {lab_pin.sym} 1930 -290 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 1930 250 0 0 {name=l17 lab=x1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2210 -290 0 0 {name=M24 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M21} 2250 -282 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 -40 0 0 {name=M25 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M22} 2250 -32 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2392 -40 0 0 {name=M26 w=0.3u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {matches M23} 2432 -32 0 0 0.2 0.2 {}
C {lab_pin.sym} 2190 -290 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 2230 -40 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2412 -40 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 2230 20 0 0 {name=l21 lab=x2}
C {sg13g2_pr/cap_cmim.sym} 2492 -120 0 0 {name=C5 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2542 -120 0 0 {name=C6 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2592 -120 0 0 {name=C7 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2642 -120 0 0 {name=C8 model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
T {matches C1 to C4} 2482 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2730 -290 0 0 {name=M14 w=1u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {matches M13} 2770 -282 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2730 250 0 0 {name=M7 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M6} 2770 258 0 0 0.2 0.2 {}
C {lab_pin.sym} 2710 -290 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 2710 250 0 0 {name=l23 lab=x2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -290 0 0 {name=M10 w=1u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {cmfb tail 40 nA} 3160 -282 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 -290 0 0 {name=l24 lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -150 0 0 {name=M8 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sensed output
common mode} 3160 -142 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -150 0 0 {name=M9 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wanted
common mode} 3420 -142 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 250 0 0 {name=M11 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode,
half of M17} 3160 258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 250 0 0 {name=M12 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy diode,
balances the pair} 3420 258 0 0 0.2 0.2 {}
C {lab_pin.sym} 3080 180 0 0 {name=l25 lab=cm}
N 20 -320 20 -290 {}
N 20 -360 20 -320 {}
N -40 -290 -20 -290 {}
N -40 -290 -40 -220 {}
N -40 -220 20 -220 {}
N 20 -260 20 -220 {}
N -100 -220 -40 -220 {}
N 280 -320 280 -290 {}
N 280 -360 280 -320 {}
N 280 250 280 280 {}
N 280 280 280 320 {}
N 220 250 240 250 {}
N 220 180 220 250 {}
N 220 180 280 180 {}
N 280 -260 280 180 {}
N 280 180 280 220 {}
N 930 -320 930 -290 {}
N 930 -360 930 -320 {}
N 670 -180 670 -150 {}
N 800 -40 800 -10 {}
N 1060 -180 1060 -150 {}
N 1190 -40 1190 -10 {}
N 930 -260 930 -220 {}
N 670 -220 670 -180 {}
N 1060 -220 1060 -180 {}
N 800 -220 800 -40 {}
N 1190 -220 1190 -40 {}
N 670 -220 800 -220 {}
N 800 -220 930 -220 {}
N 930 -220 1060 -220 {}
N 1060 -220 1190 -220 {}
N 570 -150 630 -150 {}
N 960 -150 1020 -150 {}
N 670 250 670 280 {}
N 800 250 800 280 {}
N 1060 250 1060 280 {}
N 1190 250 1190 280 {}
N 670 280 670 320 {}
N 800 280 800 320 {}
N 1060 280 1060 320 {}
N 1190 280 1190 320 {}
N 670 -120 670 150 {}
N 670 150 670 220 {}
N 800 20 800 150 {}
N 800 150 800 220 {}
N 670 150 800 150 {}
N 1060 -120 1060 150 {}
N 1060 150 1060 220 {}
N 1190 20 1190 150 {}
N 1190 150 1190 220 {}
N 1060 150 1190 150 {}
N 1450 -320 1450 -290 {}
N 1450 -360 1450 -320 {}
N 1450 -260 1450 -110 {}
N 1450 -110 1450 -70 {}
N 1390 -40 1410 -40 {}
N 1390 -110 1390 -40 {}
N 1390 -110 1450 -110 {}
N 1572 -40 1592 -40 {}
N 1572 -110 1572 -40 {}
N 1450 -110 1572 -110 {}
N 1450 -10 1450 20 {}
N 1450 20 1632 20 {}
N 1632 -10 1632 20 {}
N 1632 -150 1632 -70 {}
N 1632 -150 1712 -150 {}
N 1712 -150 1762 -150 {}
N 1762 -150 1812 -150 {}
N 1812 -150 1862 -150 {}
N 1970 -320 1970 -290 {}
N 1970 250 1970 280 {}
N 1970 -360 1970 -320 {}
N 1970 280 1970 320 {}
N 1712 -90 1762 -90 {}
N 1762 -90 1812 -90 {}
N 1812 -90 1862 -90 {}
N 1862 -90 1970 -90 {}
N 1970 -260 1970 -90 {}
N 1970 -90 1970 220 {}
N 1970 -90 2030 -90 {}
N 2230 -320 2230 -290 {}
N 2230 -360 2230 -320 {}
N 2230 -260 2230 -110 {}
N 2230 -110 2230 -70 {}
N 2170 -40 2190 -40 {}
N 2170 -110 2170 -40 {}
N 2170 -110 2230 -110 {}
N 2352 -40 2372 -40 {}
N 2352 -110 2352 -40 {}
N 2230 -110 2352 -110 {}
N 2230 -10 2230 20 {}
N 2230 20 2412 20 {}
N 2412 -10 2412 20 {}
N 2412 -150 2412 -70 {}
N 2412 -150 2492 -150 {}
N 2492 -150 2542 -150 {}
N 2542 -150 2592 -150 {}
N 2592 -150 2642 -150 {}
N 2750 -320 2750 -290 {}
N 2750 250 2750 280 {}
N 2750 -360 2750 -320 {}
N 2750 280 2750 320 {}
N 2492 -90 2542 -90 {}
N 2542 -90 2592 -90 {}
N 2592 -90 2642 -90 {}
N 2642 -90 2750 -90 {}
N 2750 -260 2750 -90 {}
N 2750 -90 2750 220 {}
N 2750 -90 2810 -90 {}
N 3140 -320 3140 -290 {}
N 3140 -360 3140 -320 {}
N 3140 -180 3140 -150 {}
N 3400 -180 3400 -150 {}
N 3140 -260 3140 -220 {}
N 3140 -220 3140 -180 {}
N 3400 -220 3400 -180 {}
N 3140 -220 3400 -220 {}
N 3040 -150 3100 -150 {}
N 3300 -150 3360 -150 {}
N 3140 250 3140 280 {}
N 3400 250 3400 280 {}
N 3140 280 3140 320 {}
N 3400 280 3400 320 {}
N 3080 250 3100 250 {}
N 3080 180 3080 250 {}
N 3080 180 3140 180 {}
N 3140 -120 3140 180 {}
N 3140 180 3140 220 {}
N 3340 250 3360 250 {}
N 3340 180 3340 250 {}
N 3340 180 3400 180 {}
N 3400 -120 3400 180 {}
N 3400 180 3400 220 {}
N -60 -360 20 -360 {}
N 20 -360 280 -360 {}
N 280 -360 930 -360 {}
N 930 -360 1450 -360 {}
N 1450 -360 1970 -360 {}
N 1970 -360 2230 -360 {}
N 2230 -360 2750 -360 {}
N 2750 -360 3140 -360 {}
N 200 320 280 320 {}
N 280 320 670 320 {}
N 670 320 800 320 {}
N 800 320 1060 320 {}
N 1060 320 1190 320 {}
N 1190 320 1970 320 {}
N 1970 320 2750 320 {}
N 2750 320 3140 320 {}
N 3140 320 3400 320 {}
