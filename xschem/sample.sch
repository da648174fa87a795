v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampling switch from e onto a held node} 0 -180 0 0 0.3 0.3 {}
T {minimum: it settles its node well within the 14 ms of sampling; the pmos well sits on e,
so no junction of it sees the held node move} 0 -150 0 0 0.2 0.2 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=e}
C {iopin.sym} 260 0 0 0 {name=p2 lab=held}
C {ipin.sym} 0 -80 0 0 {name=p3 lab=on}
C {ipin.sym} 0 120 0 0 {name=p4 lab=off}
C {iopin.sym} 0 180 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 1 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 3 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 0 40 0 {lab=e}
N 40 -40 40 0 {lab=e}
N 40 0 40 40 {lab=e}
N 40 -40 70 -40 {lab=e}
N 40 40 70 40 {lab=e}
N 130 -40 160 -40 {lab=held}
N 130 40 160 40 {lab=held}
N 160 -40 160 0 {lab=held}
N 160 0 160 40 {lab=held}
N 160 0 260 0 {lab=held}
N 0 -80 100 -80 {lab=on}
N 0 120 100 120 {lab=off}
N 100 120 100 80 {lab=off}
C {lab_pin.sym} 100 -40 3 0 {name=l1 lab=VSS}
C {lab_pin.sym} 100 40 1 0 {name=l2 lab=e}
N 0 180 100 180 {lab=VSS}
C {lab_pin.sym} 100 180 0 1 {name=l3 lab=VSS}
