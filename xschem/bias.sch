v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stacked-diode cascode mirror from the 10 nA IBIAS pin, one unit per output} -160 -340 0 0 0.3 0.3 {}
T {every unit is its own instance so that each output draws its own mismatch} -160 -310 0 0 0.3 0.3 {}
T {the stack holds every unit drain at the Vds of the reference diode, so ib_pga and ib_nl sink 10 nA} -160 -280 0 0 0.3 0.3 {}
N -160 -120 -20 -120 {}
N -20 -120 20 -120 {}
N 20 -120 20 -90 {}
N -20 -120 -20 -60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -20 0 20 0 {}
N -20 0 -20 60 {}
N 20 90 20 140 {}
N 20 -60 60 -60 {}
N 60 -60 60 60 {}
N 20 60 60 60 {}
N 60 60 60 140 {}
N 440 -160 440 -90 {}
N 440 -30 440 30 {}
N 440 90 440 140 {}
N 440 -60 480 -60 {}
N 480 -60 480 60 {}
N 440 60 480 60 {}
N 480 60 480 140 {}
N 860 -160 860 -90 {}
N 860 -30 860 30 {}
N 860 90 860 140 {}
N 860 -60 900 -60 {}
N 900 -60 900 60 {}
N 860 60 900 60 {}
N 900 60 900 140 {}
N 1280 -160 1280 -90 {}
N 1280 -30 1280 30 {}
N 1280 90 1280 140 {}
N 1280 -60 1320 -60 {}
N 1320 -60 1320 60 {}
N 1280 60 1320 60 {}
N 1320 60 1320 140 {}
N 1700 -160 1700 -90 {}
N 1700 -30 1700 30 {}
N 1700 90 1700 140 {}
N 1700 -60 1740 -60 {}
N 1740 -60 1740 60 {}
N 1700 60 1740 60 {}
N 1740 60 1740 140 {}
N -160 140 20 140 {}
N 20 140 60 140 {}
N 60 140 440 140 {}
N 440 140 480 140 {}
N 480 140 860 140 {}
N 860 140 900 140 {}
N 900 140 1280 140 {}
N 1280 140 1320 140 {}
N 1320 140 1700 140 {}
N 1700 140 1740 140 {}
C {iopin.sym} -160 -120 0 1 {name=p1 lab=ibias}
C {iopin.sym} 440 -160 3 0 {name=p2 lab=ib_pga}
C {iopin.sym} 1280 -160 3 0 {name=p3 lab=ib_int}
C {iopin.sym} 1700 -160 3 0 {name=p4 lab=ib_sq}
C {iopin.sym} 860 -160 3 0 {name=p5 lab=ib_nl}
C {iopin.sym} -160 -200 0 1 {name=p6 lab=VDD}
C {iopin.sym} -160 140 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MC0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode diode, 10 nA} 80 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M0 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=nr}
T {reference diode, long for matching} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=M1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 60 0 0 {name=l2 lab=nr}
T {PGA unit, 10 nA} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -60 0 0 {name=MC1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -60 0 0 {name=l3 lab=ibias}
T {PGA cascode} 500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 60 0 0 {name=M2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 60 0 0 {name=l4 lab=nr}
T {NL buffer unit, 10 nA} 920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -60 0 0 {name=MC2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -60 0 0 {name=l5 lab=ibias}
T {NL buffer cascode} 920 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 60 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 60 0 0 {name=l6 lab=nr}
T {integrator unit, 10 nA} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -60 0 0 {name=MC3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -60 0 0 {name=l7 lab=ibias}
T {integrator cascode} 1340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 60 0 0 {name=M4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 60 0 0 {name=l8 lab=nr}
T {squarer unit, 10 nA} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -60 0 0 {name=MC4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -60 0 0 {name=l9 lab=ibias}
T {squarer cascode} 1760 -80 0 0 0.2 0.2 {}
