v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Type-II compensation} -160 -300 0 0 0.4 0.4 {}
T {M_Z shunts the high-value part of R_Z once the bias rises, so the zero tracks the load.} -160 -250 0 0 0.2 0.2 {}
C {iopin.sym} -160 -180 0 0 {name=p1 lab=vea}
C {ipin.sym} -160 -150 0 0 {name=p2 lab=zc}
C {iopin.sym} -160 -120 0 0 {name=p3 lab=gnd}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R1 w=0.5e-6 l=642e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.33 MOhm, the heavy-load R_Z} 130 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -130 0 1 {name=l1 lab=vea}
C {lab_pin.sym} 100 -70 0 1 {name=l2 lab=zm}
C {sg13g2_pr/rhigh.sym} 300 -100 0 0 {name=R2 w=0.5e-6 l=1929e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {5.7 MOhm, light-load zero below the crossover} 330 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -130 0 1 {name=l3 lab=zm}
C {lab_pin.sym} 300 -70 0 1 {name=l4 lab=zb}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MZ l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 50 kOhm at zc near vin} 530 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -130 0 1 {name=l5 lab=zm}
C {lab_pin.sym} 480 -100 0 0 {name=l6 lab=zc}
C {lab_pin.sym} 520 -70 0 1 {name=l7 lab=zb}
C {lab_pin.sym} 520 -100 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=C1 model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
T {C_Z, 20 pF} 730 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -130 0 1 {name=l9 lab=zb}
C {lab_pin.sym} 700 -70 0 1 {name=l10 lab=gnd}
