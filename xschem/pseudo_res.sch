v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-biased pseudo-resistor, M3 gate held a replica Vgs above b} -100 -330 0 0 0.3 0.3 {}
N -100 -240 420 -240 {}
N 420 -240 460 -240 {}
N 420 -240 420 -190 {}
N 420 -160 460 -160 {}
N 460 -160 460 -240 {}
N -100 -160 380 -160 {}
N 420 -130 420 -100 {}
N 420 -100 420 -50 {}
N 360 -100 420 -100 {}
N 360 -100 360 -20 {}
N 360 -20 380 -20 {}
N 200 -100 360 -100 {}
N 200 -100 200 20 {}
N 420 -20 600 -20 {}
N 600 -20 600 140 {}
N 420 10 420 60 {}
N 230 60 420 60 {}
N 420 60 500 60 {}
N 60 60 170 60 {}
N 200 60 200 140 {}
N -100 140 200 140 {}
N 200 140 600 140 {}
C {iopin.sym} 60 60 0 1 {name=p1 lab=a}
C {iopin.sym} 500 60 0 0 {name=p2 lab=b}
C {ipin.sym} -100 -160 0 0 {name=p3 lab=ib}
C {iopin.sym} -100 -240 0 1 {name=p4 lab=VDD}
C {iopin.sym} -100 140 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=M1 w=1u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 nA, a tenth of the 10 nA unit} 480 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -20 0 0 {name=M2 w=0.3u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {replica, eight times M3, minimum length so its Vgs stays positive when fast and hot} 620 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 3 1 {name=M3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -100 0 0 {name=l1 lab=g}
T {an eighth of the replica current at Vds = 0, about 350 M, high-pass edge near 180 Hz} 260 160 0 0 0.2 0.2 {}
