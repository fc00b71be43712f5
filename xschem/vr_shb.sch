v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shaped-hybrid bias} -300 -1260 0 0 0.4 0.4 {}
C {iopin.sym} -300 -1000 0 1 {name=p1 lab=vin}
C {iopin.sym} -300 400 0 1 {name=p2 lab=gnd}
C {ipin.sym} -300 730 0 0 {name=p3 lab=en_i}
C {iopin.sym} -300 -200 0 1 {name=p4 lab=isns}
C {ipin.sym} -300 -590 0 0 {name=p5 lab=vg}
C {iopin.sym} 8600 -450 0 0 {name=p6 lab=tail}
C {opin.sym} 8600 -260 0 0 {name=p7 lab=zc}
C {iopin.sym} 8600 -180 0 0 {name=p8 lab=ibuf}
N -300 -1000 8600 -1000 {lab=vin}
N -300 400 8600 400 {lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 620 0 0 {name=MENP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Off state} 20 480 0 0 0.3 0.3 {}
N -300 730 40 730 {lab=en_i}
N 40 730 40 620 {lab=en_i}
N 40 620 80 620 {lab=en_i}
N 120 650 120 810 {lab=en_b}
N 120 730 200 730 {lab=en_b}
N 120 590 120 560 {lab=vin}
C {lab_pin.sym} 120 620 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 200 730 0 1 {name=l2 lab=en_b}
C {lab_pin.sym} 60 560 0 0 {name=l3 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 840 0 0 {name=MENN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 40 730 40 840 {lab=en_i}
N 40 840 80 840 {lab=en_i}
N 120 870 120 920 {lab=gnd}
C {lab_pin.sym} 120 840 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} 60 920 0 0 {name=l5 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 620 0 0 {name=MOFFPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 590 420 560 {lab=vin}
N 420 650 420 690 {lab=pb}
C {lab_pin.sym} 420 620 0 1 {name=l6 lab=vin}
C {lab_pin.sym} 380 620 0 0 {name=l7 lab=en_i}
C {lab_pin.sym} 420 690 0 1 {name=l8 lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 840 0 0 {name=MOFFNB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter and switches, minimum length} 200 960 0 0 0.2 0.2 {}
N 420 870 420 920 {lab=gnd}
N 420 810 420 770 {lab=nb}
C {lab_pin.sym} 420 840 0 1 {name=l9 lab=gnd}
C {lab_pin.sym} 380 840 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 420 770 0 1 {name=l11 lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 840 0 0 {name=MOFFX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 870 620 920 {lab=gnd}
N 620 810 620 770 {lab=start}
C {lab_pin.sym} 620 840 0 1 {name=l12 lab=gnd}
C {lab_pin.sym} 580 840 0 0 {name=l13 lab=en_b}
C {lab_pin.sym} 620 770 0 1 {name=l14 lab=start}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 840 0 0 {name=MOFFMAX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 870 820 920 {lab=gnd}
N 820 810 820 770 {lab=nmax}
C {lab_pin.sym} 820 840 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 780 840 0 0 {name=l16 lab=en_b}
C {lab_pin.sym} 820 770 0 1 {name=l17 lab=nmax}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 840 0 0 {name=MOFFNS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 870 1020 920 {lab=gnd}
N 1020 810 1020 770 {lab=isns}
N 60 920 1820 920 {lab=gnd}
C {lab_pin.sym} 1020 840 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} 980 840 0 0 {name=l19 lab=en_b}
C {lab_pin.sym} 1020 770 0 1 {name=l20 lab=isns}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 620 0 0 {name=MOFFSUM l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 590 620 560 {lab=vin}
N 620 650 620 690 {lab=sum}
N 60 560 1220 560 {lab=vin}
C {lab_pin.sym} 620 620 0 1 {name=l21 lab=vin}
C {lab_pin.sym} 580 620 0 0 {name=l22 lab=en_i}
C {lab_pin.sym} 620 690 0 1 {name=l23 lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 840 0 0 {name=MOFFCH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 870 1220 920 {lab=gnd}
N 1220 810 1220 770 {lab=chain}
C {lab_pin.sym} 1220 840 0 1 {name=l24 lab=gnd}
C {lab_pin.sym} 1180 840 0 0 {name=l25 lab=en_b}
C {lab_pin.sym} 1220 770 0 1 {name=l26 lab=chain}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 840 0 0 {name=MOFFCS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 870 1420 920 {lab=gnd}
N 1420 810 1420 770 {lab=csrc}
C {lab_pin.sym} 1420 840 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 1380 840 0 0 {name=l28 lab=en_b}
C {lab_pin.sym} 1420 770 0 1 {name=l29 lab=csrc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 840 0 0 {name=MOFFTS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1620 870 1620 920 {lab=gnd}
N 1620 810 1620 770 {lab=tsrc}
C {lab_pin.sym} 1620 840 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 1580 840 0 0 {name=l31 lab=en_b}
C {lab_pin.sym} 1620 770 0 1 {name=l32 lab=tsrc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 620 0 0 {name=MOFFT l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 590 820 560 {lab=vin}
N 820 650 820 690 {lab=tail}
C {lab_pin.sym} 820 620 0 1 {name=l33 lab=vin}
C {lab_pin.sym} 780 620 0 0 {name=l34 lab=en_i}
C {lab_pin.sym} 820 690 0 1 {name=l35 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 620 0 0 {name=MOFFDQ l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 590 1020 560 {lab=vin}
N 1020 650 1020 690 {lab=dq}
C {lab_pin.sym} 1020 620 0 1 {name=l36 lab=vin}
C {lab_pin.sym} 980 620 0 0 {name=l37 lab=en_i}
C {lab_pin.sym} 1020 690 0 1 {name=l38 lab=dq}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 840 0 0 {name=MOFFDY l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {because a diode with no current leaves its node to leakage.} 2000 585 0 0 0.2 0.2 {}
T {MOFFT holds tail at vin, so the pair is off against the vea pull-up.} 2000 610 0 0 0.2 0.2 {}
T {MOFFNS also holds isf through RF, and MOFFZC turns M_Z off.} 2000 635 0 0 0.2 0.2 {}
N 1820 870 1820 920 {lab=gnd}
N 1820 810 1820 770 {lab=dy}
C {lab_pin.sym} 1820 840 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 1780 840 0 0 {name=l40 lab=en_b}
C {lab_pin.sym} 1820 770 0 1 {name=l41 lab=dy}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 620 0 0 {name=MOFFZC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 590 1220 560 {lab=vin}
N 1220 650 1220 690 {lab=zc}
C {lab_pin.sym} 1220 620 0 1 {name=l42 lab=vin}
C {lab_pin.sym} 1180 620 0 0 {name=l43 lab=en_i}
C {lab_pin.sym} 1220 690 0 1 {name=l44 lab=zc}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -900 0 0 {name=MSTP l=400u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Start-up} 20 -1060 0 0 0.3 0.3 {}
T {0.1 uA pull-up, 400 um long} 140 -850 0 0 0.2 0.2 {}
N 120 -930 120 -1000 {lab=vin}
N 120 -870 120 170 {lab=start}
C {lab_pin.sym} 120 -900 0 1 {name=l45 lab=vin}
C {lab_pin.sym} 80 -900 0 0 {name=l46 lab=en_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MSTD l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {core unit, outpulls MSTP} 140 250 0 0 0.2 0.2 {}
T {CKICK starts the core on the en_i edge.} 140 -80 0 0 0.2 0.2 {}
T {Without it the start takes about 5 us.} 140 -55 0 0 0.2 0.2 {}
N -300 -200 -240 -200 {lab=isns}
N 120 230 120 400 {lab=gnd}
C {lab_pin.sym} 120 200 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 80 200 0 0 {name=l48 lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -300 0 0 {name=MSTK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 um, kicks pb low} 480 -250 0 0 0.2 0.2 {}
T {One 400 um device keeps the pull-up} 140 -200 0 0 0.2 0.2 {}
T {near 0.1 uA, so it is the DC backup only.} 140 -175 0 0 0.2 0.2 {}
T {A stack of short devices left floating} 140 -150 0 0 0.2 0.2 {}
T {nodes while disabled.} 140 -125 0 0 0.2 0.2 {}
N 120 -300 420 -300 {lab=start}
N 460 -270 460 400 {lab=gnd}
N 460 -330 460 -840 {lab=pb}
C {lab_pin.sym} 460 -300 0 1 {name=l49 lab=gnd}
C {lab_wire.sym} 660 -400 0 0 {name=l50 lab=nb}
C {sg13g2_pr/cap_cmim.sym} 200 -560 0 0 {name=CKICK model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
T {75 fF, lifts start} 215 -490 0 0 0.2 0.2 {}
T {on the en_i edge} 215 -465 0 0 0.2 0.2 {}
N -300 -590 -240 -590 {lab=vg}
N 200 -590 200 -610 {lab=en_i}
N 200 -530 200 -500 {lab=start}
N 200 -500 120 -500 {lab=start}
C {lab_wire.sym} 120 -700 0 0 {name=l51 lab=start}
C {lab_pin.sym} 200 -610 0 0 {name=l52 lab=en_i}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -900 0 0 {name=MPC1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PTAT core} 640 -1060 0 0 0.3 0.3 {}
N 660 -930 660 -1000 {lab=vin}
N 620 -900 620 -840 {lab=pb}
N 660 -870 660 -30 {lab=nb}
N 460 -840 620 -840 {lab=pb}
N 620 -840 760 -840 {lab=pb}
C {lab_pin.sym} 660 -900 0 1 {name=l53 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -900 0 0 {name=MPC2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {core PMOS units of 0.25 uA,} 690 -640 0 0 0.2 0.2 {}
T {Vov 0.25 V for matching} 690 -615 0 0 0.2 0.2 {}
N 800 -930 800 -1000 {lab=vin}
N 760 -900 760 -840 {lab=pb}
N 800 -870 800 -760 {lab=nb}
N 800 -760 660 -760 {lab=nb}
N 760 -840 960 -840 {lab=pb}
C {lab_pin.sym} 800 -900 0 1 {name=l54 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -900 0 0 {name=MPC3 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 -930 1000 -1000 {lab=vin}
N 960 -900 960 -840 {lab=pb}
N 1000 -870 1000 -700 {lab=pb}
N 960 -840 1000 -840 {lab=pb}
N 1000 -840 1100 -840 {lab=pb}
C {lab_pin.sym} 1000 -900 0 1 {name=l55 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -900 0 0 {name=MPC4 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1140 -930 1140 -1000 {lab=vin}
N 1100 -900 1100 -840 {lab=pb}
N 1140 -870 1140 -700 {lab=pb}
N 1000 -700 2000 -700 {lab=pb}
N 1100 -840 1140 -840 {lab=pb}
N 1140 -840 2240 -840 {lab=pb}
C {lab_pin.sym} 1140 -900 0 1 {name=l56 lab=vin}
C {lab_wire.sym} 1200 -700 0 0 {name=l57 lab=pb}
C {lab_wire.sym} 1220 -840 0 0 {name=l58 lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MNC0 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {80 um2 against the} 690 180 0 0 0.2 0.2 {}
T {PTAT offset} 690 205 0 0 0.2 0.2 {}
N 620 0 580 0 {lab=nb}
N 580 0 580 -60 {lab=nb}
N 580 -60 660 -60 {lab=nb}
N 660 30 660 400 {lab=gnd}
N 660 -60 940 -60 {lab=nb}
C {lab_pin.sym} 660 0 0 1 {name=l59 lab=gnd}
C {sg13g2_pr/rppd.sym} 2060 200 0 0 {name=RCORE w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {137 kOhm sets 0.5 uA} 2075 250 0 0 0.2 0.2 {}
T {While en_i is low every mirror node is switched to its off rail,} 2000 560 0 0 0.2 0.2 {}
N 2060 100 2060 170 {lab=rs}
N 2060 230 2060 400 {lab=gnd}
C {lab_wire.sym} 2040 100 0 0 {name=l60 lab=rs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MNC1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 -30 1020 -700 {lab=pb}
N 1020 30 1020 100 {lab=rs}
N 980 0 980 60 {lab=nb}
N 940 -60 940 60 {lab=nb}
C {lab_pin.sym} 1020 0 0 1 {name=l61 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 0 0 0 {name=MNC2 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ratio 8, eight core units sharing 0.5 uA} 1040 180 0 0 0.2 0.2 {}
N 1160 -30 1160 -700 {lab=pb}
N 1160 30 1160 100 {lab=rs}
N 1120 0 1120 60 {lab=nb}
C {lab_pin.sym} 1160 0 0 1 {name=l62 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MNC3 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 -30 1300 -700 {lab=pb}
N 1300 30 1300 100 {lab=rs}
N 1260 0 1260 60 {lab=nb}
C {lab_pin.sym} 1300 0 0 1 {name=l63 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 0 0 0 {name=MNC4 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1440 -30 1440 -700 {lab=pb}
N 1440 30 1440 100 {lab=rs}
N 1400 0 1400 60 {lab=nb}
N 940 60 1960 60 {lab=nb}
C {lab_pin.sym} 1440 0 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MNC5 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 -30 1580 -700 {lab=pb}
N 1580 30 1580 100 {lab=rs}
N 1540 0 1540 60 {lab=nb}
N 1020 100 2060 100 {lab=rs}
C {lab_pin.sym} 1580 0 0 1 {name=l65 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MNC6 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1720 -30 1720 -700 {lab=pb}
N 1720 30 1720 100 {lab=rs}
N 1680 0 1680 60 {lab=nb}
C {lab_pin.sym} 1720 0 0 1 {name=l66 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 0 0 0 {name=MNC7 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 -30 1860 -700 {lab=pb}
N 1860 30 1860 100 {lab=rs}
N 1820 0 1820 60 {lab=nb}
C {lab_pin.sym} 1860 0 0 1 {name=l67 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 0 0 0 {name=MNC8 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2000 -30 2000 -700 {lab=pb}
N 2000 30 2000 100 {lab=rs}
N 1960 0 1960 60 {lab=nb}
C {lab_pin.sym} 2000 0 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -900 0 0 {name=MPF1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {I_max and its temperature shaping} 2260 -1060 0 0 0.3 0.3 {}
N 2280 -930 2280 -1000 {lab=vin}
N 2240 -900 2240 -840 {lab=pb}
N 2280 -870 2280 -700 {lab=nmax}
N 2240 -840 2380 -840 {lab=pb}
C {lab_pin.sym} 2280 -900 0 1 {name=l69 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -900 0 0 {name=MPF2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four core units, I_f of 1 uA} 2300 -640 0 0 0.2 0.2 {}
T {R_c across MX takes a Vgs/R_c current} 2300 -560 0 0 0.2 0.2 {}
T {out of I_f, so I_max rises about as T^1.8.} 2300 -535 0 0 0.2 0.2 {}
N 2420 -930 2420 -1000 {lab=vin}
N 2380 -900 2380 -840 {lab=pb}
N 2420 -870 2420 -700 {lab=nmax}
N 2380 -840 2520 -840 {lab=pb}
C {lab_pin.sym} 2420 -900 0 1 {name=l70 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -900 0 0 {name=MPF3 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2560 -930 2560 -1000 {lab=vin}
N 2520 -900 2520 -840 {lab=pb}
N 2560 -870 2560 -700 {lab=nmax}
N 2520 -840 2660 -840 {lab=pb}
N 2280 -700 2880 -700 {lab=nmax}
C {lab_pin.sym} 2560 -900 0 1 {name=l71 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -900 0 0 {name=MPF4 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2.7 pF, lifts nmax} 2730 -810 0 0 0.2 0.2 {}
T {on the en_i edge} 2730 -785 0 0 0.2 0.2 {}
N 2700 -930 2700 -1000 {lab=vin}
N 2660 -900 2660 -840 {lab=pb}
N 2700 -870 2700 -700 {lab=nmax}
C {lab_pin.sym} 2700 -900 0 1 {name=l72 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 100 0 0 {name=MX l=10u w=4.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4.9 um against the 4 um} 2640 180 0 0 0.2 0.2 {}
T {clamp unit, trims I_max} 2640 205 0 0 0.2 0.2 {}
N 2840 100 2800 100 {lab=nmax}
N 2800 100 2800 40 {lab=nmax}
N 2800 40 2880 40 {lab=nmax}
N 2880 130 2880 400 {lab=gnd}
N 2880 -700 2880 70 {lab=nmax}
C {lab_pin.sym} 2880 100 0 1 {name=l73 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2980 200 0 0 {name=CNMAX model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
T {8 pF, holds nmax against the clamp gates' kick.} 2995 250 0 0 0.2 0.2 {}
T {Edges couple the clamp gates' channel charge into nmax,} 2995 275 0 0 0.2 0.2 {}
T {and CNMAX holds the overshoot of I_B past I_max under 10%.} 2995 300 0 0 0.2 0.2 {}
N 2980 -700 2980 170 {lab=nmax}
N 2980 230 2980 400 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2980 -780 0 0 {name=CKMAX model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
N 2880 -700 2980 -700 {lab=nmax}
N 2980 -700 3160 -700 {lab=nmax}
N 2980 -810 2980 -830 {lab=en_i}
N 2980 -750 2980 -700 {lab=nmax}
C {lab_wire.sym} 3060 -700 0 0 {name=l74 lab=nmax}
C {lab_pin.sym} 2980 -830 0 0 {name=l75 lab=en_i}
C {sg13g2_pr/rppd.sym} 3160 -520 0 0 {name=RSHAPE1 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3160 -700 3160 -550 {lab=nmax}
N 3160 -490 3160 -430 {lab=rshape1}
C {lab_wire.sym} 3160 -460 0 0 {name=l76 lab=rshape1}
C {sg13g2_pr/rppd.sym} 3160 -400 0 0 {name=RSHAPE2 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3160 -370 3160 -310 {lab=rshape2}
C {lab_wire.sym} 3160 -340 0 0 {name=l77 lab=rshape2}
C {sg13g2_pr/rppd.sym} 3160 -280 0 0 {name=RSHAPE3 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3160 -250 3160 -190 {lab=rshape3}
C {lab_wire.sym} 3160 -220 0 0 {name=l78 lab=rshape3}
C {sg13g2_pr/rppd.sym} 3160 -160 0 0 {name=RSHAPE4 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3160 -130 3160 -70 {lab=rshape4}
C {lab_wire.sym} 3160 -100 0 0 {name=l79 lab=rshape4}
C {sg13g2_pr/rppd.sym} 3160 -40 0 0 {name=RSHAPE5 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {R_c: 16 rppd units of 137 kOhm, count sets the TC} 3180 70 0 0 0.2 0.2 {}
N 3160 -10 3160 40 {lab=rshape5}
N 3160 40 3560 40 {lab=rshape5}
C {lab_wire.sym} 3360 40 0 0 {name=l80 lab=rshape5}
C {sg13g2_pr/rppd.sym} 3560 -40 2 0 {name=RSHAPE6 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3560 40 3560 -10 {lab=rshape5}
N 3560 -70 3560 -130 {lab=rshape6}
C {lab_wire.sym} 3560 -100 0 0 {name=l81 lab=rshape6}
C {sg13g2_pr/rppd.sym} 3560 -160 2 0 {name=RSHAPE7 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3560 -190 3560 -250 {lab=rshape7}
C {lab_wire.sym} 3560 -220 0 0 {name=l82 lab=rshape7}
C {sg13g2_pr/rppd.sym} 3560 -280 2 0 {name=RSHAPE8 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3560 -310 3560 -370 {lab=rshape8}
C {lab_wire.sym} 3560 -340 0 0 {name=l83 lab=rshape8}
C {sg13g2_pr/rppd.sym} 3560 -400 2 0 {name=RSHAPE9 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3560 -430 3560 -490 {lab=rshape9}
C {lab_wire.sym} 3560 -460 0 0 {name=l84 lab=rshape9}
C {sg13g2_pr/rppd.sym} 3560 -520 2 0 {name=RSHAPE10 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3560 -550 3560 -610 {lab=rshape10}
C {lab_wire.sym} 3560 -580 0 0 {name=l85 lab=rshape10}
C {sg13g2_pr/rppd.sym} 3560 -640 2 0 {name=RSHAPE11 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3560 -670 3560 -720 {lab=rshape11}
N 3560 -720 3640 -720 {lab=rshape11}
C {lab_wire.sym} 3600 -720 0 0 {name=l86 lab=rshape11}
C {sg13g2_pr/rppd.sym} 3640 -640 0 0 {name=RSHAPE12 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Adaptive bias from isns} 3840 -1060 0 0 0.3 0.3 {}
T {RF and CF slow I_ada on its way to the tail,} 3860 -640 0 0 0.2 0.2 {}
T {because above 2 MHz the path vg, isns, tail, vea, vg} 3860 -615 0 0 0.2 0.2 {}
T {is positive feedback with a gain above one.} 3860 -590 0 0 0.2 0.2 {}
N 3640 -720 3640 -670 {lab=rshape11}
N 3640 -610 3640 -550 {lab=rshape12}
C {lab_wire.sym} 3640 -580 0 1 {name=l87 lab=rshape12}
C {sg13g2_pr/rppd.sym} 3640 -520 0 0 {name=RSHAPE13 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3640 -490 3640 -430 {lab=rshape13}
C {lab_wire.sym} 3640 -460 0 1 {name=l88 lab=rshape13}
C {sg13g2_pr/rppd.sym} 3640 -400 0 0 {name=RSHAPE14 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3640 -370 3640 -310 {lab=rshape14}
C {lab_wire.sym} 3640 -340 0 1 {name=l89 lab=rshape14}
C {sg13g2_pr/rppd.sym} 3640 -280 0 0 {name=RSHAPE15 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3640 -250 3640 -190 {lab=rshape15}
C {lab_wire.sym} 3640 -220 0 1 {name=l90 lab=rshape15}
C {sg13g2_pr/rppd.sym} 3640 -160 0 0 {name=RSHAPE16 w=0.5e-6 l=263.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3640 -130 3640 400 {lab=gnd}
C {lab_pin.sym} 3880 -200 0 0 {name=l91 lab=isns}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 100 0 0 {name=MMIN1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6020 130 6020 400 {lab=gnd}
N 6020 70 6020 -400 {lab=sum}
N 5620 -400 6300 -400 {lab=sum}
N 5980 100 5980 160 {lab=nb}
C {lab_pin.sym} 6020 100 0 1 {name=l92 lab=gnd}
C {lab_pin.sym} 5940 160 0 0 {name=l93 lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 6140 100 0 0 {name=MMIN2 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {3 core units:} 6030 180 0 0 0.2 0.2 {}
T {I_min 1.5 uA,} 6030 205 0 0 0.2 0.2 {}
T {1 uA at ss_cold} 6030 230 0 0 0.2 0.2 {}
N 6160 130 6160 400 {lab=gnd}
N 6160 70 6160 -400 {lab=sum}
N 6120 100 6120 160 {lab=nb}
C {lab_pin.sym} 6160 100 0 1 {name=l94 lab=gnd}
C {lab_wire.sym} 6100 -400 0 0 {name=l95 lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 6280 100 0 0 {name=MMIN3 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6300 130 6300 400 {lab=gnd}
N 6300 70 6300 -400 {lab=sum}
N 5940 160 6600 160 {lab=nb}
N 6260 100 6260 160 {lab=nb}
C {lab_pin.sym} 6300 100 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6480 100 0 0 {name=MBUF1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {I_buf 1 uA} 6510 205 0 0 0.2 0.2 {}
N 6500 130 6500 400 {lab=gnd}
N 6460 100 6460 160 {lab=nb}
N 6500 70 6500 -100 {lab=ibuf}
C {lab_pin.sym} 6500 100 0 1 {name=l97 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6620 100 0 0 {name=MBUF2 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 core units,} 6510 180 0 0 0.2 0.2 {}
N 6640 130 6640 400 {lab=gnd}
N 6600 100 6600 160 {lab=nb}
N 6640 70 6640 -100 {lab=ibuf}
N 6500 -100 6700 -100 {lab=ibuf}
C {lab_pin.sym} 6640 100 0 1 {name=l98 lab=gnd}
C {lab_pin.sym} 6700 -100 0 1 {name=l99 lab=ibuf}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 100 0 0 {name=MADA1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inversion} 3990 185 0 0 0.2 0.2 {}
N 3960 -200 3960 70 {lab=isns}
N 3920 100 3880 100 {lab=isns}
N 3880 100 3880 40 {lab=isns}
N 3880 40 3960 40 {lab=isns}
N 3960 130 3960 400 {lab=gnd}
C {lab_pin.sym} 3960 100 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5840 100 0 0 {name=MADA2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1:1 with} 5870 -60 0 0 0.2 0.2 {}
T {MADA1} 5870 -35 0 0 0.2 0.2 {}
N 5860 130 5860 400 {lab=gnd}
N 5860 70 5860 -400 {lab=sum}
C {lab_pin.sym} 5860 100 0 1 {name=l101 lab=gnd}
C {lab_pin.sym} 5820 100 0 0 {name=l102 lab=isf}
C {sg13g2_pr/sg13_hv_nmos.sym} 4140 100 0 0 {name=MZS l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA in moderate} 3990 160 0 0 0.2 0.2 {}
T {I_ada/4 into the} 4190 160 0 0 0.2 0.2 {}
T {M_Z replica} 4190 185 0 0 0.2 0.2 {}
N 4060 -200 4060 100 {lab=isns}
N 4060 100 4120 100 {lab=isns}
N 4160 130 4160 400 {lab=gnd}
N 4160 70 4160 -60 {lab=zc}
C {lab_pin.sym} 4160 100 0 1 {name=l103 lab=gnd}
C {lab_pin.sym} 4160 -60 0 1 {name=l104 lab=zc}
C {sg13g2_pr/rhigh.sym} 4340 -100 0 0 {name=RF w=0.5e-6 l=677e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {2 MOhm rhigh} 4380 -40 0 0 0.2 0.2 {}
N 3880 -200 4340 -200 {lab=isns}
N 4340 -200 4340 -130 {lab=isns}
N 4340 -70 4340 30 {lab=isf}
C {sg13g2_pr/cap_cmim.sym} 4340 60 0 0 {name=CF model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {0.3 pF, pole} 4380 110 0 0 0.2 0.2 {}
T {near 270 kHz} 4380 135 0 0 0.2 0.2 {}
N 4340 90 4340 400 {lab=gnd}
C {lab_wire.sym} 4340 -10 0 0 {name=l105 lab=isf}
C {sg13g2_pr/cap_cmim.sym} 4760 -560 0 0 {name=CDYN model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
T {1.5 pF, 1.5 uA} 4600 -520 0 0 0.2 0.2 {}
T {at 1 V/us} 4600 -495 0 0 0.2 0.2 {}
T {Only a falling vg lifts MDS above 0.875 uA.} 5100 -500 0 0 0.2 0.2 {}
T {The excess then adds to I_hyb, and the clamp} 5100 -475 0 0 0.2 0.2 {}
T {still limits the tail.} 5100 -450 0 0 0.2 0.2 {}
T {CDYN counts against the 80 pF gate budget.} 5100 -400 0 0 0.2 0.2 {}
N 4760 -590 4760 -610 {lab=vg}
N 4760 -530 4760 -480 {lab=dq}
N 4760 -480 4880 -480 {lab=dq}
C {lab_pin.sym} 4760 -610 0 0 {name=l106 lab=vg}
C {lab_wire.sym} 4880 -300 0 0 {name=l107 lab=dq}
C {sg13g2_pr/sg13_hv_pmos.sym} 4860 -900 0 0 {name=MDS l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Dynamic bias, one way} 4700 -1060 0 0 0.3 0.3 {}
T {sense diode,} 4890 -790 0 0 0.2 0.2 {}
T {long against} 4890 -765 0 0 0.2 0.2 {}
T {DIBL} 4890 -740 0 0 0.2 0.2 {}
N 4880 -930 4880 -1000 {lab=vin}
N 4840 -900 4800 -900 {lab=dq}
N 4800 -900 4800 -820 {lab=dq}
N 4800 -820 4880 -820 {lab=dq}
N 4880 -870 4880 70 {lab=dq}
N 4880 -820 5020 -820 {lab=dq}
C {lab_pin.sym} 4880 -900 0 1 {name=l108 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 4860 100 0 0 {name=MDQ l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {core unit, I_q 0.5 uA} 4890 200 0 0 0.2 0.2 {}
N 4880 130 4880 400 {lab=gnd}
N 4800 160 5040 160 {lab=nb}
N 4840 100 4840 160 {lab=nb}
C {lab_pin.sym} 4880 100 0 1 {name=l109 lab=gnd}
C {lab_pin.sym} 4800 160 0 0 {name=l110 lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5060 -900 0 0 {name=MDC l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of MDS} 5100 -790 0 0 0.2 0.2 {}
T {MDK sinks 0.875 uA against the 0.5 uA} 5100 -700 0 0 0.2 0.2 {}
T {copy from MDC, so dy rests at ground and} 5100 -675 0 0 0.2 0.2 {}
T {the branch is open in small signal.} 5100 -650 0 0 0.2 0.2 {}
T {MDC sits at nearly all of vin against the} 5100 -600 0 0 0.2 0.2 {}
T {0.7 V of MDS, so it copies 7 to 17% high.} 5100 -575 0 0 0.2 0.2 {}
T {The 1.75 ratio keeps 40% in hand at every corner.} 5100 -550 0 0 0.2 0.2 {}
N 5080 -930 5080 -1000 {lab=vin}
N 5020 -820 5020 -900 {lab=dq}
N 5020 -900 5040 -900 {lab=dq}
N 5080 -870 5080 70 {lab=dy}
C {lab_pin.sym} 5080 -900 0 1 {name=l111 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 5060 100 0 0 {name=MDK l=4u w=35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.75 units, holds} 5090 200 0 0 0.2 0.2 {}
T {dy low at rest} 5090 225 0 0 0.2 0.2 {}
N 5080 130 5080 400 {lab=gnd}
N 5040 100 5040 160 {lab=nb}
C {lab_pin.sym} 5080 100 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5260 100 0 0 {name=MDE l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {takes only} 5290 160 0 0 0.2 0.2 {}
T {the excess} 5290 185 0 0 0.2 0.2 {}
N 5240 100 5200 100 {lab=dy}
N 5200 100 5200 40 {lab=dy}
N 5200 40 5280 40 {lab=dy}
N 5280 130 5280 400 {lab=gnd}
N 5080 -100 5280 -100 {lab=dy}
N 5280 -100 5600 -100 {lab=dy}
N 5280 -100 5280 70 {lab=dy}
C {lab_pin.sym} 5280 100 0 1 {name=l113 lab=gnd}
C {lab_wire.sym} 5340 -100 0 0 {name=l114 lab=dy}
C {sg13g2_pr/sg13_hv_nmos.sym} 5660 100 0 0 {name=MDM l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {excess of I_dyn} 5690 160 0 0 0.2 0.2 {}
T {into the sum} 5690 185 0 0 0.2 0.2 {}
N 5600 -100 5600 100 {lab=dy}
N 5600 100 5640 100 {lab=dy}
N 5680 130 5680 400 {lab=gnd}
N 5680 70 5680 -400 {lab=sum}
C {lab_pin.sym} 5680 100 0 1 {name=l115 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -900 0 0 {name=MSUM1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Sum of I_min, I_ada and I_dyn} 5560 -1060 0 0 0.3 0.3 {}
N 5620 -930 5620 -1000 {lab=vin}
N 5580 -900 5580 -840 {lab=sum}
N 5580 -840 5620 -840 {lab=sum}
N 5620 -840 5720 -840 {lab=sum}
N 5620 -870 5620 -400 {lab=sum}
C {lab_pin.sym} 5620 -900 0 1 {name=l116 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 5740 -900 0 0 {name=MSUM2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5760 -930 5760 -1000 {lab=vin}
N 5720 -900 5720 -840 {lab=sum}
N 5720 -840 5760 -840 {lab=sum}
N 5760 -840 5860 -840 {lab=sum}
N 5760 -870 5760 -400 {lab=sum}
C {lab_pin.sym} 5760 -900 0 1 {name=l117 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 -900 0 0 {name=MSUM3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5900 -930 5900 -1000 {lab=vin}
N 5860 -900 5860 -840 {lab=sum}
N 5860 -840 5900 -840 {lab=sum}
N 5900 -840 6000 -840 {lab=sum}
N 5900 -870 5900 -400 {lab=sum}
C {lab_pin.sym} 5900 -900 0 1 {name=l118 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 6020 -900 0 0 {name=MSUM4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sum diode, 4 units,} 6060 -720 0 0 0.2 0.2 {}
T {short for speed} 6060 -695 0 0 0.2 0.2 {}
N 6040 -930 6040 -1000 {lab=vin}
N 6000 -900 6000 -840 {lab=sum}
N 6000 -840 6040 -840 {lab=sum}
N 6040 -840 6200 -840 {lab=sum}
N 6040 -870 6040 -400 {lab=sum}
C {lab_pin.sym} 6040 -900 0 1 {name=l119 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 6220 -900 0 0 {name=MHYB1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6240 -930 6240 -1000 {lab=vin}
N 6200 -900 6200 -840 {lab=sum}
N 6200 -840 6340 -840 {lab=sum}
N 6240 -870 6240 -760 {lab=chain}
C {lab_pin.sym} 6240 -900 0 1 {name=l120 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 6360 -900 0 0 {name=MHYB2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Clamp of the tail at I_max} 6840 -1060 0 0 0.3 0.3 {}
T {2 units, I_hyb/2} 6260 -730 0 0 0.2 0.2 {}
T {into the chain} 6260 -705 0 0 0.2 0.2 {}
N 6380 -930 6380 -1000 {lab=vin}
N 6340 -900 6340 -840 {lab=sum}
N 6240 -760 7340 -760 {lab=chain}
N 6380 -870 6380 -760 {lab=chain}
C {lab_pin.sym} 6380 -900 0 1 {name=l121 lab=vin}
C {lab_wire.sym} 6460 -760 0 0 {name=l122 lab=chain}
C {sg13g2_pr/sg13_hv_nmos.sym} 7360 -300 0 1 {name=MCH l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 um at 1 um, low Vgs} 7120 -250 0 0 0.2 0.2 {}
N 7340 -760 7340 -330 {lab=chain}
N 7380 -300 7400 -300 {lab=chain}
N 7400 -300 7400 -380 {lab=chain}
N 7400 -380 7340 -380 {lab=chain}
N 7340 -270 7340 70 {lab=csrc}
C {lab_pin.sym} 7340 -300 0 0 {name=l123 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7520 -300 0 0 {name=MTAIL1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MCH sits on a half copy of the tail clamp, so csrc tracks tsrc in mirror mode.} 7400 -720 0 0 0.2 0.2 {}
T {In clamp mode chain rises to vin and MTAIL becomes a switch above MCLT.} 7400 -695 0 0 0.2 0.2 {}
N 7400 -300 7500 -300 {lab=chain}
N 7500 -300 7500 -220 {lab=chain}
N 7500 -220 7640 -220 {lab=chain}
N 7540 -270 7540 70 {lab=tsrc}
N 7540 -330 7540 -450 {lab=tail}
C {lab_pin.sym} 7540 -300 0 1 {name=l124 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7660 -300 0 0 {name=MTAIL2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 units, twice the chain diode} 7790 -330 0 0 0.2 0.2 {}
N 7640 -220 7640 -300 {lab=chain}
N 7680 -270 7680 -100 {lab=tsrc}
N 7680 -330 7680 -450 {lab=tail}
N 7540 -450 8600 -450 {lab=tail}
C {lab_pin.sym} 7680 -300 0 1 {name=l125 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 100 0 0 {name=MCL1 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6920 70 6920 -100 {lab=csrc}
N 6920 130 6920 400 {lab=gnd}
N 6880 100 6880 160 {lab=nmax}
C {lab_pin.sym} 6920 100 0 1 {name=l126 lab=gnd}
C {lab_pin.sym} 6840 160 0 0 {name=l127 lab=nmax}
C {sg13g2_pr/sg13_hv_nmos.sym} 7040 100 0 0 {name=MCL2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 clamp units,} 6930 180 0 0 0.2 0.2 {}
T {chain at I_max/2} 6930 205 0 0 0.2 0.2 {}
N 7060 70 7060 -100 {lab=csrc}
N 7060 130 7060 400 {lab=gnd}
N 7020 100 7020 160 {lab=nmax}
C {lab_pin.sym} 7060 100 0 1 {name=l128 lab=gnd}
C {lab_wire.sym} 6980 -100 0 0 {name=l129 lab=csrc}
C {sg13g2_pr/sg13_hv_nmos.sym} 7180 100 0 0 {name=MCL3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 7200 70 7200 -100 {lab=csrc}
N 6920 -100 7340 -100 {lab=csrc}
N 7200 130 7200 400 {lab=gnd}
N 7160 100 7160 160 {lab=nmax}
C {lab_pin.sym} 7200 100 0 1 {name=l130 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7320 100 0 0 {name=MCL4 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 7340 130 7340 400 {lab=gnd}
N 7300 100 7300 160 {lab=nmax}
C {lab_pin.sym} 7340 100 0 1 {name=l131 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7520 100 0 0 {name=MCLT1 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 7540 130 7540 400 {lab=gnd}
N 7500 100 7500 160 {lab=nmax}
C {lab_pin.sym} 7540 100 0 1 {name=l132 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7660 100 0 0 {name=MCLT2 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8 clamp units,} 7550 180 0 0 0.2 0.2 {}
T {tail at I_max} 7550 205 0 0 0.2 0.2 {}
N 7680 70 7680 -100 {lab=tsrc}
N 7680 130 7680 400 {lab=gnd}
N 7640 100 7640 160 {lab=nmax}
N 6840 160 8480 160 {lab=nmax}
C {lab_pin.sym} 7680 100 0 1 {name=l133 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 100 0 0 {name=MCLT3 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 7820 70 7820 -100 {lab=tsrc}
N 7820 130 7820 400 {lab=gnd}
N 7780 100 7780 160 {lab=nmax}
C {lab_pin.sym} 7820 100 0 1 {name=l134 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7940 100 0 0 {name=MCLT4 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 7960 70 7960 -100 {lab=tsrc}
N 7960 130 7960 400 {lab=gnd}
N 7920 100 7920 160 {lab=nmax}
C {lab_pin.sym} 7960 100 0 1 {name=l135 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 8080 100 0 0 {name=MCLT5 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 8100 70 8100 -100 {lab=tsrc}
N 7540 -100 8520 -100 {lab=tsrc}
N 8100 130 8100 400 {lab=gnd}
N 8060 100 8060 160 {lab=nmax}
C {lab_pin.sym} 8100 100 0 1 {name=l136 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 8220 100 0 0 {name=MCLT6 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 8240 70 8240 -100 {lab=tsrc}
N 8240 130 8240 400 {lab=gnd}
N 8200 100 8200 160 {lab=nmax}
C {lab_pin.sym} 8240 100 0 1 {name=l137 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 8360 100 0 0 {name=MCLT7 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 8380 70 8380 -100 {lab=tsrc}
N 8380 130 8380 400 {lab=gnd}
N 8340 100 8340 160 {lab=nmax}
C {lab_pin.sym} 8380 100 0 1 {name=l138 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 100 0 0 {name=MCLT8 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 8540 -260 8600 -260 {lab=zc}
N 8540 -180 8600 -180 {lab=ibuf}
N 8520 70 8520 -100 {lab=tsrc}
N 8520 130 8520 400 {lab=gnd}
N 8480 100 8480 160 {lab=nmax}
C {lab_pin.sym} 8520 100 0 1 {name=l139 lab=gnd}
C {lab_wire.sym} 8460 -100 0 0 {name=l140 lab=tsrc}
