v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 3080 -660 3080 -600 {lab=nm}
N 2680 -660 2680 -600 {lab=nm}
N 2280 -660 3080 -660 {lab=nm}
N 2280 -600 2280 -660 {lab=nm}
N 3120 -420 3120 -380 {lab=vcc}
N 3120 -570 3120 -480 {lab=y3}
N 2820 -170 2820 -120 {lab=isq}
N 2520 -170 2520 -120 {lab=nm}
N 2820 -300 2820 -230 {lab=yo}
N 2520 -340 2520 -230 {lab=yi}
N 2820 -360 2820 -300 {lab=yo}
N 2460 -300 2820 -300 {lab=yo}
N 2460 -360 2460 -300 {lab=yo}
N 2420 -360 2460 -360 {lab=yo}
N 2820 -420 2820 -360 {lab=yo}
N 2420 -420 2420 -360 {lab=yo}
N 2520 -340 2620 -340 {lab=yi}
N 2520 -380 2520 -340 {lab=yi}
N 2220 -380 2520 -380 {lab=yi}
N 2620 -420 2620 -340 {lab=yi}
N 2220 -420 2220 -380 {lab=yi}
N 2820 -520 2820 -480 {lab=y2}
N 2620 -520 2620 -480 {lab=y2}
N 2620 -520 2820 -520 {lab=y2}
N 2720 -570 2720 -520 {lab=y2}
N 2420 -520 2420 -480 {lab=y1}
N 2220 -520 2220 -480 {lab=y1}
N 2220 -520 2420 -520 {lab=y1}
N 2320 -570 2320 -520 {lab=y1}
N 3120 -630 3120 -700 {lab=VDD}
N 2720 -630 2720 -700 {lab=VDD}
N 2320 -630 2320 -700 {lab=VDD}
N 3260 500 3280 500 {lab=vcb}
N 3260 430 3260 500 {lab=vcb}
N 3320 430 3260 430 {lab=vcb}
N 3260 350 3280 350 {lab=vcc}
N 3260 280 3260 350 {lab=vcc}
N 3320 280 3260 280 {lab=vcc}
N 3320 320 3320 250 {lab=vcc}
N 3320 530 3320 600 {lab=vref}
N 3320 380 3320 470 {lab=vcb}
N 2920 320 2920 250 {lab=nm}
N 2920 530 2920 600 {lab=nr}
N 2920 380 2920 470 {lab=mc}
N 1780 130 1780 300 {lab=gb2}
N 1400 130 1780 130 {lab=gb2}
N 1600 70 1700 70 {lab=vcm_sense}
N 1400 70 1500 70 {lab=von}
N 1820 1530 1820 1700 {lab=VSS}
N 1860 300 1860 1700 {lab=VSS}
N 1780 300 1780 1500 {lab=gb2}
N 1820 1500 1860 1500 {lab=VSS}
N 1820 1420 1860 1420 {lab=VSS}
N 1820 1450 1820 1470 {lab=mb2_15}
N 1820 1340 1860 1340 {lab=VSS}
N 1820 1370 1820 1390 {lab=mb2_14}
N 1820 1260 1860 1260 {lab=VSS}
N 1820 1290 1820 1310 {lab=mb2_13}
N 1820 1180 1860 1180 {lab=VSS}
N 1820 1210 1820 1230 {lab=mb2_12}
N 1820 1100 1860 1100 {lab=VSS}
N 1820 1130 1820 1150 {lab=mb2_11}
N 1820 1020 1860 1020 {lab=VSS}
N 1820 1050 1820 1070 {lab=mb2_10}
N 1820 940 1860 940 {lab=VSS}
N 1820 970 1820 990 {lab=mb2_9}
N 1820 860 1860 860 {lab=VSS}
N 1820 890 1820 910 {lab=mb2_8}
N 1820 780 1860 780 {lab=VSS}
N 1820 810 1820 830 {lab=mb2_7}
N 1820 700 1860 700 {lab=VSS}
N 1820 730 1820 750 {lab=mb2_6}
N 1820 620 1860 620 {lab=VSS}
N 1820 650 1820 670 {lab=mb2_5}
N 1820 540 1860 540 {lab=VSS}
N 1820 570 1820 590 {lab=mb2_4}
N 1820 460 1860 460 {lab=VSS}
N 1820 490 1820 510 {lab=mb2_3}
N 1820 380 1860 380 {lab=VSS}
N 1820 410 1820 430 {lab=mb2_2}
N 1820 300 1860 300 {lab=VSS}
N 1820 330 1820 350 {lab=mb2_1}
N 1280 130 1280 300 {lab=gb1}
N 900 130 1280 130 {lab=gb1}
N 1100 70 1200 70 {lab=vcm_sense}
N 900 70 1000 70 {lab=vop}
N 1320 1530 1320 1700 {lab=VSS}
N 1360 300 1360 1700 {lab=VSS}
N 1280 300 1280 1500 {lab=gb1}
N 1320 1500 1360 1500 {lab=VSS}
N 1320 1420 1360 1420 {lab=VSS}
N 1320 1450 1320 1470 {lab=mb1_15}
N 1320 1340 1360 1340 {lab=VSS}
N 1320 1370 1320 1390 {lab=mb1_14}
N 1320 1260 1360 1260 {lab=VSS}
N 1320 1290 1320 1310 {lab=mb1_13}
N 1320 1180 1360 1180 {lab=VSS}
N 1320 1210 1320 1230 {lab=mb1_12}
N 1320 1100 1360 1100 {lab=VSS}
N 1320 1130 1320 1150 {lab=mb1_11}
N 1320 1020 1360 1020 {lab=VSS}
N 1320 1050 1320 1070 {lab=mb1_10}
N 1320 940 1360 940 {lab=VSS}
N 1320 970 1320 990 {lab=mb1_9}
N 1320 860 1360 860 {lab=VSS}
N 1320 890 1320 910 {lab=mb1_8}
N 1320 780 1360 780 {lab=VSS}
N 1320 810 1320 830 {lab=mb1_7}
N 1320 700 1360 700 {lab=VSS}
N 1320 730 1320 750 {lab=mb1_6}
N 1320 620 1360 620 {lab=VSS}
N 1320 650 1320 670 {lab=mb1_5}
N 1320 540 1360 540 {lab=VSS}
N 1320 570 1320 590 {lab=mb1_4}
N 1320 460 1360 460 {lab=VSS}
N 1320 490 1320 510 {lab=mb1_3}
N 1320 380 1360 380 {lab=VSS}
N 1320 410 1320 430 {lab=mb1_2}
N 1320 300 1360 300 {lab=VSS}
N 1320 330 1320 350 {lab=mb1_1}
N 780 130 780 300 {lab=ga2}
N 400 130 780 130 {lab=ga2}
N 600 70 700 70 {lab=vcm_sense}
N 400 70 500 70 {lab=von}
N 820 1530 820 1700 {lab=VSS}
N 860 300 860 1700 {lab=VSS}
N 780 300 780 1500 {lab=ga2}
N 820 1500 860 1500 {lab=VSS}
N 820 1420 860 1420 {lab=VSS}
N 820 1450 820 1470 {lab=ma2_15}
N 820 1340 860 1340 {lab=VSS}
N 820 1370 820 1390 {lab=ma2_14}
N 820 1260 860 1260 {lab=VSS}
N 820 1290 820 1310 {lab=ma2_13}
N 820 1180 860 1180 {lab=VSS}
N 820 1210 820 1230 {lab=ma2_12}
N 820 1100 860 1100 {lab=VSS}
N 820 1130 820 1150 {lab=ma2_11}
N 820 1020 860 1020 {lab=VSS}
N 820 1050 820 1070 {lab=ma2_10}
N 820 940 860 940 {lab=VSS}
N 820 970 820 990 {lab=ma2_9}
N 820 860 860 860 {lab=VSS}
N 820 890 820 910 {lab=ma2_8}
N 820 780 860 780 {lab=VSS}
N 820 810 820 830 {lab=ma2_7}
N 820 700 860 700 {lab=VSS}
N 820 730 820 750 {lab=ma2_6}
N 820 620 860 620 {lab=VSS}
N 820 650 820 670 {lab=ma2_5}
N 820 540 860 540 {lab=VSS}
N 820 570 820 590 {lab=ma2_4}
N 820 460 860 460 {lab=VSS}
N 820 490 820 510 {lab=ma2_3}
N 820 380 860 380 {lab=VSS}
N 820 410 820 430 {lab=ma2_2}
N 820 300 860 300 {lab=VSS}
N 820 330 820 350 {lab=ma2_1}
N 280 130 280 300 {lab=ga1}
N -100 130 280 130 {lab=ga1}
N 100 70 200 70 {lab=vcm_sense}
N -100 70 0 70 {lab=vop}
N 320 1530 320 1700 {lab=VSS}
N 360 300 360 1700 {lab=VSS}
N 280 300 280 1500 {lab=ga1}
N 320 1500 360 1500 {lab=VSS}
N 320 1420 360 1420 {lab=VSS}
N 320 1450 320 1470 {lab=ma1_15}
N 320 1340 360 1340 {lab=VSS}
N 320 1370 320 1390 {lab=ma1_14}
N 320 1260 360 1260 {lab=VSS}
N 320 1290 320 1310 {lab=ma1_13}
N 320 1180 360 1180 {lab=VSS}
N 320 1210 320 1230 {lab=ma1_12}
N 320 1100 360 1100 {lab=VSS}
N 320 1130 320 1150 {lab=ma1_11}
N 320 1020 360 1020 {lab=VSS}
N 320 1050 320 1070 {lab=ma1_10}
N 320 940 360 940 {lab=VSS}
N 320 970 320 990 {lab=ma1_9}
N 320 860 360 860 {lab=VSS}
N 320 890 320 910 {lab=ma1_8}
N 320 780 360 780 {lab=VSS}
N 320 810 320 830 {lab=ma1_7}
N 320 700 360 700 {lab=VSS}
N 320 730 320 750 {lab=ma1_6}
N 320 620 360 620 {lab=VSS}
N 320 650 320 670 {lab=ma1_5}
N 320 540 360 540 {lab=VSS}
N 320 570 320 590 {lab=ma1_4}
N 320 460 360 460 {lab=VSS}
N 320 490 320 510 {lab=ma1_3}
N 320 380 360 380 {lab=VSS}
N 320 410 320 430 {lab=ma1_2}
N 320 300 360 300 {lab=VSS}
N 320 330 320 350 {lab=ma1_1}
N -880 200 -880 270 {lab=vcm}
N -920 200 -880 200 {lab=vcm}
N -920 300 -920 200 {lab=vcm}
N -880 1530 -880 1700 {lab=VSS}
N -840 300 -840 1700 {lab=VSS}
N -920 300 -920 1500 {lab=vcm}
N -880 1500 -840 1500 {lab=VSS}
N -880 1420 -840 1420 {lab=VSS}
N -880 1450 -880 1470 {lab=mr_15}
N -880 1340 -840 1340 {lab=VSS}
N -880 1370 -880 1390 {lab=mr_14}
N -880 1260 -840 1260 {lab=VSS}
N -880 1290 -880 1310 {lab=mr_13}
N -880 1180 -840 1180 {lab=VSS}
N -880 1210 -880 1230 {lab=mr_12}
N -880 1100 -840 1100 {lab=VSS}
N -880 1130 -880 1150 {lab=mr_11}
N -880 1020 -840 1020 {lab=VSS}
N -880 1050 -880 1070 {lab=mr_10}
N -880 940 -840 940 {lab=VSS}
N -880 970 -880 990 {lab=mr_9}
N -880 860 -840 860 {lab=VSS}
N -880 890 -880 910 {lab=mr_8}
N -880 780 -840 780 {lab=VSS}
N -880 810 -880 830 {lab=mr_7}
N -880 700 -840 700 {lab=VSS}
N -880 730 -880 750 {lab=mr_6}
N -880 620 -840 620 {lab=VSS}
N -880 650 -880 670 {lab=mr_5}
N -880 540 -840 540 {lab=VSS}
N -880 570 -880 590 {lab=mr_4}
N -880 460 -840 460 {lab=VSS}
N -880 490 -880 510 {lab=mr_3}
N -880 380 -840 380 {lab=VSS}
N -880 410 -880 430 {lab=mr_2}
N -880 300 -840 300 {lab=VSS}
N -880 330 -880 350 {lab=mr_1}
N 20 -420 20 -360 {lab=VSS}
N 20 -520 20 -480 {lab=vbp}
N -40 -600 -20 -600 {lab=vbp}
N -40 -520 -40 -600 {lab=vbp}
N 20 -520 -40 -520 {lab=vbp}
N 20 -570 20 -520 {lab=vbp}
N 20 -630 20 -700 {lab=VDD}
N -280 -420 -280 -360 {lab=VSS}
N -340 -450 -320 -450 {lab=vbs}
N -340 -510 -340 -450 {lab=vbs}
N -280 -510 -340 -510 {lab=vbs}
N -280 -570 -280 -480 {lab=vbs}
N -280 -630 -280 -700 {lab=VDD}
N -880 -380 -580 -380 {lab=vcm}
N -880 -570 -880 -380 {lab=vcm}
N -580 -420 -580 -380 {lab=vcm}
N -580 -570 -580 -480 {lab=i3}
N -580 -630 -580 -700 {lab=VDD}
N -880 -630 -880 -700 {lab=VDD}
N -1240 -600 -1220 -600 {lab=ib}
N -1240 -520 -1240 -600 {lab=ib}
N -1180 -520 -1240 -520 {lab=ib}
N -1180 -570 -1180 -520 {lab=ib}
N -1180 -630 -1180 -700 {lab=VDD}
N -1300 1700 1860 1700 {lab=VSS}
N -1300 -700 3120 -700 {lab=VDD}
C {lab_pin.sym} -1300 -700 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -1300 1700 0 0 {name=l2 lab=VSS}
C {ipin.sym} -1600 -600 0 0 {name=p1 lab=vop}
C {ipin.sym} -1600 -560 0 0 {name=p2 lab=von}
C {opin.sym} -1600 -520 0 1 {name=p3 lab=vcm}
C {ipin.sym} -1600 -480 0 0 {name=p4 lab=vcm_sense}
C {iopin.sym} -1600 -440 0 1 {name=p5 lab=isq}
C {iopin.sym} -1600 -400 0 1 {name=p6 lab=vref}
C {iopin.sym} -1600 -360 0 1 {name=p7 lab=ib}
C {ipin.sym} -1600 -320 0 0 {name=p8 lab=swap}
C {ipin.sym} -1600 -280 0 0 {name=p9 lab=far}
C {iopin.sym} -1600 -240 0 1 {name=p10 lab=VDD}
C {iopin.sym} -1600 -200 0 1 {name=p11 lab=VSS}
T {square-law devices are stacks of sixteen 0.5/0.13 um NMOS: the halo implant keeps Vgs at I0 near 0.13 V at fast_hot, where a long device needs a negative Vgs} -1300 -1000 0 0 0.3 0.3 {}
T {swap trades the pair and replica roles of groups a and b, and the mirror halves with them} -1300 -950 0 0 0.3 0.3 {}
T {the mirror is a low-voltage cascode, so the replica cascodes MC and MC2 keep their headroom at 1.08 V} -1300 -900 0 0 0.3 0.3 {}
T {the MCB and MCC stack carries a copy of the replica current and holds the replica drain nr at vref} -1300 -850 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1100 1100 0 0 {name=XSW VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -1140 1100 0 0 {name=l3 lab=swap}
C {lab_pin.sym} -1060 1100 0 1 {name=l4 lab=swapb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1100 1250 0 0 {name=XFR VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -1140 1250 0 0 {name=l5 lab=far}
C {lab_pin.sym} -1060 1250 0 1 {name=l6 lab=farb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -600 0 0 {name=MPD l=5u w=0.3u ng=1 m=23 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -600 0 1 {name=l7 lab=VDD}
T {10 nA from bias, 0.43 nA a unit} -1150 -565 0 0 0.2 0.2 {}
C {lab_pin.sym} -1240 -520 0 0 {name=l8 lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -600 0 0 {name=MI1 l=5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -600 0 0 {name=l9 lab=ib}
C {lab_pin.sym} -880 -600 0 1 {name=l10 lab=VDD}
T {I0 near, one unit} -850 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -600 0 0 {name=MI3 l=5u w=0.3u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -600 0 0 {name=l11 lab=ib}
C {lab_pin.sym} -580 -600 0 1 {name=l12 lab=VDD}
T {far adds three units} -550 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -450 0 0 {name=MIS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -450 0 0 {name=l13 lab=farb}
C {lab_pin.sym} -580 -450 0 1 {name=l14 lab=VDD}
T {far switch} -550 -415 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -380 0 0 {name=l15 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=MFS l=5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -600 0 0 {name=l16 lab=ib}
C {lab_pin.sym} -280 -600 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -450 0 0 {name=MFD l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -450 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -280 -360 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -280 -510 0 1 {name=l20 lab=vbs}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MBP l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -600 0 1 {name=l21 lab=VDD}
T {weak diode, vbp about 0.3 V below the mirror gates} 50 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MKP l=10u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l22 lab=vbs}
C {lab_pin.sym} 20 -450 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -360 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 20 -520 0 1 {name=l25 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 300 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vcm replica at I0} -850 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 380 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 460 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 540 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 620 0 0 {name=MR5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 700 0 0 {name=MR6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 780 0 0 {name=MR7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 860 0 0 {name=MR8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 940 0 0 {name=MR9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1020 0 0 {name=MR10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1100 0 0 {name=MR11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1180 0 0 {name=MR12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1260 0 0 {name=MR13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1340 0 0 {name=MR14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1420 0 0 {name=MR15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1500 0 0 {name=MR16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 200 0 1 {name=l26 lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MA11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {square-law device} 350 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=MA12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MA13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MA14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 620 0 0 {name=MA15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MA16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MA17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 860 0 0 {name=MA18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 940 0 0 {name=MA19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1020 0 0 {name=MA110 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MA111 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=MA112 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1260 0 0 {name=MA113 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1340 0 0 {name=MA114 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1420 0 0 {name=MA115 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MA116 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l27 lab=da}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 100 0 0 {name=TA1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 100 0 0 {name=l28 lab=swapb}
C {lab_pin.sym} -100 100 0 1 {name=l29 lab=VSS}
T {gate steering, minimum size} -70 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 100 0 0 {name=TA1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 100 0 0 {name=l30 lab=swap}
C {lab_pin.sym} 0 100 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 0 {name=TA1RN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 100 0 0 {name=l32 lab=swap}
C {lab_pin.sym} 100 100 0 1 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 100 0 0 {name=TA1RP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 100 0 0 {name=l34 lab=swapb}
C {lab_pin.sym} 200 100 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} -100 70 0 0 {name=l36 lab=vop}
C {lab_pin.sym} 200 70 0 1 {name=l37 lab=vcm_sense}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MA21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 380 0 0 {name=MA22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 460 0 0 {name=MA23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 540 0 0 {name=MA24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 0 {name=MA25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MA26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=MA27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 860 0 0 {name=MA28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 940 0 0 {name=MA29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1020 0 0 {name=MA210 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MA211 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1180 0 0 {name=MA212 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1260 0 0 {name=MA213 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1340 0 0 {name=MA214 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1420 0 0 {name=MA215 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MA216 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l38 lab=da}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 100 0 0 {name=TA2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 100 0 0 {name=l39 lab=swapb}
C {lab_pin.sym} 400 100 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 0 {name=TA2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 100 0 0 {name=l41 lab=swap}
C {lab_pin.sym} 500 100 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=TA2RN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 100 0 0 {name=l43 lab=swap}
C {lab_pin.sym} 600 100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 100 0 0 {name=TA2RP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 100 0 0 {name=l45 lab=swapb}
C {lab_pin.sym} 700 100 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 400 70 0 0 {name=l47 lab=von}
C {lab_pin.sym} 700 70 0 1 {name=l48 lab=vcm_sense}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MB11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 380 0 0 {name=MB12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 460 0 0 {name=MB13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 540 0 0 {name=MB14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 620 0 0 {name=MB15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MB16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 780 0 0 {name=MB17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 860 0 0 {name=MB18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 940 0 0 {name=MB19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1020 0 0 {name=MB110 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MB111 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1180 0 0 {name=MB112 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1260 0 0 {name=MB113 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1340 0 0 {name=MB114 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1420 0 0 {name=MB115 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1500 0 0 {name=MB116 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l49 lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=TB1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 100 0 0 {name=l50 lab=swap}
C {lab_pin.sym} 900 100 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=TB1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 100 0 0 {name=l52 lab=swapb}
C {lab_pin.sym} 1000 100 0 1 {name=l53 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 100 0 0 {name=TB1RN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 100 0 0 {name=l54 lab=swapb}
C {lab_pin.sym} 1100 100 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 100 0 0 {name=TB1RP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 100 0 0 {name=l56 lab=swap}
C {lab_pin.sym} 1200 100 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 900 70 0 0 {name=l58 lab=vop}
C {lab_pin.sym} 1200 70 0 1 {name=l59 lab=vcm_sense}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MB21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 380 0 0 {name=MB22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 460 0 0 {name=MB23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 540 0 0 {name=MB24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 620 0 0 {name=MB25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MB26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MB27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 860 0 0 {name=MB28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 940 0 0 {name=MB29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1020 0 0 {name=MB210 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MB211 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1180 0 0 {name=MB212 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1260 0 0 {name=MB213 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1340 0 0 {name=MB214 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1420 0 0 {name=MB215 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MB216 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l60 lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=TB2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 100 0 0 {name=l61 lab=swap}
C {lab_pin.sym} 1400 100 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 100 0 0 {name=TB2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 100 0 0 {name=l63 lab=swapb}
C {lab_pin.sym} 1500 100 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 100 0 0 {name=TB2RN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 100 0 0 {name=l65 lab=swapb}
C {lab_pin.sym} 1600 100 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 100 0 0 {name=TB2RP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 100 0 0 {name=l67 lab=swap}
C {lab_pin.sym} 1700 100 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1400 70 0 0 {name=l69 lab=von}
C {lab_pin.sym} 1700 70 0 1 {name=l70 lab=vcm_sense}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=SDA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 100 0 0 {name=l71 lab=swapb}
C {lab_pin.sym} 2320 100 0 1 {name=l72 lab=VSS}
T {drain steering, one NMOS on each path} 2350 135 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 70 0 1 {name=l73 lab=da}
C {lab_pin.sym} 2320 130 0 1 {name=l74 lab=isq}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 100 0 0 {name=SDAR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2430 100 0 0 {name=l75 lab=swap}
C {lab_pin.sym} 2470 100 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 2470 70 0 1 {name=l77 lab=da}
C {lab_pin.sym} 2470 130 0 1 {name=l78 lab=nr}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=SDB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 100 0 0 {name=l79 lab=swap}
C {lab_pin.sym} 2620 100 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 2620 70 0 1 {name=l81 lab=db}
C {lab_pin.sym} 2620 130 0 1 {name=l82 lab=isq}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 100 0 0 {name=SDBR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2730 100 0 0 {name=l83 lab=swapb}
C {lab_pin.sym} 2770 100 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2770 70 0 1 {name=l85 lab=db}
C {lab_pin.sym} 2770 130 0 1 {name=l86 lab=nr}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 500 0 0 {name=MC l=10u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 500 0 0 {name=l87 lab=vcb}
C {lab_pin.sym} 2920 500 0 1 {name=l88 lab=VSS}
T {replica cascode} 2950 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 350 0 0 {name=MC2 l=10u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 350 0 0 {name=l89 lab=vcc}
C {lab_pin.sym} 2920 350 0 1 {name=l90 lab=VSS}
T {second cascode} 2950 385 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 600 0 1 {name=l91 lab=nr}
C {lab_pin.sym} 2920 250 0 1 {name=l92 lab=nm}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 350 0 0 {name=MCC l=10u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 350 0 1 {name=l93 lab=VSS}
T {copy of the replica current} 3350 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 500 0 0 {name=MCB l=10u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 500 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 3320 600 0 1 {name=l95 lab=vref}
C {lab_pin.sym} 3320 250 0 1 {name=l96 lab=vcc}
C {lab_pin.sym} 3260 430 0 0 {name=l97 lab=vcb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -600 0 0 {name=MP1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -600 0 0 {name=l98 lab=nm}
C {lab_pin.sym} 2320 -600 0 1 {name=l99 lab=VDD}
T {mirror half, long for matching} 2350 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -600 0 0 {name=MP2 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -600 0 0 {name=l100 lab=nm}
C {lab_pin.sym} 2720 -600 0 1 {name=l101 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -600 0 0 {name=MP3 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -600 0 0 {name=l102 lab=nm}
C {lab_pin.sym} 3120 -600 0 1 {name=l103 lab=VDD}
T {copy for the cascode bias} 3150 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -450 0 0 {name=SY1I l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -450 0 0 {name=l104 lab=swap}
C {lab_pin.sym} 2220 -450 0 1 {name=l105 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -450 0 0 {name=SY1O l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -450 0 0 {name=l106 lab=swapb}
C {lab_pin.sym} 2420 -450 0 1 {name=l107 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -450 0 0 {name=SY2I l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -450 0 0 {name=l108 lab=swapb}
C {lab_pin.sym} 2620 -450 0 1 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -450 0 0 {name=SY2O l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -450 0 0 {name=l110 lab=swap}
C {lab_pin.sym} 2820 -450 0 1 {name=l111 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -200 0 0 {name=MQI l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -200 0 0 {name=l112 lab=vbp}
C {lab_pin.sym} 2520 -200 0 1 {name=l113 lab=VDD}
T {input cascode} 2550 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MQO l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -200 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 2820 -200 0 1 {name=l115 lab=VDD}
T {output cascode on isq} 2850 -165 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -120 0 1 {name=l116 lab=nm}
C {lab_pin.sym} 2820 -120 0 1 {name=l117 lab=isq}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -450 0 0 {name=MQ3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -450 0 0 {name=l118 lab=vbp}
C {lab_pin.sym} 3120 -450 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 3120 -380 0 1 {name=l120 lab=vcc}
