v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Type-II compensation} -160 -300 0 0 0.4 0.4 {}
T {C_Z sits between R1 and the M_Z section, so M_Z's channel is at vin in DC and its gate drive needs no level shift.} -160 -250 0 0 0.2 0.2 {}
T {MZR is M_Z's replica: in weak inversion M_Z conducts a third of the zc current over Ut, so R_Z falls as 1/I_load.} -160 -225 0 0 0.2 0.2 {}
C {iopin.sym} -160 -180 0 0 {name=p1 lab=vea}
C {iopin.sym} -160 -150 0 0 {name=p2 lab=zc}
C {iopin.sym} -160 -120 0 0 {name=p3 lab=vin}
C {iopin.sym} -160 -90 0 0 {name=p4 lab=gnd}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R1 w=0.5e-6 l=642e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.33 MOhm, the heavy-load R_Z, faces vea for its low end capacitance} 130 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -130 0 1 {name=l1 lab=vea}
C {lab_pin.sym} 100 -70 0 1 {name=l2 lab=zm}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C1 model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
T {C_Z, 20 pF, returned to vin} 330 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -130 0 1 {name=l3 lab=zm}
C {lab_pin.sym} 300 -70 0 1 {name=l4 lab=zt}
C {sg13g2_pr/rhigh.sym} 500 -100 0 0 {name=R2 w=0.5e-6 l=1929e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {5.7 MOhm, light-load zero below the crossover} 530 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -130 0 1 {name=l5 lab=zt}
C {lab_pin.sym} 500 -70 0 1 {name=l6 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MZ l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shunt, 160 kOhm at 10 mA} 730 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -130 0 1 {name=l7 lab=vin}
C {lab_pin.sym} 680 -100 0 0 {name=l8 lab=zc}
C {lab_pin.sym} 720 -70 0 1 {name=l9 lab=zt}
C {lab_pin.sym} 720 -100 0 1 {name=l10 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MZR l=1u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica, three times MZ} 930 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -130 0 1 {name=l11 lab=vin}
C {lab_pin.sym} 880 -100 0 0 {name=l12 lab=zc}
C {lab_pin.sym} 920 -70 0 1 {name=l13 lab=zc}
C {lab_pin.sym} 920 -100 0 1 {name=l14 lab=vin}
