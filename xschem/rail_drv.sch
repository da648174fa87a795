v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter on the rail hi for a switch gate whose logic complement is already at hand} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 300 0 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -140 0 1 {name=p3 lab=hi}
C {iopin.sym} 0 180 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum: it charges one or a few switch gates} 160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short: a long nmos leaks nanoamperes at fast_hot and pulls the rail follower down} 160 70 0 0 0.2 0.2 {}
N 0 0 80 0 {lab=in}
N 80 -60 80 0 {lab=in}
N 80 0 80 60 {lab=in}
N 120 -30 120 0 {lab=out}
N 120 0 120 30 {lab=out}
N 120 0 300 0 {lab=out}
N 0 -140 120 -140 {lab=hi}
N 120 -140 120 -90 {lab=hi}
N 120 -140 160 -140 {lab=hi}
N 120 -60 160 -60 {lab=hi}
N 160 -60 160 -140 {lab=hi}
N 0 180 120 180 {lab=VSS}
N 120 90 120 180 {lab=VSS}
N 120 180 160 180 {lab=VSS}
N 120 60 160 60 {lab=VSS}
N 160 60 160 180 {lab=VSS}
