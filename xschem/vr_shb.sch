v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter, minimum} -80 50 0 0 0.15 0.15 {}
T {inverter, minimum} -80 250 0 0 0.15 0.15 {}
T {switch, minimum} -80 450 0 0 0.15 0.15 {}
T {switch, minimum} -80 850 0 0 0.15 0.15 {}
T {switch, minimum} -80 1050 0 0 0.15 0.15 {}
T {switch, minimum} -80 1250 0 0 0.15 0.15 {}
T {switch, minimum, also sets isf} 3120 50 0 0 0.15 0.15 {}
T {switch, minimum} 3120 250 0 0 0.15 0.15 {}
T {switch, minimum} 3120 450 0 0 0.15 0.15 {}
T {switch, minimum} 3120 650 0 0 0.15 0.15 {}
T {switch, minimum} 3120 850 0 0 0.15 0.15 {}
T {switch, minimum, to vin so the pair is off against the vea pull-up} 3120 1050 0 0 0.15 0.15 {}
T {switch, minimum} 3220 50 0 0 0.15 0.15 {}
T {switch, minimum} 3220 250 0 0 0.15 0.15 {}
T {switch, minimum, M_Z off} 3220 450 0 0 0.15 0.15 {}
T {400 um long, about 0.1 uA} 120 650 0 0 0.15 0.15 {}
T {core unit, outpulls the pull-up} 120 250 0 0 0.15 0.15 {}
T {kick, strong enough} 120 450 0 0 0.15 0.15 {}
T {75 fF, lifts start on the en_i edge} 220 1090 0 0 0.15 0.15 {}
T {core unit, Vov 0.25 V for match} 320 50 0 0 0.15 0.15 {}
T {core unit, Vov 0.25 V for match} 320 250 0 0 0.15 0.15 {}
T {core unit, Vov 0.25 V for match} 320 450 0 0 0.15 0.15 {}
T {core unit, Vov 0.25 V for match} 320 650 0 0 0.15 0.15 {}
T {80 um2 for PTAT offset} 320 850 0 0 0.15 0.15 {}
T {137 kOhm sets 0.5 uA} 320 1090 0 0 0.15 0.15 {}
T {ratio 8 unit} 520 50 0 0 0.15 0.15 {}
T {ratio 8 unit} 520 250 0 0 0.15 0.15 {}
T {ratio 8 unit} 520 450 0 0 0.15 0.15 {}
T {ratio 8 unit} 520 650 0 0 0.15 0.15 {}
T {ratio 8 unit} 520 850 0 0 0.15 0.15 {}
T {ratio 8 unit} 520 1050 0 0 0.15 0.15 {}
T {ratio 8 unit} 520 1250 0 0 0.15 0.15 {}
T {ratio 8 unit} 520 1450 0 0 0.15 0.15 {}
T {core unit, sets I_f} 720 50 0 0 0.15 0.15 {}
T {core unit, sets I_f} 720 250 0 0 0.15 0.15 {}
T {core unit, sets I_f} 720 450 0 0 0.15 0.15 {}
T {core unit, sets I_f} 720 650 0 0 0.15 0.15 {}
T {narrower than the unit, trims I_max} 720 850 0 0 0.15 0.15 {}
T {8 pF, holds nmax against the clamp gates' kick} 820 1290 0 0 0.15 0.15 {}
T {2.7 pF, lifts nmax near its level on the en_i edge} 820 1690 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 920 50 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 920 190 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 920 330 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 920 470 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 920 610 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 920 750 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 1020 50 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 1020 190 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 1020 330 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 1020 470 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 1020 610 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 1020 750 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 1120 50 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 1120 190 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 1120 330 0 0 0.15 0.15 {}
T {unit of R_c, count sets the TC} 1120 470 0 0 0.15 0.15 {}
T {core unit, I_min} 1320 50 0 0 0.15 0.15 {}
T {core unit, I_min} 1320 250 0 0 0.15 0.15 {}
T {third unit: I_min 1.5 uA, 1 uA at ss_cold} 1420 250 0 0 0.15 0.15 {}
T {core unit, I_buf} 1320 450 0 0 0.15 0.15 {}
T {core unit, I_buf} 1320 650 0 0 0.15 0.15 {}
T {10 uA in moderate inversion} 1520 50 0 0 0.15 0.15 {}
T {1:1 with the sense diode} 1520 250 0 0 0.15 0.15 {}
T {I_ada/4 into the M_Z replica} 1520 450 0 0 0.15 0.15 {}
T {2 MOhm rhigh, adaptive filter} 1620 690 0 0 0.15 0.15 {}
T {0.3 pF, pole near 270 kHz} 1620 1090 0 0 0.15 0.15 {}
T {1.5 pF, 1.5 uA at 1 V/us} 2720 90 0 0 0.15 0.15 {}
T {sense diode, I_q at rest} 2720 450 0 0 0.15 0.15 {}
T {core unit, I_q 0.5 uA} 2720 650 0 0 0.15 0.15 {}
T {copy of the sense diode} 2920 50 0 0 0.15 0.15 {}
T {1.75 units, holds dy low at rest} 2920 250 0 0 0.15 0.15 {}
T {takes the excess only} 2920 450 0 0 0.15 0.15 {}
T {excess into the sum} 2920 650 0 0 0.15 0.15 {}
T {sum unit, short for speed} 1720 50 0 0 0.15 0.15 {}
T {sum unit, short for speed} 1720 250 0 0 0.15 0.15 {}
T {sum unit, short for speed} 1720 450 0 0 0.15 0.15 {}
T {sum unit, short for speed} 1720 650 0 0 0.15 0.15 {}
T {sum unit, half of I_hyb} 1920 50 0 0 0.15 0.15 {}
T {sum unit, half of I_hyb} 1920 250 0 0 0.15 0.15 {}
T {wide, low Vgs} 2120 50 0 0 0.15 0.15 {}
T {twice the chain diode} 2120 250 0 0 0.15 0.15 {}
T {twice the chain diode} 2120 450 0 0 0.15 0.15 {}
T {clamp unit, chain at I_max/2} 2320 50 0 0 0.15 0.15 {}
T {clamp unit, chain at I_max/2} 2320 250 0 0 0.15 0.15 {}
T {clamp unit, chain at I_max/2} 2320 450 0 0 0.15 0.15 {}
T {clamp unit, chain at I_max/2} 2320 650 0 0 0.15 0.15 {}
T {clamp unit, tail at I_max} 2520 50 0 0 0.15 0.15 {}
T {clamp unit, tail at I_max} 2520 250 0 0 0.15 0.15 {}
T {clamp unit, tail at I_max} 2520 450 0 0 0.15 0.15 {}
T {clamp unit, tail at I_max} 2520 650 0 0 0.15 0.15 {}
T {clamp unit, tail at I_max} 2520 850 0 0 0.15 0.15 {}
T {clamp unit, tail at I_max} 2520 1050 0 0 0.15 0.15 {}
T {clamp unit, tail at I_max} 2520 1250 0 0 0.15 0.15 {}
T {clamp unit, tail at I_max} 2520 1450 0 0 0.15 0.15 {}
T {enable} -40 -260 0 0 0.4 0.4 {}
T {off state} 3160 -260 0 0 0.4 0.4 {}
T {start-up} 160 -260 0 0 0.4 0.4 {}
T {PTAT core} 360 -260 0 0 0.4 0.4 {}
T {I_max shaping} 760 -260 0 0 0.4 0.4 {}
T {I_min, I_buf} 1360 -260 0 0 0.4 0.4 {}
T {adaptive and dynamic} 1560 -260 0 0 0.4 0.4 {}
T {dynamic, one way} 2760 -260 0 0 0.4 0.4 {}
T {sum} 1760 -260 0 0 0.4 0.4 {}
T {clamp} 2160 -260 0 0 0.4 0.4 {}
T {Shaped-hybrid bias. Written by gen_vr_shb.py; edit that script, not this file.} -300 -340 0 0 0.3 0.3 {}
T {While en_i is low every mirror node is switched to its off rail, because a diode with no current leaves its node to leakage.} 3160 1220 0 0 0.2 0.2 {}
T {One 400 um device holds the pull-up near 0.1 uA, so it is only the DC backup. A stack of short devices left floating nodes while disabled.} 160 1420 0 0 0.2 0.2 {}
T {CKICK starts the core on the en_i edge; the stack alone takes about 5 us.} 160 1450 0 0 0.2 0.2 {}
T {R_c across MX subtracts a Vgs/R current from I_f, so I_max rises about as T^1.8.} 760 1020 0 0 0.2 0.2 {}
T {RF and CF slow I_ada to the tail, because above 2 MHz the path vg, isns, tail, vea, vg is positive feedback with a gain above one.} 1560 1220 0 0 0.2 0.2 {}
T {CDYN counts against the 80 pF gate budget.} 2760 820 0 0 0.2 0.2 {}
T {MDK sinks 0.875 uA against the 0.5 uA copy of MDS, so dy rests at ground and the branch is open in small signal.} 2760 850 0 0 0.2 0.2 {}
T {MDC sits at nearly all of vin against the diode's 0.7 V, so it copies 7 to 17% high; the 1.75 ratio keeps 40% in hand at every corner.} 2760 910 0 0 0.2 0.2 {}
T {Only a falling vg lifts MDS above 0.875 uA; the excess then adds to I_hyb, and the clamp still limits the tail.} 2760 880 0 0 0.2 0.2 {}
T {MCH sits on a half copy of the tail clamp, so csrc tracks tsrc in mirror mode.} 2160 1620 0 0 0.2 0.2 {}
T {In clamp mode chain rises to vin and MTAIL becomes a switch above MCLT.} 2160 1650 0 0 0.2 0.2 {}
T {Edges couple the clamp gates' channel charge into nmax; CNMAX holds the overshoot of I_B past I_max under 10%.} 2160 1680 0 0 0.2 0.2 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=en_i}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=isns}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=vg}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=tail}
C {opin.sym} -300 -140 0 0 {name=p7 lab=zc}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=ibuf}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MENP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p9 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=p10 lab=en_i}
C {lab_pin.sym} 20 30 0 1 {name=p11 lab=en_b}
C {lab_pin.sym} 20 0 0 1 {name=p12 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MENN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p13 lab=en_b}
C {lab_pin.sym} -20 200 0 0 {name=p14 lab=en_i}
C {lab_pin.sym} 20 230 0 1 {name=p15 lab=gnd}
C {lab_pin.sym} 20 200 0 1 {name=p16 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MOFFPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=p17 lab=vin}
C {lab_pin.sym} -20 400 0 0 {name=p18 lab=en_i}
C {lab_pin.sym} 20 430 0 1 {name=p19 lab=pb}
C {lab_pin.sym} 20 400 0 1 {name=p20 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MOFFNB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=p21 lab=nb}
C {lab_pin.sym} -20 800 0 0 {name=p22 lab=en_b}
C {lab_pin.sym} 20 830 0 1 {name=p23 lab=gnd}
C {lab_pin.sym} 20 800 0 1 {name=p24 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MOFFX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=p25 lab=start}
C {lab_pin.sym} -20 1000 0 0 {name=p26 lab=en_b}
C {lab_pin.sym} 20 1030 0 1 {name=p27 lab=gnd}
C {lab_pin.sym} 20 1000 0 1 {name=p28 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MOFFMAX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=p29 lab=nmax}
C {lab_pin.sym} -20 1200 0 0 {name=p30 lab=en_b}
C {lab_pin.sym} 20 1230 0 1 {name=p31 lab=gnd}
C {lab_pin.sym} 20 1200 0 1 {name=p32 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 0 0 0 {name=MOFFNS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=p33 lab=isns}
C {lab_pin.sym} 3180 0 0 0 {name=p34 lab=en_b}
C {lab_pin.sym} 3220 30 0 1 {name=p35 lab=gnd}
C {lab_pin.sym} 3220 0 0 1 {name=p36 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 200 0 0 {name=MOFFSUM l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=p37 lab=vin}
C {lab_pin.sym} 3180 200 0 0 {name=p38 lab=en_i}
C {lab_pin.sym} 3220 230 0 1 {name=p39 lab=sum}
C {lab_pin.sym} 3220 200 0 1 {name=p40 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 400 0 0 {name=MOFFCH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=p41 lab=chain}
C {lab_pin.sym} 3180 400 0 0 {name=p42 lab=en_b}
C {lab_pin.sym} 3220 430 0 1 {name=p43 lab=gnd}
C {lab_pin.sym} 3220 400 0 1 {name=p44 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 600 0 0 {name=MOFFCS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=p45 lab=csrc}
C {lab_pin.sym} 3180 600 0 0 {name=p46 lab=en_b}
C {lab_pin.sym} 3220 630 0 1 {name=p47 lab=gnd}
C {lab_pin.sym} 3220 600 0 1 {name=p48 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 800 0 0 {name=MOFFTS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=p49 lab=tsrc}
C {lab_pin.sym} 3180 800 0 0 {name=p50 lab=en_b}
C {lab_pin.sym} 3220 830 0 1 {name=p51 lab=gnd}
C {lab_pin.sym} 3220 800 0 1 {name=p52 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1000 0 0 {name=MOFFT l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=p53 lab=vin}
C {lab_pin.sym} 3180 1000 0 0 {name=p54 lab=en_i}
C {lab_pin.sym} 3220 1030 0 1 {name=p55 lab=tail}
C {lab_pin.sym} 3220 1000 0 1 {name=p56 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=MOFFDQ l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=p57 lab=vin}
C {lab_pin.sym} 3280 0 0 0 {name=p58 lab=en_i}
C {lab_pin.sym} 3320 30 0 1 {name=p59 lab=dq}
C {lab_pin.sym} 3320 0 0 1 {name=p60 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 200 0 0 {name=MOFFDY l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=p61 lab=dy}
C {lab_pin.sym} 3280 200 0 0 {name=p62 lab=en_b}
C {lab_pin.sym} 3320 230 0 1 {name=p63 lab=gnd}
C {lab_pin.sym} 3320 200 0 1 {name=p64 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 400 0 0 {name=MOFFZC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=p65 lab=vin}
C {lab_pin.sym} 3280 400 0 0 {name=p66 lab=en_i}
C {lab_pin.sym} 3320 430 0 1 {name=p67 lab=zc}
C {lab_pin.sym} 3320 400 0 1 {name=p68 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MSTP l=400u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=p69 lab=vin}
C {lab_pin.sym} 180 600 0 0 {name=p70 lab=en_b}
C {lab_pin.sym} 220 630 0 1 {name=p71 lab=start}
C {lab_pin.sym} 220 600 0 1 {name=p72 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MSTD l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p73 lab=start}
C {lab_pin.sym} 180 200 0 0 {name=p74 lab=nb}
C {lab_pin.sym} 220 230 0 1 {name=p75 lab=gnd}
C {lab_pin.sym} 220 200 0 1 {name=p76 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MSTK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=p77 lab=pb}
C {lab_pin.sym} 180 400 0 0 {name=p78 lab=start}
C {lab_pin.sym} 220 430 0 1 {name=p79 lab=gnd}
C {lab_pin.sym} 220 400 0 1 {name=p80 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 300 1040 0 0 {name=CKICK model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1010 0 1 {name=p81 lab=en_i}
C {lab_pin.sym} 300 1070 0 1 {name=p82 lab=start}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPC1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p83 lab=vin}
C {lab_pin.sym} 380 0 0 0 {name=p84 lab=pb}
C {lab_pin.sym} 420 30 0 1 {name=p85 lab=nb}
C {lab_pin.sym} 420 0 0 1 {name=p86 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPC2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=p87 lab=vin}
C {lab_pin.sym} 380 200 0 0 {name=p88 lab=pb}
C {lab_pin.sym} 420 230 0 1 {name=p89 lab=nb}
C {lab_pin.sym} 420 200 0 1 {name=p90 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPC3 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=p91 lab=vin}
C {lab_pin.sym} 380 400 0 0 {name=p92 lab=pb}
C {lab_pin.sym} 420 430 0 1 {name=p93 lab=pb}
C {lab_pin.sym} 420 400 0 1 {name=p94 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPC4 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p95 lab=vin}
C {lab_pin.sym} 380 600 0 0 {name=p96 lab=pb}
C {lab_pin.sym} 420 630 0 1 {name=p97 lab=pb}
C {lab_pin.sym} 420 600 0 1 {name=p98 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MNC0 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=p99 lab=nb}
C {lab_pin.sym} 380 800 0 0 {name=p100 lab=nb}
C {lab_pin.sym} 420 830 0 1 {name=p101 lab=gnd}
C {lab_pin.sym} 420 800 0 1 {name=p102 lab=gnd}
C {sg13g2_pr/rppd.sym} 400 1040 0 0 {name=RCORE w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1010 0 1 {name=p103 lab=rs}
C {lab_pin.sym} 400 1070 0 1 {name=p104 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNC1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p105 lab=pb}
C {lab_pin.sym} 580 0 0 0 {name=p106 lab=nb}
C {lab_pin.sym} 620 30 0 1 {name=p107 lab=rs}
C {lab_pin.sym} 620 0 0 1 {name=p108 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNC2 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p109 lab=pb}
C {lab_pin.sym} 580 200 0 0 {name=p110 lab=nb}
C {lab_pin.sym} 620 230 0 1 {name=p111 lab=rs}
C {lab_pin.sym} 620 200 0 1 {name=p112 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNC3 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=p113 lab=pb}
C {lab_pin.sym} 580 400 0 0 {name=p114 lab=nb}
C {lab_pin.sym} 620 430 0 1 {name=p115 lab=rs}
C {lab_pin.sym} 620 400 0 1 {name=p116 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MNC4 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p117 lab=pb}
C {lab_pin.sym} 580 600 0 0 {name=p118 lab=nb}
C {lab_pin.sym} 620 630 0 1 {name=p119 lab=rs}
C {lab_pin.sym} 620 600 0 1 {name=p120 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MNC5 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=p121 lab=pb}
C {lab_pin.sym} 580 800 0 0 {name=p122 lab=nb}
C {lab_pin.sym} 620 830 0 1 {name=p123 lab=rs}
C {lab_pin.sym} 620 800 0 1 {name=p124 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MNC6 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=p125 lab=pb}
C {lab_pin.sym} 580 1000 0 0 {name=p126 lab=nb}
C {lab_pin.sym} 620 1030 0 1 {name=p127 lab=rs}
C {lab_pin.sym} 620 1000 0 1 {name=p128 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MNC7 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=p129 lab=pb}
C {lab_pin.sym} 580 1200 0 0 {name=p130 lab=nb}
C {lab_pin.sym} 620 1230 0 1 {name=p131 lab=rs}
C {lab_pin.sym} 620 1200 0 1 {name=p132 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MNC8 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=p133 lab=pb}
C {lab_pin.sym} 580 1400 0 0 {name=p134 lab=nb}
C {lab_pin.sym} 620 1430 0 1 {name=p135 lab=rs}
C {lab_pin.sym} 620 1400 0 1 {name=p136 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPF1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p137 lab=vin}
C {lab_pin.sym} 780 0 0 0 {name=p138 lab=pb}
C {lab_pin.sym} 820 30 0 1 {name=p139 lab=nmax}
C {lab_pin.sym} 820 0 0 1 {name=p140 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MPF2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=p141 lab=vin}
C {lab_pin.sym} 780 200 0 0 {name=p142 lab=pb}
C {lab_pin.sym} 820 230 0 1 {name=p143 lab=nmax}
C {lab_pin.sym} 820 200 0 1 {name=p144 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPF3 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=p145 lab=vin}
C {lab_pin.sym} 780 400 0 0 {name=p146 lab=pb}
C {lab_pin.sym} 820 430 0 1 {name=p147 lab=nmax}
C {lab_pin.sym} 820 400 0 1 {name=p148 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MPF4 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=p149 lab=vin}
C {lab_pin.sym} 780 600 0 0 {name=p150 lab=pb}
C {lab_pin.sym} 820 630 0 1 {name=p151 lab=nmax}
C {lab_pin.sym} 820 600 0 1 {name=p152 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MX l=10u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=p153 lab=nmax}
C {lab_pin.sym} 780 800 0 0 {name=p154 lab=nmax}
C {lab_pin.sym} 820 830 0 1 {name=p155 lab=gnd}
C {lab_pin.sym} 820 800 0 1 {name=p156 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 900 1240 0 0 {name=CNMAX model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1210 0 1 {name=p157 lab=nmax}
C {lab_pin.sym} 900 1270 0 1 {name=p158 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 900 1640 0 0 {name=CKMAX model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1610 0 1 {name=p159 lab=en_i}
C {lab_pin.sym} 900 1670 0 1 {name=p160 lab=nmax}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RSHAPE1 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=p161 lab=nmax}
C {lab_pin.sym} 1000 30 0 1 {name=p162 lab=rshape1}
C {sg13g2_pr/rppd.sym} 1000 140 0 0 {name=RSHAPE2 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 110 0 1 {name=p163 lab=rshape1}
C {lab_pin.sym} 1000 170 0 1 {name=p164 lab=rshape2}
C {sg13g2_pr/rppd.sym} 1000 280 0 0 {name=RSHAPE3 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 250 0 1 {name=p165 lab=rshape2}
C {lab_pin.sym} 1000 310 0 1 {name=p166 lab=rshape3}
C {sg13g2_pr/rppd.sym} 1000 420 0 0 {name=RSHAPE4 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 390 0 1 {name=p167 lab=rshape3}
C {lab_pin.sym} 1000 450 0 1 {name=p168 lab=rshape4}
C {sg13g2_pr/rppd.sym} 1000 560 0 0 {name=RSHAPE5 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 530 0 1 {name=p169 lab=rshape4}
C {lab_pin.sym} 1000 590 0 1 {name=p170 lab=rshape5}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=RSHAPE6 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 670 0 1 {name=p171 lab=rshape5}
C {lab_pin.sym} 1000 730 0 1 {name=p172 lab=rshape6}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RSHAPE7 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=p173 lab=rshape6}
C {lab_pin.sym} 1100 30 0 1 {name=p174 lab=rshape7}
C {sg13g2_pr/rppd.sym} 1100 140 0 0 {name=RSHAPE8 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 110 0 1 {name=p175 lab=rshape7}
C {lab_pin.sym} 1100 170 0 1 {name=p176 lab=rshape8}
C {sg13g2_pr/rppd.sym} 1100 280 0 0 {name=RSHAPE9 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 250 0 1 {name=p177 lab=rshape8}
C {lab_pin.sym} 1100 310 0 1 {name=p178 lab=rshape9}
C {sg13g2_pr/rppd.sym} 1100 420 0 0 {name=RSHAPE10 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 390 0 1 {name=p179 lab=rshape9}
C {lab_pin.sym} 1100 450 0 1 {name=p180 lab=rshape10}
C {sg13g2_pr/rppd.sym} 1100 560 0 0 {name=RSHAPE11 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 530 0 1 {name=p181 lab=rshape10}
C {lab_pin.sym} 1100 590 0 1 {name=p182 lab=rshape11}
C {sg13g2_pr/rppd.sym} 1100 700 0 0 {name=RSHAPE12 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 670 0 1 {name=p183 lab=rshape11}
C {lab_pin.sym} 1100 730 0 1 {name=p184 lab=rshape12}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RSHAPE13 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=p185 lab=rshape12}
C {lab_pin.sym} 1200 30 0 1 {name=p186 lab=rshape13}
C {sg13g2_pr/rppd.sym} 1200 140 0 0 {name=RSHAPE14 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 110 0 1 {name=p187 lab=rshape13}
C {lab_pin.sym} 1200 170 0 1 {name=p188 lab=rshape14}
C {sg13g2_pr/rppd.sym} 1200 280 0 0 {name=RSHAPE15 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 250 0 1 {name=p189 lab=rshape14}
C {lab_pin.sym} 1200 310 0 1 {name=p190 lab=rshape15}
C {sg13g2_pr/rppd.sym} 1200 420 0 0 {name=RSHAPE16 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 390 0 1 {name=p191 lab=rshape15}
C {lab_pin.sym} 1200 450 0 1 {name=p192 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MMIN1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=p193 lab=sum}
C {lab_pin.sym} 1380 0 0 0 {name=p194 lab=nb}
C {lab_pin.sym} 1420 30 0 1 {name=p195 lab=gnd}
C {lab_pin.sym} 1420 0 0 1 {name=p196 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MMIN2 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=p197 lab=sum}
C {lab_pin.sym} 1380 200 0 0 {name=p198 lab=nb}
C {lab_pin.sym} 1420 230 0 1 {name=p199 lab=gnd}
C {lab_pin.sym} 1420 200 0 1 {name=p200 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MMIN3 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=p201 lab=sum}
C {lab_pin.sym} 1480 200 0 0 {name=p202 lab=nb}
C {lab_pin.sym} 1520 230 0 1 {name=p203 lab=gnd}
C {lab_pin.sym} 1520 200 0 1 {name=p204 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MBUF1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=p205 lab=ibuf}
C {lab_pin.sym} 1380 400 0 0 {name=p206 lab=nb}
C {lab_pin.sym} 1420 430 0 1 {name=p207 lab=gnd}
C {lab_pin.sym} 1420 400 0 1 {name=p208 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MBUF2 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=p209 lab=ibuf}
C {lab_pin.sym} 1380 600 0 0 {name=p210 lab=nb}
C {lab_pin.sym} 1420 630 0 1 {name=p211 lab=gnd}
C {lab_pin.sym} 1420 600 0 1 {name=p212 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MADA1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p213 lab=isns}
C {lab_pin.sym} 1580 0 0 0 {name=p214 lab=isns}
C {lab_pin.sym} 1620 30 0 1 {name=p215 lab=gnd}
C {lab_pin.sym} 1620 0 0 1 {name=p216 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MADA2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=p217 lab=sum}
C {lab_pin.sym} 1580 200 0 0 {name=p218 lab=isf}
C {lab_pin.sym} 1620 230 0 1 {name=p219 lab=gnd}
C {lab_pin.sym} 1620 200 0 1 {name=p220 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MZS l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=p221 lab=zc}
C {lab_pin.sym} 1580 400 0 0 {name=p222 lab=isns}
C {lab_pin.sym} 1620 430 0 1 {name=p223 lab=gnd}
C {lab_pin.sym} 1620 400 0 1 {name=p224 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1700 640 0 0 {name=RF w=0.5e-6 l=677e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 610 0 1 {name=p225 lab=isns}
C {lab_pin.sym} 1700 670 0 1 {name=p226 lab=isf}
C {sg13g2_pr/cap_cmim.sym} 1700 1040 0 0 {name=CF model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=p227 lab=isf}
C {lab_pin.sym} 1700 1070 0 1 {name=p228 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2800 40 0 0 {name=CDYN model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 10 0 1 {name=p229 lab=vg}
C {lab_pin.sym} 2800 70 0 1 {name=p230 lab=dq}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 400 0 0 {name=MDS l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=p231 lab=vin}
C {lab_pin.sym} 2780 400 0 0 {name=p232 lab=dq}
C {lab_pin.sym} 2820 430 0 1 {name=p233 lab=dq}
C {lab_pin.sym} 2820 400 0 1 {name=p234 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MDQ l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=p235 lab=dq}
C {lab_pin.sym} 2780 600 0 0 {name=p236 lab=nb}
C {lab_pin.sym} 2820 630 0 1 {name=p237 lab=gnd}
C {lab_pin.sym} 2820 600 0 1 {name=p238 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MDC l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=p239 lab=vin}
C {lab_pin.sym} 2980 0 0 0 {name=p240 lab=dq}
C {lab_pin.sym} 3020 30 0 1 {name=p241 lab=dy}
C {lab_pin.sym} 3020 0 0 1 {name=p242 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=MDK l=4u w=35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=p243 lab=dy}
C {lab_pin.sym} 2980 200 0 0 {name=p244 lab=nb}
C {lab_pin.sym} 3020 230 0 1 {name=p245 lab=gnd}
C {lab_pin.sym} 3020 200 0 1 {name=p246 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 400 0 0 {name=MDE l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=p247 lab=dy}
C {lab_pin.sym} 2980 400 0 0 {name=p248 lab=dy}
C {lab_pin.sym} 3020 430 0 1 {name=p249 lab=gnd}
C {lab_pin.sym} 3020 400 0 1 {name=p250 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 600 0 0 {name=MDM l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=p251 lab=sum}
C {lab_pin.sym} 2980 600 0 0 {name=p252 lab=dy}
C {lab_pin.sym} 3020 630 0 1 {name=p253 lab=gnd}
C {lab_pin.sym} 3020 600 0 1 {name=p254 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MSUM1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=p255 lab=vin}
C {lab_pin.sym} 1780 0 0 0 {name=p256 lab=sum}
C {lab_pin.sym} 1820 30 0 1 {name=p257 lab=sum}
C {lab_pin.sym} 1820 0 0 1 {name=p258 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MSUM2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=p259 lab=vin}
C {lab_pin.sym} 1780 200 0 0 {name=p260 lab=sum}
C {lab_pin.sym} 1820 230 0 1 {name=p261 lab=sum}
C {lab_pin.sym} 1820 200 0 1 {name=p262 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MSUM3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=p263 lab=vin}
C {lab_pin.sym} 1780 400 0 0 {name=p264 lab=sum}
C {lab_pin.sym} 1820 430 0 1 {name=p265 lab=sum}
C {lab_pin.sym} 1820 400 0 1 {name=p266 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MSUM4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=p267 lab=vin}
C {lab_pin.sym} 1780 600 0 0 {name=p268 lab=sum}
C {lab_pin.sym} 1820 630 0 1 {name=p269 lab=sum}
C {lab_pin.sym} 1820 600 0 1 {name=p270 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MHYB1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p271 lab=vin}
C {lab_pin.sym} 1980 0 0 0 {name=p272 lab=sum}
C {lab_pin.sym} 2020 30 0 1 {name=p273 lab=chain}
C {lab_pin.sym} 2020 0 0 1 {name=p274 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MHYB2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=p275 lab=vin}
C {lab_pin.sym} 1980 200 0 0 {name=p276 lab=sum}
C {lab_pin.sym} 2020 230 0 1 {name=p277 lab=chain}
C {lab_pin.sym} 2020 200 0 1 {name=p278 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MCH l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=p279 lab=chain}
C {lab_pin.sym} 2180 0 0 0 {name=p280 lab=chain}
C {lab_pin.sym} 2220 30 0 1 {name=p281 lab=csrc}
C {lab_pin.sym} 2220 0 0 1 {name=p282 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MTAIL1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=p283 lab=tail}
C {lab_pin.sym} 2180 200 0 0 {name=p284 lab=chain}
C {lab_pin.sym} 2220 230 0 1 {name=p285 lab=tsrc}
C {lab_pin.sym} 2220 200 0 1 {name=p286 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=MTAIL2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=p287 lab=tail}
C {lab_pin.sym} 2180 400 0 0 {name=p288 lab=chain}
C {lab_pin.sym} 2220 430 0 1 {name=p289 lab=tsrc}
C {lab_pin.sym} 2220 400 0 1 {name=p290 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MCL1 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=p291 lab=csrc}
C {lab_pin.sym} 2380 0 0 0 {name=p292 lab=nmax}
C {lab_pin.sym} 2420 30 0 1 {name=p293 lab=gnd}
C {lab_pin.sym} 2420 0 0 1 {name=p294 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MCL2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=p295 lab=csrc}
C {lab_pin.sym} 2380 200 0 0 {name=p296 lab=nmax}
C {lab_pin.sym} 2420 230 0 1 {name=p297 lab=gnd}
C {lab_pin.sym} 2420 200 0 1 {name=p298 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MCL3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=p299 lab=csrc}
C {lab_pin.sym} 2380 400 0 0 {name=p300 lab=nmax}
C {lab_pin.sym} 2420 430 0 1 {name=p301 lab=gnd}
C {lab_pin.sym} 2420 400 0 1 {name=p302 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MCL4 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=p303 lab=csrc}
C {lab_pin.sym} 2380 600 0 0 {name=p304 lab=nmax}
C {lab_pin.sym} 2420 630 0 1 {name=p305 lab=gnd}
C {lab_pin.sym} 2420 600 0 1 {name=p306 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MCLT1 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=p307 lab=tsrc}
C {lab_pin.sym} 2580 0 0 0 {name=p308 lab=nmax}
C {lab_pin.sym} 2620 30 0 1 {name=p309 lab=gnd}
C {lab_pin.sym} 2620 0 0 1 {name=p310 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 200 0 0 {name=MCLT2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=p311 lab=tsrc}
C {lab_pin.sym} 2580 200 0 0 {name=p312 lab=nmax}
C {lab_pin.sym} 2620 230 0 1 {name=p313 lab=gnd}
C {lab_pin.sym} 2620 200 0 1 {name=p314 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 400 0 0 {name=MCLT3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=p315 lab=tsrc}
C {lab_pin.sym} 2580 400 0 0 {name=p316 lab=nmax}
C {lab_pin.sym} 2620 430 0 1 {name=p317 lab=gnd}
C {lab_pin.sym} 2620 400 0 1 {name=p318 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 600 0 0 {name=MCLT4 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=p319 lab=tsrc}
C {lab_pin.sym} 2580 600 0 0 {name=p320 lab=nmax}
C {lab_pin.sym} 2620 630 0 1 {name=p321 lab=gnd}
C {lab_pin.sym} 2620 600 0 1 {name=p322 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 800 0 0 {name=MCLT5 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=p323 lab=tsrc}
C {lab_pin.sym} 2580 800 0 0 {name=p324 lab=nmax}
C {lab_pin.sym} 2620 830 0 1 {name=p325 lab=gnd}
C {lab_pin.sym} 2620 800 0 1 {name=p326 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1000 0 0 {name=MCLT6 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=p327 lab=tsrc}
C {lab_pin.sym} 2580 1000 0 0 {name=p328 lab=nmax}
C {lab_pin.sym} 2620 1030 0 1 {name=p329 lab=gnd}
C {lab_pin.sym} 2620 1000 0 1 {name=p330 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1200 0 0 {name=MCLT7 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=p331 lab=tsrc}
C {lab_pin.sym} 2580 1200 0 0 {name=p332 lab=nmax}
C {lab_pin.sym} 2620 1230 0 1 {name=p333 lab=gnd}
C {lab_pin.sym} 2620 1200 0 1 {name=p334 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1400 0 0 {name=MCLT8 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=p335 lab=tsrc}
C {lab_pin.sym} 2580 1400 0 0 {name=p336 lab=nmax}
C {lab_pin.sym} 2620 1430 0 1 {name=p337 lab=gnd}
C {lab_pin.sym} 2620 1400 0 1 {name=p338 lab=gnd}
