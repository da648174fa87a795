v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate driver of a share-path switch on the rail hi} 0 -260 0 0 0.3 0.3 {}
T {on falls only once release is high, so the switch never opens before the link} 0 -230 0 0 0.2 0.2 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {ipin.sym} 0 150 0 0 {name=p2 lab=release}
C {opin.sym} 480 -115 0 0 {name=p3 lab=on}
C {iopin.sym} 0 -140 0 1 {name=p5 lab=hi}
C {iopin.sym} 0 -200 0 1 {name=p6 lab=VDD}
C {iopin.sym} 0 240 0 1 {name=p7 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 80 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum: each drives one switch gate} 380 -100 0 0 0.2 0.2 {}
T {short: a long nmos leaks nanoamperes at fast_hot and pulls the rail down} 380 80 0 0 0.2 0.2 {}
N 0 0 40 0 {lab=in}
N 120 0 180 0 {lab=inb}
N 180 -60 180 0 {lab=inb}
N 180 0 180 60 {lab=inb}
N 220 -30 220 0 {lab=on}
N 220 0 220 30 {lab=on}
N 220 0 280 0 {lab=on}
N 280 0 280 -115 {lab=on}
N 280 -115 480 -115 {lab=on}
N 220 90 220 120 {lab=low}
N 0 150 180 150 {lab=release}
N 0 -140 220 -140 {lab=hi}
N 220 -140 220 -90 {lab=hi}
N 220 -60 250 -60 {lab=hi}
N 250 -60 250 -140 {lab=hi}
N 0 240 220 240 {lab=VSS}
N 220 180 220 240 {lab=VSS}
N 220 60 250 60 {lab=VSS}
N 250 60 250 240 {lab=VSS}
N 220 150 250 150 {lab=VSS}
N 220 -140 250 -140 {lab=hi}
N 220 240 250 240 {lab=VSS}
