v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Anti-windup clamp and overshoot drain} -160 -720 0 0 0.4 0.4 {}
T {MR is one pass unit held at I_c by the loop through MFR, so gr is the gate voltage at which a unit carries I_c, and x is the vea that puts vg there.} -160 -650 0 0 0.2 0.2 {}
T {MC starts to conduct once vea passes x, and then takes the amplifier's own output current, which MN2 repeats 1000 times on vout.} -160 -625 0 0 0.2 0.2 {}
T {At rest vea sits 30 to 90 mV below x, so MC carries under 0.6 nA, which RND takes, and MN2 stays off.} -160 -600 0 0 0.2 0.2 {}
T {Keep gr above the no-load gate. A clamp below it gives a second operating point with vout high and the drain on.} -160 -575 0 0 0.2 0.2 {}
C {iopin.sym} -160 -500 0 0 {name=p1 lab=vin}
C {iopin.sym} -160 300 0 0 {name=p2 lab=gnd}
C {ipin.sym} -160 -180 0 0 {name=p3 lab=vea}
C {iopin.sym} 1160 -100 0 1 {name=p4 lab=vout}
C {ipin.sym} -160 505 0 0 {name=p5 lab=en_i}
C {ipin.sym} -160 -420 0 0 {name=p6 lab=ibias}
N -160 -500 1160 -500 {lab=vin}
N -160 300 1160 300 {lab=gnd}
T {Replica of the gate} 40 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -420 0 0 {name=MPF l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.15 of the buffer bias diode, I_f of 0.12 to 0.29 uA} 160 -470 0 0 0.2 0.2 {}
N -160 -420 -100 -420 {lab=ibias}
N -100 -420 -60 -420 {lab=ibias}
N -100 -420 -100 -470 {lab=ibias}
N -100 -470 80 -470 {lab=ibias}
N 80 -470 80 -420 {lab=ibias}
N 80 -420 100 -420 {lab=ibias}
N 140 -500 140 -450 {lab=vin}
C {lab_pin.sym} 140 -420 0 1 {name=l1 lab=vin}
N 140 -390 140 -370 {lab=gr}
N 140 -370 140 -280 {lab=gr}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -250 0 1 {name=MFR l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {the buffer's M1 at its current density, body on source like M1} 190 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -250 0 0 {name=l2 lab=gr}
N 180 -250 260 -250 {lab=x}
N 260 -250 260 -330 {lab=x}
N 260 -330 420 -330 {lab=x}
C {lab_pin.sym} 260 -330 0 1 {name=l36 lab=x}
N 140 -220 140 300 {lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -420 0 0 {name=MPB l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MPF, the bias copy for I_c} -150 -370 0 0 0.2 0.2 {}
N -20 -500 -20 -450 {lab=vin}
C {lab_pin.sym} -20 -420 0 1 {name=l40 lab=vin}
N -20 -390 -20 -60 {lab=nbias}
N -20 -60 -20 -30 {lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 0 0 0 {name=MNB l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode, weak inversion} -150 60 0 0 0.2 0.2 {}
N -60 0 -80 0 {lab=nbias}
N -80 0 -80 -30 {lab=nbias}
N -80 -30 -20 -30 {lab=nbias}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=gnd}
N -20 30 -20 300 {lab=gnd}
N 140 -370 340 -370 {lab=gr}
N 340 -370 340 -420 {lab=gr}
N 340 -420 380 -420 {lab=gr}
C {lab_pin.sym} 340 -370 0 1 {name=l35 lab=gr}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -420 0 0 {name=MR l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one pass unit, 4 um at 0.45 um as in vr_pass} 440 -470 0 0 0.2 0.2 {}
N 420 -500 420 -450 {lab=vin}
C {lab_pin.sym} 420 -420 0 1 {name=l4 lab=vin}
N 420 -390 420 -330 {lab=x}
N 420 -330 420 -280 {lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=MCR l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MC, so vcl is one MC drop at I_c below x} 440 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -250 0 1 {name=l5 lab=vin}
N 380 -250 360 -250 {lab=vcl}
N 360 -250 360 -220 {lab=vcl}
N 360 -220 420 -220 {lab=vcl}
C {lab_pin.sym} 360 -220 0 0 {name=l37 lab=vcl}
N 420 -220 420 -150 {lab=vcl}
N 420 -150 420 -30 {lab=vcl}
N -20 -60 360 -60 {lab=nbias}
N 360 -60 360 0 {lab=nbias}
N 360 0 380 0 {lab=nbias}
C {lab_pin.sym} 360 -60 0 1 {name=l38 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNS l=20u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_c of 0.4 to 1.3 nA, a third to a seventh of the no-load unit current, so gr sits 45 to 65 mV above the no-load gate} 440 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=gnd}
N 420 30 420 300 {lab=gnd}
T {Clamp and drain} 640 -300 0 0 0.3 0.3 {}
N -160 -180 670 -180 {lab=vea}
N 420 -150 630 -150 {lab=vcl}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -150 0 0 {name=MC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp, up to the amplifier's full tail} 690 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 670 -150 0 1 {name=l7 lab=vin}
N 670 -120 670 20 {lab=nd}
N 670 20 670 70 {lab=nd}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 100 0 0 {name=MN1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror diode} 690 150 0 0 0.2 0.2 {}
N 630 100 610 100 {lab=nd}
N 610 100 610 70 {lab=nd}
N 610 70 670 70 {lab=nd}
C {lab_pin.sym} 670 100 0 1 {name=l8 lab=gnd}
N 670 130 670 300 {lab=gnd}
N 670 20 860 20 {lab=nd}
N 860 20 860 100 {lab=nd}
N 860 100 880 100 {lab=nd}
C {lab_pin.sym} 860 20 0 1 {name=l39 lab=nd}
N 760 20 760 70 {lab=nd}
C {sg13g2_pr/rhigh.sym} 760 100 0 0 {name=RND w=0.5e-6 l=3680e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {10 MOhm} 775 85 0 0 0.2 0.2 {}
N 760 130 760 300 {lab=gnd}
T {RND gives nd a conductance far above gmin while MC carries only picoamperes, so op converges. MN1 turns on above 30 to 60 nA.} 440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MN2 l=1u w=1000u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1000 times MN1, 0.12 to 0.18 mA peak after the step_rest unload} 940 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 100 0 1 {name=l9 lab=gnd}
N 920 130 920 300 {lab=gnd}
N 920 70 920 -100 {lab=vout}
N 920 -100 1160 -100 {lab=vout}
T {Disabled state} 40 380 0 0 0.3 0.3 {}
T {Every node is held at its off rail while en_i is low, with MC off.} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=MENP l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l10 lab=vin}
C {lab_pin.sym} 20 450 0 1 {name=l11 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=MENN l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l12 lab=gnd}
C {lab_pin.sym} 20 560 0 1 {name=l13 lab=gnd}
N -160 505 -20 505 {lab=en_i}
N -20 450 -20 505 {lab=en_i}
N -20 505 -20 560 {lab=en_i}
N 20 480 20 505 {lab=en_b}
N 20 505 20 530 {lab=en_b}
N 20 505 60 505 {lab=en_b}
C {lab_pin.sym} 60 505 0 1 {name=l14 lab=en_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 450 0 0 {name=MOG l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 420 0 1 {name=l15 lab=vin}
C {lab_pin.sym} 270 450 0 1 {name=l16 lab=vin}
C {lab_pin.sym} 230 450 0 0 {name=l17 lab=en_i}
C {lab_pin.sym} 270 480 0 1 {name=l18 lab=gr}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 450 0 0 {name=MOX l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l19 lab=vin}
C {lab_pin.sym} 420 450 0 1 {name=l20 lab=vin}
C {lab_pin.sym} 380 450 0 0 {name=l21 lab=en_i}
C {lab_pin.sym} 420 480 0 1 {name=l22 lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 450 0 0 {name=MOV l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 570 420 0 1 {name=l23 lab=vin}
C {lab_pin.sym} 570 450 0 1 {name=l24 lab=vin}
C {lab_pin.sym} 530 450 0 0 {name=l25 lab=en_i}
C {lab_pin.sym} 570 480 0 1 {name=l26 lab=vcl}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 560 0 0 {name=MOB l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l27 lab=nbias}
C {lab_pin.sym} 680 560 0 0 {name=l28 lab=en_b}
C {lab_pin.sym} 720 560 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 720 590 0 1 {name=l30 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 560 0 0 {name=MOD l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 530 0 1 {name=l31 lab=nd}
C {lab_pin.sym} 830 560 0 0 {name=l32 lab=en_b}
C {lab_pin.sym} 870 560 0 1 {name=l33 lab=gnd}
C {lab_pin.sym} 870 590 0 1 {name=l34 lab=gnd}
T {minimum switches: inverter, gr, x and vcl to vin, nbias and nd to gnd} 40 620 0 0 0.2 0.2 {}
