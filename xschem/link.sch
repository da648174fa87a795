v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {share link between C_NL and the share bus} 0 -140 0 0 0.3 0.3 {}
T {minimum: at nlhi it settles ten units within 0.1 % at slow_cold, and its off leakage is part of NL's hold
at fast_hot; no dummy, because its channel and overlap charge land on C_NL at both edges} 0 -110 0 0 0.2 0.2 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=nl}
C {iopin.sym} 200 0 0 0 {name=p2 lab=bus}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=on}
C {iopin.sym} 0 80 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -20 1 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 0 70 0 {lab=nl}
N 130 0 200 0 {lab=bus}
N 0 -60 100 -60 {lab=on}
N 100 -60 100 -40 {lab=on}
N 100 0 100 80 {lab=VSS}
N 0 80 100 80 {lab=VSS}
