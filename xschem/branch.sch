v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {branch from an array's common node c to the share bus, with its dummy on c} 0 -180 0 0 0.3 0.3 {}
T {0.3 um, as the link: both carry all ten units' charge in series} 0 -150 0 0 0.2 0.2 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=c}
C {iopin.sym} 320 0 0 0 {name=p2 lab=bus}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=on}
C {ipin.sym} 0 -100 0 0 {name=p4 lab=off}
C {iopin.sym} 0 140 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -20 1 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -20 1 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy, shorted, as wide as the branch: it takes back the charge the branch leaves on c} 140 40 0 0 0.2 0.2 {}
N 0 0 40 0 {lab=c}
N 40 0 70 0 {lab=c}
N 40 0 40 60 {lab=c}
N 40 60 190 60 {lab=c}
N 190 60 250 60 {lab=c}
N 190 0 190 60 {lab=c}
N 250 0 250 60 {lab=c}
N 130 0 160 0 {lab=bus}
N 160 0 160 -140 {lab=bus}
N 160 -140 320 -140 {lab=bus}
N 320 -140 320 0 {lab=bus}
N 0 -60 100 -60 {lab=on}
N 100 -60 100 -40 {lab=on}
N 0 -100 220 -100 {lab=off}
N 220 -100 220 -40 {lab=off}
C {lab_pin.sym} 100 0 3 0 {name=l1 lab=VSS}
C {lab_pin.sym} 220 0 3 0 {name=l2 lab=VSS}
N 0 140 100 140 {lab=VSS}
C {lab_pin.sym} 100 140 0 1 {name=l3 lab=VSS}
