v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier} -160 -300 0 0 0.4 0.4 {}
T {fb on the diode side, so a rising vout lifts vea} -160 -250 0 0 0.2 0.2 {}
C {iopin.sym} -160 -180 0 0 {name=p1 lab=vin}
C {iopin.sym} -160 -150 0 0 {name=p2 lab=gnd}
C {ipin.sym} -160 -120 0 0 {name=p3 lab=vref}
C {ipin.sym} -160 -90 0 0 {name=p4 lab=fb}
C {opin.sym} -160 -60 0 0 {name=p5 lab=vea}
C {iopin.sym} -160 -30 0 0 {name=p6 lab=tail}
C {ipin.sym} -160 0 0 0 {name=p7 lab=en_i}
T {Mirror load} 100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -160 0 0 {name=M3 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {40 um2, weak inversion keeps the bias-to-vea gain low} 130 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -190 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 80 -160 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 120 -130 0 1 {name=l3 lab=mirror}
C {lab_pin.sym} 120 -160 0 1 {name=l4 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -160 0 0 {name=M4 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches M3} 430 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -190 0 1 {name=l5 lab=vin}
C {lab_pin.sym} 380 -160 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 420 -130 0 1 {name=l7 lab=vea}
C {lab_pin.sym} 420 -160 0 1 {name=l8 lab=vin}
T {Input pair} 100 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 60 0 0 {name=M1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {20 um2 for 1.6 mV sigma, weak to moderate inversion at 0.5 to 2.8 uA a side} 130 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 30 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 80 60 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 120 90 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 120 60 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=M2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches M1} 430 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=vea}
C {lab_pin.sym} 380 60 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 420 90 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 420 60 0 1 {name=l16 lab=gnd}
T {Off state} 700 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -160 0 0 {name=MOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {switch, minimum: holds the mirror at vin while en_i is low} 730 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -190 0 1 {name=l17 lab=vin}
C {lab_pin.sym} 680 -160 0 0 {name=l18 lab=en_i}
C {lab_pin.sym} 720 -130 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 720 -160 0 1 {name=l20 lab=vin}
