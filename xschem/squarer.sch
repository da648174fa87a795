v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each square-law device is driven by its own source follower, which lifts vcm by about 0.2 V} -400 -300 0 0 0.3 0.3 {}
T {swap trades the pair and replica roles of groups a and b, and the mirror halves with them} -400 -270 0 0 0.3 0.3 {}
T {pair drains sit on isq at vref, and MC with MC2 holds the replica drain there too} -400 -240 0 0 0.3 0.3 {}
T {the MCB and MCC stack carries a copy of the replica current, so a pga common-mode error moves both alike} -400 -210 0 0 0.3 0.3 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=vop}
C {ipin.sym} -400 -130 0 0 {name=p2 lab=von}
C {opin.sym} -400 -100 0 1 {name=p3 lab=vcm}
C {ipin.sym} -400 -70 0 0 {name=p4 lab=vcm_sense}
C {iopin.sym} -400 -40 0 1 {name=p5 lab=isq}
C {iopin.sym} -400 -10 0 1 {name=p6 lab=vref}
C {iopin.sym} -400 20 0 1 {name=p7 lab=ib}
C {ipin.sym} -400 50 0 0 {name=p8 lab=swap}
C {ipin.sym} -400 80 0 0 {name=p9 lab=far}
C {iopin.sym} -400 110 0 1 {name=p10 lab=VDD}
C {iopin.sym} -400 140 0 1 {name=p11 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=XSW VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 0 0 1 {name=l1 lab=swapb}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=swap}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 0 0 0 {name=XFR VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 460 0 0 1 {name=l3 lab=farb}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=far}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPD l=5u w=0.3u ng=1 m=23 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 860 30 0 1 {name=l7 lab=ib}
C {lab_pin.sym} 860 0 0 1 {name=l8 lab=VDD}
T {10 nA from bias, 0.43 nA a unit} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MI1 l=5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1280 30 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 1280 0 0 1 {name=l12 lab=VDD}
T {I0 near, one unit} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MI3 l=5u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1700 30 0 1 {name=l15 lab=i3}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=VDD}
T {I0 far, five units (the near pair squares a little harder)} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MIS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l17 lab=i3}
C {lab_pin.sym} 2080 0 0 0 {name=l18 lab=farb}
C {lab_pin.sym} 2120 30 0 1 {name=l19 lab=vcm}
C {lab_pin.sym} 2120 0 0 1 {name=l20 lab=VDD}
T {far switch} 2160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MCB l=10u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l21 lab=vcb}
C {lab_pin.sym} 2500 0 0 0 {name=l22 lab=vcb}
C {lab_pin.sym} 2540 30 0 1 {name=l23 lab=vref}
C {lab_pin.sym} 2540 0 0 1 {name=l24 lab=VSS}
T {replica cascode bias on vref, same density as MC} 2580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=MCC l=10u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 2920 0 0 0 {name=l26 lab=vcc}
C {lab_pin.sym} 2960 30 0 1 {name=l27 lab=vcb}
C {lab_pin.sym} 2960 0 0 1 {name=l28 lab=VSS}
T {stacked diode, holds the drain of MC at vcb} 3000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MC l=10u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l29 lab=mc}
C {lab_pin.sym} -20 220 0 0 {name=l30 lab=vcb}
C {lab_pin.sym} 20 250 0 1 {name=l31 lab=nr}
C {lab_pin.sym} 20 220 0 1 {name=l32 lab=VSS}
T {replica cascode, long so its Vgs tracks MCB} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MC2 l=10u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l33 lab=nm}
C {lab_pin.sym} 400 220 0 0 {name=l34 lab=vcc}
C {lab_pin.sym} 440 250 0 1 {name=l35 lab=mc}
C {lab_pin.sym} 440 220 0 1 {name=l36 lab=VSS}
T {second cascode} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MFS l=5u w=0.3u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 820 220 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 860 250 0 1 {name=l39 lab=vbs}
C {lab_pin.sym} 860 220 0 1 {name=l40 lab=VDD}
T {5.2 nA for the follower sinks} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MFD l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l41 lab=vbs}
C {lab_pin.sym} 1240 220 0 0 {name=l42 lab=vbs}
C {lab_pin.sym} 1280 250 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1280 220 0 1 {name=l44 lab=VSS}
T {follower sink diode} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=MSR l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1660 220 0 0 {name=l46 lab=vcm}
C {lab_pin.sym} 1700 250 0 1 {name=l47 lab=sr}
C {lab_pin.sym} 1700 220 0 1 {name=l48 lab=VSS}
T {vcm replica follower} 1740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MKR l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l49 lab=sr}
C {lab_pin.sym} 2080 220 0 0 {name=l50 lab=vbs}
C {lab_pin.sym} 2120 250 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2120 220 0 1 {name=l52 lab=VSS}
T {follower sink, 5.2 nA} 2160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 220 0 0 {name=MPR l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 190 0 1 {name=l53 lab=pr}
C {lab_pin.sym} 2500 220 0 0 {name=l54 lab=sr}
C {lab_pin.sym} 2540 250 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2540 220 0 1 {name=l56 lab=VSS}
T {vcm replica device at I0} 2580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 220 0 0 {name=MPRC l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 190 0 1 {name=l57 lab=vcm}
C {lab_pin.sym} 2920 220 0 0 {name=l58 lab=vcb}
C {lab_pin.sym} 2960 250 0 1 {name=l59 lab=pr}
C {lab_pin.sym} 2960 220 0 1 {name=l60 lab=VSS}
T {holds the replica drain at vref like the pair} 3000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MSA1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l62 lab=ga1}
C {lab_pin.sym} 20 470 0 1 {name=l63 lab=sa1}
C {lab_pin.sym} 20 440 0 1 {name=l64 lab=VSS}
T {follower, long and narrow for the largest shift} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=MKA1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l65 lab=sa1}
C {lab_pin.sym} 400 440 0 0 {name=l66 lab=vbs}
C {lab_pin.sym} 440 470 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 440 440 0 1 {name=l68 lab=VSS}
T {follower sink, long to work at 0.1 V} 480 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MPA1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l69 lab=da}
C {lab_pin.sym} 820 440 0 0 {name=l70 lab=sa1}
C {lab_pin.sym} 860 470 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 860 440 0 1 {name=l72 lab=VSS}
T {square-law device, 10 um for little drain dependence} 900 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MSA2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1240 440 0 0 {name=l74 lab=ga2}
C {lab_pin.sym} 1280 470 0 1 {name=l75 lab=sa2}
C {lab_pin.sym} 1280 440 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 440 0 0 {name=MKA2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=l77 lab=sa2}
C {lab_pin.sym} 1660 440 0 0 {name=l78 lab=vbs}
C {lab_pin.sym} 1700 470 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1700 440 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=MPA2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l81 lab=da}
C {lab_pin.sym} 2080 440 0 0 {name=l82 lab=sa2}
C {lab_pin.sym} 2120 470 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2120 440 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 440 0 0 {name=MSB1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 410 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2500 440 0 0 {name=l86 lab=gb1}
C {lab_pin.sym} 2540 470 0 1 {name=l87 lab=sb1}
C {lab_pin.sym} 2540 440 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 440 0 0 {name=MKB1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 410 0 1 {name=l89 lab=sb1}
C {lab_pin.sym} 2920 440 0 0 {name=l90 lab=vbs}
C {lab_pin.sym} 2960 470 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2960 440 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MPB1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l93 lab=db}
C {lab_pin.sym} -20 660 0 0 {name=l94 lab=sb1}
C {lab_pin.sym} 20 690 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MSB2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 400 660 0 0 {name=l98 lab=gb2}
C {lab_pin.sym} 440 690 0 1 {name=l99 lab=sb2}
C {lab_pin.sym} 440 660 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=MKB2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l101 lab=sb2}
C {lab_pin.sym} 820 660 0 0 {name=l102 lab=vbs}
C {lab_pin.sym} 860 690 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 860 660 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=MPB2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l105 lab=db}
C {lab_pin.sym} 1240 660 0 0 {name=l106 lab=sb2}
C {lab_pin.sym} 1280 690 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1280 660 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=TA1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l109 lab=vop}
C {lab_pin.sym} 1660 660 0 0 {name=l110 lab=swapb}
C {lab_pin.sym} 1700 690 0 1 {name=l111 lab=ga1}
C {lab_pin.sym} 1700 660 0 1 {name=l112 lab=VSS}
T {gate steering, minimum size for charge and gate current} 1740 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 660 0 0 {name=TA1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l113 lab=ga1}
C {lab_pin.sym} 2080 660 0 0 {name=l114 lab=swap}
C {lab_pin.sym} 2120 690 0 1 {name=l115 lab=vop}
C {lab_pin.sym} 2120 660 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 660 0 0 {name=TA1RN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 630 0 1 {name=l117 lab=vcm_sense}
C {lab_pin.sym} 2500 660 0 0 {name=l118 lab=swap}
C {lab_pin.sym} 2540 690 0 1 {name=l119 lab=ga1}
C {lab_pin.sym} 2540 660 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 660 0 0 {name=TA1RP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 630 0 1 {name=l121 lab=ga1}
C {lab_pin.sym} 2920 660 0 0 {name=l122 lab=swapb}
C {lab_pin.sym} 2960 690 0 1 {name=l123 lab=vcm_sense}
C {lab_pin.sym} 2960 660 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=TA2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l125 lab=von}
C {lab_pin.sym} -20 880 0 0 {name=l126 lab=swapb}
C {lab_pin.sym} 20 910 0 1 {name=l127 lab=ga2}
C {lab_pin.sym} 20 880 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=TA2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 850 0 1 {name=l129 lab=ga2}
C {lab_pin.sym} 400 880 0 0 {name=l130 lab=swap}
C {lab_pin.sym} 440 910 0 1 {name=l131 lab=von}
C {lab_pin.sym} 440 880 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=TA2RN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 850 0 1 {name=l133 lab=vcm_sense}
C {lab_pin.sym} 820 880 0 0 {name=l134 lab=swap}
C {lab_pin.sym} 860 910 0 1 {name=l135 lab=ga2}
C {lab_pin.sym} 860 880 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 880 0 0 {name=TA2RP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 850 0 1 {name=l137 lab=ga2}
C {lab_pin.sym} 1240 880 0 0 {name=l138 lab=swapb}
C {lab_pin.sym} 1280 910 0 1 {name=l139 lab=vcm_sense}
C {lab_pin.sym} 1280 880 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 880 0 0 {name=TB1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l141 lab=vop}
C {lab_pin.sym} 1660 880 0 0 {name=l142 lab=swap}
C {lab_pin.sym} 1700 910 0 1 {name=l143 lab=gb1}
C {lab_pin.sym} 1700 880 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 880 0 0 {name=TB1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 850 0 1 {name=l145 lab=gb1}
C {lab_pin.sym} 2080 880 0 0 {name=l146 lab=swapb}
C {lab_pin.sym} 2120 910 0 1 {name=l147 lab=vop}
C {lab_pin.sym} 2120 880 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 880 0 0 {name=TB1RN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 850 0 1 {name=l149 lab=vcm_sense}
C {lab_pin.sym} 2500 880 0 0 {name=l150 lab=swapb}
C {lab_pin.sym} 2540 910 0 1 {name=l151 lab=gb1}
C {lab_pin.sym} 2540 880 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 880 0 0 {name=TB1RP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 850 0 1 {name=l153 lab=gb1}
C {lab_pin.sym} 2920 880 0 0 {name=l154 lab=swap}
C {lab_pin.sym} 2960 910 0 1 {name=l155 lab=vcm_sense}
C {lab_pin.sym} 2960 880 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=TB2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l157 lab=von}
C {lab_pin.sym} -20 1100 0 0 {name=l158 lab=swap}
C {lab_pin.sym} 20 1130 0 1 {name=l159 lab=gb2}
C {lab_pin.sym} 20 1100 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=TB2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l161 lab=gb2}
C {lab_pin.sym} 400 1100 0 0 {name=l162 lab=swapb}
C {lab_pin.sym} 440 1130 0 1 {name=l163 lab=von}
C {lab_pin.sym} 440 1100 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=TB2RN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l165 lab=vcm_sense}
C {lab_pin.sym} 820 1100 0 0 {name=l166 lab=swapb}
C {lab_pin.sym} 860 1130 0 1 {name=l167 lab=gb2}
C {lab_pin.sym} 860 1100 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1100 0 0 {name=TB2RP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l169 lab=gb2}
C {lab_pin.sym} 1240 1100 0 0 {name=l170 lab=swap}
C {lab_pin.sym} 1280 1130 0 1 {name=l171 lab=vcm_sense}
C {lab_pin.sym} 1280 1100 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1100 0 0 {name=SDA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l173 lab=da}
C {lab_pin.sym} 1660 1100 0 0 {name=l174 lab=swapb}
C {lab_pin.sym} 1700 1130 0 1 {name=l175 lab=isq}
C {lab_pin.sym} 1700 1100 0 1 {name=l176 lab=VSS}
T {drain steering, one NMOS on each path so their gate currents cancel} 1740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=SDAR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l177 lab=da}
C {lab_pin.sym} 2080 1100 0 0 {name=l178 lab=swap}
C {lab_pin.sym} 2120 1130 0 1 {name=l179 lab=nr}
C {lab_pin.sym} 2120 1100 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1100 0 0 {name=SDB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1070 0 1 {name=l181 lab=db}
C {lab_pin.sym} 2500 1100 0 0 {name=l182 lab=swap}
C {lab_pin.sym} 2540 1130 0 1 {name=l183 lab=isq}
C {lab_pin.sym} 2540 1100 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1100 0 0 {name=SDBR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1070 0 1 {name=l185 lab=db}
C {lab_pin.sym} 2920 1100 0 0 {name=l186 lab=swapb}
C {lab_pin.sym} 2960 1130 0 1 {name=l187 lab=nr}
C {lab_pin.sym} 2960 1100 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MP1 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=l190 lab=yi}
C {lab_pin.sym} 20 1350 0 1 {name=l191 lab=y1}
C {lab_pin.sym} 20 1320 0 1 {name=l192 lab=VDD}
T {subtracting mirror half, long for matching} 60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1320 0 0 {name=MP2 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 400 1320 0 0 {name=l194 lab=yi}
C {lab_pin.sym} 440 1350 0 1 {name=l195 lab=y2}
C {lab_pin.sym} 440 1320 0 1 {name=l196 lab=VDD}
T {subtracting mirror half} 480 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1320 0 0 {name=SY1I l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l197 lab=y1}
C {lab_pin.sym} 820 1320 0 0 {name=l198 lab=swap}
C {lab_pin.sym} 860 1350 0 1 {name=l199 lab=yi}
C {lab_pin.sym} 860 1320 0 1 {name=l200 lab=VDD}
T {half steering, PMOS only near VDD} 900 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1320 0 0 {name=SY1O l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l201 lab=y1}
C {lab_pin.sym} 1240 1320 0 0 {name=l202 lab=swapb}
C {lab_pin.sym} 1280 1350 0 1 {name=l203 lab=yo}
C {lab_pin.sym} 1280 1320 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1320 0 0 {name=SY2I l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l205 lab=y2}
C {lab_pin.sym} 1660 1320 0 0 {name=l206 lab=swapb}
C {lab_pin.sym} 1700 1350 0 1 {name=l207 lab=yi}
C {lab_pin.sym} 1700 1320 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1320 0 0 {name=SY2O l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 1 {name=l209 lab=y2}
C {lab_pin.sym} 2080 1320 0 0 {name=l210 lab=swap}
C {lab_pin.sym} 2120 1350 0 1 {name=l211 lab=yo}
C {lab_pin.sym} 2120 1320 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1320 0 0 {name=MQI l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1290 0 1 {name=l213 lab=yi}
C {lab_pin.sym} 2500 1320 0 0 {name=l214 lab=nm}
C {lab_pin.sym} 2540 1350 0 1 {name=l215 lab=nm}
C {lab_pin.sym} 2540 1320 0 1 {name=l216 lab=VDD}
T {input cascode diode} 2580 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1320 0 0 {name=MQO l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1290 0 1 {name=l217 lab=yo}
C {lab_pin.sym} 2920 1320 0 0 {name=l218 lab=nm}
C {lab_pin.sym} 2960 1350 0 1 {name=l219 lab=isq}
C {lab_pin.sym} 2960 1320 0 1 {name=l220 lab=VDD}
T {output cascode, fixed on isq} 3000 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MP3 l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} -20 1540 0 0 {name=l222 lab=yi}
C {lab_pin.sym} 20 1570 0 1 {name=l223 lab=y3}
C {lab_pin.sym} 20 1540 0 1 {name=l224 lab=VDD}
T {copy of the replica current for the cascode bias} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1540 0 0 {name=MQ3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1510 0 1 {name=l225 lab=y3}
C {lab_pin.sym} 400 1540 0 0 {name=l226 lab=nm}
C {lab_pin.sym} 440 1570 0 1 {name=l227 lab=vcc}
C {lab_pin.sym} 440 1540 0 1 {name=l228 lab=VDD}
