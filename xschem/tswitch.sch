v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {T-switch onto a held node: while open, the middle waits at ref, so the device on b has no voltage across it} 0 -200 0 0 0.3 0.3 {}
T {every device minimum: each fF of channel and overlap on b moves the held charge} 0 -160 0 0 0.2 0.2 {}
C {iopin.sym} 0 20 0 1 {name=p1 lab=a}
C {iopin.sym} 400 20 0 0 {name=p2 lab=b}
C {iopin.sym} 400 200 0 0 {name=p3 lab=ref}
C {ipin.sym} 0 -60 0 0 {name=p4 lab=on}
C {ipin.sym} 0 140 0 0 {name=p5 lab=onb}
C {iopin.sym} 0 260 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 1 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 1 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 140 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 20 70 20 {lab=a}
N 130 20 200 20 {lab=mid}
N 200 20 270 20 {lab=mid}
N 330 20 400 20 {lab=b}
N 200 20 200 110 {lab=mid}
N 200 170 200 200 {lab=ref}
N 200 200 400 200 {lab=ref}
N 0 -60 100 -60 {lab=on}
N 100 -60 300 -60 {lab=on}
N 100 -60 100 -20 {lab=on}
N 300 -60 300 -20 {lab=on}
N 0 140 160 140 {lab=onb}
C {lab_pin.sym} 100 20 3 0 {name=l1 lab=VSS}
C {lab_pin.sym} 300 20 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} 200 140 0 1 {name=l3 lab=VSS}
