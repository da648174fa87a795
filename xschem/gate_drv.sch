v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch gate driver: a logic inverter, then an inverter on the rail hi, so on follows in between 0 V and hi} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 420 120 0 0 {name=p2 lab=inb}
C {opin.sym} 420 0 0 0 {name=p3 lab=on}
C {iopin.sym} 0 -140 0 1 {name=p4 lab=hi}
C {iopin.sym} 0 -200 0 1 {name=p5 lab=VDD}
C {iopin.sym} 0 180 0 1 {name=p6 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum: it charges one or a few switch gates} 300 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short: a long nmos leaks nanoamperes at fast_hot and pulls the rail follower down} 300 70 0 0 0.2 0.2 {}
N 0 0 60 0 {lab=in}
N 140 0 180 0 {lab=inb}
N 180 0 220 0 {lab=inb}
N 220 -60 220 0 {lab=inb}
N 220 0 220 60 {lab=inb}
N 180 0 180 120 {lab=inb}
N 180 120 420 120 {lab=inb}
N 260 -30 260 0 {lab=on}
N 260 0 260 30 {lab=on}
N 260 0 420 0 {lab=on}
N 0 -140 260 -140 {lab=hi}
N 260 -140 260 -90 {lab=hi}
N 260 -140 300 -140 {lab=hi}
N 260 -60 300 -60 {lab=hi}
N 300 -60 300 -140 {lab=hi}
N 0 180 260 180 {lab=VSS}
N 260 90 260 180 {lab=VSS}
N 260 180 300 180 {lab=VSS}
N 260 60 300 60 {lab=VSS}
N 300 60 300 180 {lab=VSS}
