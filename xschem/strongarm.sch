v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 300 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -420 0 0 {name=p4 lab=flen}
C {ipin.sym} -200 -500 0 0 {name=p5 lab=pb}
C {iopin.sym} 900 -280 0 1 {name=p6 lab=park}
C {opin.sym} 1140 -100 0 0 {name=p7 lab=cmp}
C {iopin.sym} -200 -600 0 1 {name=p8 lab=VDD}
C {iopin.sym} -200 100 0 1 {name=p9 lab=VSS}
T {pmos-input strongarm, resets itself once decided} -200 -700 0 0 0.3 0.3 {}
C {lab_pin.sym} -200 -300 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 -260 0 1 {name=l2 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M1 l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {100 nA while deciding: the pair stays in weak inversion, so the floor is a fixed fraction of n UT} 480 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail switch} 480 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -310 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parks the tail at vref} 880 -340 0 0 0.2 0.2 {}
N -200 -600 460 -600 {lab=VDD}
N 420 -530 420 -600 {lab=VDD}
N 420 -500 440 -500 {lab=VDD}
N 440 -500 440 -600 {lab=VDD}
N -200 -500 380 -500 {lab=pb}
N 420 -470 420 -430 {lab=source}
C {lab_wire.sym} 420 -450 0 0 {name=l3 sig_type=std_logic lab=source}
N 420 -400 440 -400 {lab=VDD}
C {lab_pin.sym} 440 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l5 sig_type=std_logic lab=reset}
N 180 -340 840 -340 {lab=tail}
C {lab_wire.sym} 760 -340 0 0 {name=l6 sig_type=std_logic lab=tail}
N 420 -370 420 -340 {lab=tail}
N 840 -280 900 -280 {lab=park}
C {lab_pin.sym} 800 -310 0 0 {name=l7 sig_type=std_logic lab=reset}
N 840 -310 860 -310 {lab=VSS}
C {lab_pin.sym} 860 -310 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 60 -420 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
N -200 -420 20 -420 {lab=flen}
N 100 -420 120 -420 {lab=flenb}
N 120 -420 120 -280 {lab=flenb}
N 120 -280 140 -280 {lab=flenb}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -280 0 0 {name=M2 l=1.4u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -280 0 1 {name=M3 l=1.4u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um2 each for 2.2 mV sigma, square so that less drain overlap faces C_r1} 580 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -190 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -190 0 1 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, off with the tail switch: while p is reset to vss, pa rests near the tail at vref, so little drain overlap field pulls on C_r1} 580 -210 0 0 0.2 0.2 {}
N 320 -310 320 -340 {lab=tail}
N 520 -310 520 -340 {lab=tail}
N 320 -280 340 -280 {lab=tail}
N 340 -280 340 -340 {lab=tail}
N 520 -280 500 -280 {lab=tail}
N 500 -280 500 -340 {lab=tail}
N 320 -190 340 -190 {lab=tail}
N 340 -190 340 -280 {lab=tail}
N 520 -190 500 -190 {lab=tail}
N 500 -190 500 -280 {lab=tail}
C {lab_pin.sym} 280 -280 0 1 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 560 -280 0 0 {name=l10 sig_type=std_logic lab=inn}
N 320 -250 320 -220 {lab=pa}
C {lab_wire.sym} 320 -235 0 0 {name=l11 sig_type=std_logic lab=pa}
N 520 -250 520 -220 {lab=qa}
C {lab_wire.sym} 520 -235 0 0 {name=l12 sig_type=std_logic lab=qa}
C {lab_pin.sym} 280 -190 0 1 {name=l13 sig_type=std_logic lab=reset}
C {lab_pin.sym} 560 -190 0 0 {name=l14 sig_type=std_logic lab=reset}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -280 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -190 0 0 {name=M13 l=1.4u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {floor: extra current on the inp side, about 10 mV with the buffer offset} -200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -280 0 1 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -190 0 1 {name=M15 l=1.4u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {never on, balances the floor load on q. its gate is on inn, to keep gate area off C_r1} 720 -250 0 0 0.2 0.2 {}
N 180 -310 180 -340 {lab=tail}
N 660 -310 660 -340 {lab=tail}
C {lab_pin.sym} 180 -280 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 180 -250 180 -220 {lab=floor}
C {lab_wire.sym} 180 -235 0 0 {name=l16 sig_type=std_logic lab=floor}
N 180 -190 200 -190 {lab=tail}
N 200 -190 200 -340 {lab=tail}
C {lab_pin.sym} 140 -190 0 1 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 660 -280 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -280 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 660 -250 660 -220 {lab=dummy}
C {lab_wire.sym} 660 -235 0 0 {name=l20 sig_type=std_logic lab=dummy}
N 660 -190 640 -190 {lab=tail}
N 640 -190 640 -340 {lab=tail}
C {lab_pin.sym} 700 -190 0 0 {name=l21 sig_type=std_logic lab=inn}
N 320 -160 320 -130 {lab=p}
N 320 -145 180 -145 {lab=p}
N 180 -145 180 -160 {lab=p}
C {lab_wire.sym} 250 -145 0 0 {name=l22 sig_type=std_logic lab=p}
N 520 -160 520 -130 {lab=q}
N 520 -145 660 -145 {lab=q}
N 660 -145 660 -160 {lab=q}
C {lab_wire.sym} 590 -145 0 0 {name=l23 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -100 0 1 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -10 0 1 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -10 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short: longer nmos leaks more here, which starves the tail when hot} 580 -20 0 0 0.2 0.2 {}
N 320 -100 300 -100 {lab=VDD}
C {lab_pin.sym} 300 -100 0 0 {name=l24 sig_type=std_logic lab=VDD}
N 520 -100 540 -100 {lab=VDD}
C {lab_pin.sym} 540 -100 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 320 -70 320 -40 {lab=outm}
N 520 -70 520 -40 {lab=outp}
N 360 -100 360 -10 {lab=outp}
N 480 -100 480 -10 {lab=outm}
N 320 -60 480 -60 {lab=outm}
N 520 -50 360 -50 {lab=outp}
N 320 -10 300 -10 {lab=VSS}
N 300 -10 300 20 {lab=VSS}
N 300 20 320 20 {lab=VSS}
N 520 -10 540 -10 {lab=VSS}
N 540 -10 540 20 {lab=VSS}
N 540 20 520 20 {lab=VSS}
T {empties the pair channels after each decision, so the kickback on C_r1 returns. the tail parks at vref, at or below both inputs, because a channel far below C_r1 draws picoamperes through the gate. p and q stay at vss: parked at vref they left the latch undecided near its floor} -200 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 40 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 40 0 1 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 40 0 1 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 -145 200 10 {lab=p}
N 320 -45 280 -45 {lab=outm}
N 280 -45 280 10 {lab=outm}
N 520 -45 560 -45 {lab=outp}
N 560 -45 560 10 {lab=outp}
N 640 -145 640 10 {lab=q}
N 200 40 220 40 {lab=VSS}
N 220 40 220 100 {lab=VSS}
N 200 70 200 100 {lab=VSS}
C {lab_pin.sym} 160 40 0 1 {name=l26 sig_type=std_logic lab=reset}
N 280 40 300 40 {lab=VSS}
N 300 40 300 100 {lab=VSS}
N 280 70 280 100 {lab=VSS}
C {lab_pin.sym} 240 40 0 1 {name=l27 sig_type=std_logic lab=reset}
N 560 40 540 40 {lab=VSS}
N 540 40 540 100 {lab=VSS}
N 560 70 560 100 {lab=VSS}
C {lab_pin.sym} 600 40 0 0 {name=l28 sig_type=std_logic lab=reset}
N 640 40 620 40 {lab=VSS}
N 620 40 620 100 {lab=VSS}
N 640 70 640 100 {lab=VSS}
C {lab_pin.sym} 680 40 0 0 {name=l29 sig_type=std_logic lab=reset}
N 320 20 320 100 {lab=VSS}
N 520 20 520 100 {lab=VSS}
N -200 100 700 100 {lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 960 -100 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 960 40 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
T {sr latch, holds cmp between decisions} 900 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -120 0 1 {name=l30 sig_type=std_logic lab=outm}
C {lab_pin.sym} 900 20 0 1 {name=l31 sig_type=std_logic lab=outp}
N 1020 -100 1060 -100 {lab=cmp}
N 1060 -100 1060 -20 {lab=cmp}
N 1060 -20 880 -20 {lab=cmp}
N 880 -20 880 60 {lab=cmp}
N 880 60 900 60 {lab=cmp}
N 1060 -100 1140 -100 {lab=cmp}
N 1020 40 1040 40 {lab=cmpb}
N 1040 40 1040 -60 {lab=cmpb}
N 1040 -60 860 -60 {lab=cmpb}
N 860 -60 860 -80 {lab=cmpb}
N 860 -80 900 -80 {lab=cmpb}
N -200 200 1000 200 {lab=VDD}
C {lab_pin.sym} -200 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
N -200 600 1000 600 {lab=VSS}
C {lab_pin.sym} -200 600 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=M22 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge while clk is low, long to leak little} -200 340 0 0 0.2 0.2 {}
N 120 270 120 200 {lab=VDD}
N 120 300 140 300 {lab=VDD}
N 140 300 140 200 {lab=VDD}
N -200 300 80 300 {lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 530 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 530 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pending falls only once cmp agrees with the winning output, so the decision is captured before the reset} -200 640 0 0 0.2 0.2 {}
N 120 330 120 380 {lab=pending}
N 120 380 540 380 {lab=pending}
C {lab_wire.sym} 480 380 0 0 {name=l34 sig_type=std_logic lab=pending}
N 220 410 220 380 {lab=pending}
N 340 410 340 380 {lab=pending}
N 220 470 220 500 {lab=agreep}
C {lab_wire.sym} 220 485 0 0 {name=l35 sig_type=std_logic lab=agreep}
N 340 470 340 500 {lab=agreem}
C {lab_wire.sym} 340 485 0 0 {name=l36 sig_type=std_logic lab=agreem}
C {lab_pin.sym} 180 440 0 1 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 530 0 1 {name=l38 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 300 440 0 1 {name=l39 sig_type=std_logic lab=outm}
C {lab_pin.sym} 300 530 0 1 {name=l40 sig_type=std_logic lab=cmpb}
N 220 440 260 440 {lab=VSS}
N 220 530 260 530 {lab=VSS}
N 340 440 380 440 {lab=VSS}
N 340 530 380 530 {lab=VSS}
N 260 440 260 600 {lab=VSS}
N 380 440 380 600 {lab=VSS}
N 220 560 220 600 {lab=VSS}
N 340 560 340 600 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 440 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {37 fF holds pending low for the rest of the phase. it is a dynamic node because a static latch here was flipped by the simulator in large time steps.} 500 460 0 0 0.2 0.2 {}
N 460 410 460 380 {lab=pending}
N 460 470 460 600 {lab=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 360 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 760 360 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
T {run until decided. the pair must not stay on with its tail at vdd for the rest of the clock phase, because its gate current then pulls C_r1 up by tens of mV.} 500 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 340 0 1 {name=l41 sig_type=std_logic lab=clk}
N 660 360 720 360 {lab=runb}
C {lab_wire.sym} 690 360 0 0 {name=l42 sig_type=std_logic lab=runb}
N 800 360 840 360 {lab=run}
N 840 360 840 300 {lab=run}
N 840 300 880 300 {lab=run}
N 840 360 840 560 {lab=run}
N 840 560 880 560 {lab=run}
C {lab_wire.sym} 820 360 0 0 {name=l43 sig_type=std_logic lab=run}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 390 0 0 {name=M18 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=M21 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 560 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starved: reset edges of several ns. the reset edge is slow on purpose, so cmp has settled long before outp and outm are pulled down.} 1000 470 0 0 0.2 0.2 {}
T {switches on the rail side, so the starved channel charges from the rail} 1000 290 0 0 0.2 0.2 {}
N 920 270 920 200 {lab=VDD}
N 920 300 940 300 {lab=VDD}
N 940 300 940 200 {lab=VDD}
N 920 330 920 360 {lab=pullup}
C {lab_wire.sym} 920 345 0 0 {name=l44 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 880 390 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 390 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 920 420 920 450 {lab=reset}
N 920 435 980 435 {lab=reset}
C {lab_pin.sym} 980 435 0 1 {name=l47 sig_type=std_logic lab=reset}
C {lab_pin.sym} 880 480 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 480 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 920 510 920 530 {lab=pulldown}
C {lab_wire.sym} 920 520 0 0 {name=l50 sig_type=std_logic lab=pulldown}
N 920 590 920 600 {lab=VSS}
N 920 560 940 560 {lab=VSS}
N 940 560 940 600 {lab=VSS}
C {lab_wire.sym} 400 -60 0 0 {name=l51 sig_type=std_logic lab=outm}
C {lab_wire.sym} 440 -50 0 0 {name=l52 sig_type=std_logic lab=outp}
C {lab_wire.sym} 120 -350 0 0 {name=l53 sig_type=std_logic lab=flenb}
C {lab_wire.sym} 950 -60 0 0 {name=l54 sig_type=std_logic lab=cmpb}
