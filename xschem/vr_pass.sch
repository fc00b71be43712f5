v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass device} -160 -300 0 0 0.4 0.4 {}
T {One unit is a 4 um finger at 0.45 um. Sense devices are whole units of the same array.} -160 -250 0 0 0.2 0.2 {}
C {iopin.sym} -160 -180 0 0 {name=p1 lab=vin}
C {iopin.sym} -160 -150 0 0 {name=p2 lab=vout}
C {ipin.sym} -160 -120 0 0 {name=p3 lab=vg}
C {opin.sym} -160 -90 0 0 {name=p4 lab=isns}
C {opin.sym} -160 -60 0 0 {name=p5 lab=isl}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MP l=0.45u w=20000u ng=5000 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5000 units, 0.3 V drop at 50 mA and 2.8 V, ss_hot} 130 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=vout}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MS l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one unit, load/5000 for the bias} 430 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 1 {name=l5 lab=vin}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=isns}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=ML l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {eight units, load/625 for the limiter} 730 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -130 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 680 -100 0 0 {name=l10 lab=vg}
C {lab_pin.sym} 720 -70 0 1 {name=l11 lab=isl}
C {lab_pin.sym} 720 -100 0 1 {name=l12 lab=vin}
