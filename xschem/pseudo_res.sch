v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-biased pseudo-resistor, M3 gate held a replica Vgs above b} -20 -330 0 0 0.3 0.3 {}
C {iopin.sym} -300 -160 0 1 {name=p1 lab=a}
C {iopin.sym} -300 -130 0 1 {name=p2 lab=b}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=ib}
C {iopin.sym} -300 -70 0 1 {name=p4 lab=VDD}
C {iopin.sym} -300 -40 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M1 w=1u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=g}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDD}
T {1 nA, a tenth of the 10 nA unit} 60 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=M2 w=0.3u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=l5 lab=g}
C {lab_pin.sym} 500 -100 0 0 {name=l6 lab=g}
C {lab_pin.sym} 540 -70 0 1 {name=l7 lab=b}
C {lab_pin.sym} 540 -100 0 1 {name=l8 lab=VSS}
T {replica, eight times M3, minimum length so its Vgs stays positive when fast and hot} 480 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -100 0 0 {name=M3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -130 0 1 {name=l9 lab=a}
C {lab_pin.sym} 920 -100 0 0 {name=l10 lab=g}
C {lab_pin.sym} 960 -70 0 1 {name=l11 lab=b}
C {lab_pin.sym} 960 -100 0 1 {name=l12 lab=VSS}
T {an eighth of the replica current at Vds = 0, about 350 M, high-pass edge near 180 Hz} 900 -55 0 0 0.2 0.2 {}
