v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos-input strongarm, resets itself once decided} -20 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=flen}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=pb}
C {iopin.sym} -400 -150 0 1 {name=p9 lab=park}
C {opin.sym} -400 -120 0 1 {name=p6 lab=cmp}
C {iopin.sym} -400 -90 0 1 {name=p7 lab=VDD}
C {iopin.sym} -400 -60 0 1 {name=p8 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 160 0 0 0 {name=l3 lab=flen}
C {lab_pin.sym} 240 0 0 1 {name=l4 lab=flenb}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1 l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=source}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {100 nA while deciding: the pair stays in weak inversion, so the floor is a fixed fraction of n UT} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=source}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {tail switch} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=1.4u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=pa}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=tail}
T {2 um2 each for 2.2 mV sigma, square so that less drain overlap faces C_r1} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 l=1.4u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=qa}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=tail}
T {matched to M2} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=p}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=outm}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=q}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=outm}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=outm}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=VSS}
T {short: longer nmos leaks more here, which starves the tail when hot} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=outm}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=reset}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=park}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=VSS}
T {empties the pair channels after each decision, so the kickback on C_r1 returns. the tail parks at vref, at or below both inputs, because a channel far below C_r1 draws picoamperes through the gate. p and q stay at vss: parked at vref they left the latch undecided near its floor} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=p}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=reset}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=VSS}
T {reset} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l45 lab=q}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=reset}
C {lab_pin.sym} 20 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l48 lab=VSS}
T {reset} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l49 lab=outm}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=reset}
C {lab_pin.sym} 220 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l52 lab=VSS}
T {reset} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=reset}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=VSS}
T {reset} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=flenb}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=floor}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=VDD}
T {floor enable} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M13 l=1.4u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l61 lab=floor}
C {lab_pin.sym} 780 400 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 820 430 0 1 {name=l63 lab=p}
C {lab_pin.sym} 820 400 0 1 {name=l64 lab=tail}
T {floor: extra current on the inp side, about 10 mV with the buffer offset} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 980 400 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1020 430 0 1 {name=l67 lab=dummy}
C {lab_pin.sym} 1020 400 0 1 {name=l68 lab=VDD}
T {never on, balances the floor load on q. its gate is on inn, to keep gate area off C_r1} 1040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M15 l=1.4u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l69 lab=dummy}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=inn}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=q}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=tail}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 600 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 580 0 0 {name=l73 lab=outm}
C {lab_pin.sym} 140 620 0 0 {name=l74 lab=cmpb}
C {lab_pin.sym} 260 600 0 1 {name=l75 lab=cmp}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 600 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 580 0 0 {name=l76 lab=outp}
C {lab_pin.sym} 340 620 0 0 {name=l77 lab=cmp}
C {lab_pin.sym} 460 600 0 1 {name=l78 lab=cmpb}
T {sr latch, holds cmp between decisions} 140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M22 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l80 lab=clk}
C {lab_pin.sym} 20 830 0 1 {name=l81 lab=pending}
C {lab_pin.sym} 20 800 0 1 {name=l82 lab=VDD}
T {precharge while clk is low, long to leak little} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l83 lab=pending}
C {lab_pin.sym} 180 800 0 0 {name=l84 lab=outp}
C {lab_pin.sym} 220 830 0 1 {name=l85 lab=agreep}
C {lab_pin.sym} 220 800 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l87 lab=agreep}
C {lab_pin.sym} 380 800 0 0 {name=l88 lab=cmp}
C {lab_pin.sym} 420 830 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l91 lab=pending}
C {lab_pin.sym} 580 800 0 0 {name=l92 lab=outm}
C {lab_pin.sym} 620 830 0 1 {name=l93 lab=agreem}
C {lab_pin.sym} 620 800 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l95 lab=agreem}
C {lab_pin.sym} 780 800 0 0 {name=l96 lab=cmpb}
C {lab_pin.sym} 820 830 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l98 lab=VSS}
T {pending falls only once cmp agrees with the winning output, so the decision is captured before the reset} 180 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l99 lab=pending}
C {lab_pin.sym} 1000 830 0 1 {name=l100 lab=VSS}
T {37 fF holds pending low for the rest of the phase. it is a dynamic node because a static latch here was flipped by the simulator in large time steps.} 1000 860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1300 600 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1240 580 0 0 {name=l101 lab=clk}
C {lab_pin.sym} 1240 620 0 0 {name=l102 lab=pending}
C {lab_pin.sym} 1360 600 0 1 {name=l103 lab=runb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 600 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1460 600 0 0 {name=l104 lab=runb}
C {lab_pin.sym} 1540 600 0 1 {name=l105 lab=run}
T {run until decided. the pair must not stay on with its tail at vdd for the rest of the clock phase, because its gate current then pulls C_r1 up by tens of mV.} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M18 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=pullup}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=reset}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=VDD}
T {starved: reset edges of several ns} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l126 lab=run}
C {lab_pin.sym} 220 1030 0 1 {name=l127 lab=pullup}
C {lab_pin.sym} 220 1000 0 1 {name=l128 lab=VDD}
T {switches on the rail side, so the starved channel charges from the rail} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l129 lab=pulldown}
C {lab_pin.sym} 380 1000 0 0 {name=l130 lab=run}
C {lab_pin.sym} 420 1030 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M21 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l133 lab=reset}
C {lab_pin.sym} 580 1000 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 620 1030 0 1 {name=l135 lab=pulldown}
C {lab_pin.sym} 620 1000 0 1 {name=l136 lab=VSS}
T {the reset edge is slow on purpose, so cmp has settled long before outp and outm are pulled down.} 0 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l137 lab=pa}
C {lab_pin.sym} 1180 0 0 0 {name=l138 lab=reset}
C {lab_pin.sym} 1220 30 0 1 {name=l139 lab=p}
C {lab_pin.sym} 1220 0 0 1 {name=l140 lab=tail}
T {cascode, off with the tail switch: while p is reset to vss, pa rests near the tail at vref, so little drain overlap field pulls on C_r1} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l141 lab=qa}
C {lab_pin.sym} 1380 0 0 0 {name=l142 lab=reset}
C {lab_pin.sym} 1420 30 0 1 {name=l143 lab=q}
C {lab_pin.sym} 1420 0 0 1 {name=l144 lab=tail}
T {matched to M27} 1440 40 0 0 0.2 0.2 {}
