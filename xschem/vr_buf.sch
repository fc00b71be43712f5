v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate buffer} -800 -980 0 0 0.4 0.4 {}
T {Super source follower with class-AB drive both ways. M1 follows in onto out, M2 sinks the pull-down current, and MP1 sources the push.} -800 -930 0 0 0.2 0.2 {}
T {While ss is high, MNS is off and MNC caps the pull-down at a few microamps. When ss falls, CR ramps rel up and MNS turns on over a few us.} -800 -905 0 0 0.2 0.2 {}
C {iopin.sym} -800 -760 0 1 {name=p1 lab=vin}
C {iopin.sym} -800 100 0 1 {name=p2 lab=gnd}
C {ipin.sym} -800 -500 0 0 {name=p3 lab=in}
C {opin.sym} 1700 -580 0 0 {name=p4 lab=out}
C {iopin.sym} -800 -660 0 1 {name=p5 lab=ib}
C {ipin.sym} -800 380 0 0 {name=p6 lab=en_i}
C {ipin.sym} -800 -300 0 0 {name=p7 lab=ss}
N -800 -300 -720 -300 {}
C {lab_pin.sym} -720 -300 0 1 {name=l1 lab=ss}
N -800 -760 -580 -760 {}
N -580 -760 -280 -760 {}
N -280 -760 20 -760 {}
N 20 -760 700 -760 {}
N 700 -760 1320 -760 {}
N -800 100 -280 100 {}
N -280 100 20 100 {}
N 20 100 700 100 {}
N 700 100 1000 100 {}
N 1000 100 1320 100 {}
N 1320 100 1540 100 {}
T {Bias} -660 -840 0 0 0.3 0.3 {}
T {Follower and class-AB drive} 560 -840 0 0 0.3 0.3 {}
T {Soft-start release} 1280 -840 0 0 0.3 0.3 {}
T {Pull-down limit} 720 -110 0 0 0.3 0.3 {}
T {Disabled state} -660 150 0 0 0.3 0.3 {}
T {CC couples the follower error onto the pull-up gate,
and RQ biases that gate at the mirror level.} 60 -410 0 0 0.2 0.2 {}
T {RQ returns to its own diode MPQ, not to ib, to keep
push excursions above vin off the ib line.} 60 -360 0 0 0.2 0.2 {}
T {RX returns to pull, not to gnd. MNC
then limits the follower current too
while ss is high.} 720 -190 0 0 0.2 0.2 {}
T {MPL charges CR slowly, and the pull-down
limit lets go over a few us. An abrupt
release would dump vg through the
wound-up x.} 1340 -500 0 0 0.2 0.2 {}
T {While en_i is low, the minimum switches hold ib, push and pull at vin and nb at gnd. x follows pull through RX, and pb follows push through RQ.} -660 580 0 0 0.2 0.2 {}
T {Without MPU, pull and x would float while off.} -660 610 0 0 0.2 0.2 {}
T {Without MNOFF, nb would be left to leakage while off, because MNB carries no current then.} -660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -660 0 0 {name=MPB l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias diode for the 1 uA on ib,
3 um unit} -570 -620 0 0 0.2 0.2 {}
N -580 -760 -580 -690 {}
C {lab_pin.sym} -580 -660 0 1 {name=l2 lab=vin}
N -800 -660 -660 -660 {}
N -660 -660 -620 -660 {}
N -580 -630 -580 -580 {}
N -580 -580 -660 -580 {}
N -660 -580 -660 -660 {}
N -580 -580 -340 -580 {}
N -340 -580 -340 -660 {}
N -340 -660 -320 -660 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -660 0 0 {name=MPR l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half unit, 0.5 uA into MNB} -270 -620 0 0 0.2 0.2 {}
N -280 -760 -280 -690 {}
C {lab_pin.sym} -280 -660 0 1 {name=l3 lab=vin}
N -280 -630 -280 -80 {}
N -280 -80 -280 -30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -660 0 0 {name=MP1 l=0.45u w=24u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {8 units, 6 to 11 uA idle, 60 uA push} 710 -620 0 0 0.2 0.2 {}
N 700 -760 700 -690 {}
C {lab_pin.sym} 700 -660 0 1 {name=l4 lab=vin}
N 700 -630 700 -580 {}
N 700 -580 700 -530 {}
N 700 -580 1000 -580 {}
N 1000 -580 1700 -580 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -650 280 0 0 {name=MPD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -720 200 -630 200 {}
N -630 200 -380 200 {}
N -380 200 -130 200 {}
N -130 200 120 200 {}
C {lab_pin.sym} -720 200 0 0 {name=l5 lab=vin}
N -630 200 -630 250 {}
C {lab_pin.sym} -630 280 0 1 {name=l6 lab=vin}
N -630 310 -630 340 {}
C {lab_pin.sym} -630 340 0 1 {name=l7 lab=ib}
N -800 380 -690 380 {}
N -690 380 -440 380 {}
N -440 380 -190 380 {}
N -190 380 60 380 {}
N -690 380 -690 280 {}
N -690 280 -670 280 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 280 0 0 {name=MPP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -380 200 -380 250 {}
C {lab_pin.sym} -380 280 0 1 {name=l8 lab=vin}
N -380 310 -380 340 {}
C {lab_pin.sym} -380 340 0 1 {name=l9 lab=push}
N -440 380 -440 280 {}
N -440 280 -420 280 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -500 0 0 {name=M1 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {16 um for gm at 3 uA} 810 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -500 0 1 {name=l10 lab=out}
N -800 -500 660 -500 {}
N 700 -470 700 -400 {}
N 700 -400 700 -380 {}
N 700 -380 700 -350 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -400 0 0 {name=M2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8 um for gm at mA peaks} 1090 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -400 0 1 {name=l11 lab=gnd}
N 700 -400 960 -400 {}
N 1000 -430 1000 -580 {}
N 1000 -370 1000 -220 {}
N 1000 -220 1000 -30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -660 0 0 {name=MPQ l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um puts pb
near the ib level} 115 -680 0 0 0.2 0.2 {}
N 20 -760 20 -690 {}
C {lab_pin.sym} 20 -660 0 1 {name=l12 lab=vin}
N 20 -630 20 -610 {}
N 20 -610 20 -580 {}
N 20 -580 -40 -580 {}
N -40 -580 -40 -660 {}
N -40 -660 -20 -660 {}
N 20 -580 20 -30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNQ l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one unit, 0.5 uA through MPQ} 30 40 0 0 0.2 0.2 {}
N 20 30 20 100 {}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=gnd}
N -40 -80 -40 0 {}
N -40 0 -20 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=MNB l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS bias unit, 0.5 uA, long} -270 40 0 0 0.2 0.2 {}
N -280 30 -280 100 {}
C {lab_pin.sym} -280 0 0 1 {name=l14 lab=gnd}
N -280 -80 -340 -80 {}
N -340 -80 -340 0 {}
N -340 0 -320 0 {}
C {lab_pin.sym} -340 -80 0 0 {name=l15 lab=nb}
N -280 -80 -40 -80 {}
N -40 -80 640 -80 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=MNC l=2u w=12u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
T {24 units, 12 uA,
4 uA over the pull-up} 710 40 0 0 0.2 0.2 {}
N 700 30 700 100 {}
C {lab_pin.sym} 700 0 0 1 {name=l16 lab=gnd}
N 640 -80 640 0 {}
N 640 0 660 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 0 0 1 {name=MNS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 um for a small drop} 1070 40 0 0 0.2 0.2 {}
N 1000 30 1000 100 {}
C {lab_pin.sym} 1000 0 0 0 {name=l17 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -660 0 0 {name=MPL l=0.45u w=0.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {quarter unit, 0.25 uA into CR} 1330 -620 0 0 0.2 0.2 {}
N 1320 -760 1320 -690 {}
C {lab_pin.sym} 1320 -660 0 1 {name=l18 lab=vin}
C {lab_pin.sym} 1280 -660 0 0 {name=l19 lab=ib}
N 1320 -630 1320 -140 {}
N 1320 -140 1320 -100 {}
N 1320 -100 1320 -30 {}
N 1320 -100 1060 -100 {}
N 1060 -100 1060 0 {}
N 1060 0 1040 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum, fast re-arm} 1330 40 0 0 0.2 0.2 {}
N 1320 30 1320 100 {}
C {lab_pin.sym} 1320 0 0 1 {name=l20 lab=gnd}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=ss}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 280 0 0 {name=MPU l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak, 4 um long} -100 320 0 0 0.2 0.2 {}
N -130 200 -130 250 {}
C {lab_pin.sym} -130 280 0 1 {name=l22 lab=vin}
N -130 310 -130 340 {}
C {lab_pin.sym} -130 340 0 1 {name=l23 lab=pull}
N -190 380 -190 280 {}
N -190 280 -170 280 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 280 0 0 {name=MEP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 200 120 250 {}
C {lab_pin.sym} 120 280 0 1 {name=l24 lab=vin}
N 60 280 60 380 {}
N 60 380 60 460 {}
N 60 280 80 280 {}
N 120 310 120 380 {}
N 120 380 120 430 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 460 0 0 {name=MEN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 490 120 540 {}
C {lab_pin.sym} 120 460 0 1 {name=l25 lab=gnd}
N 60 460 80 460 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 460 0 0 {name=MNOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 380 240 380 {}
N 240 380 360 380 {}
N 360 380 360 460 {}
N 360 460 380 460 {}
C {lab_pin.sym} 240 380 0 1 {name=l26 lab=en_b}
N 420 430 420 400 {}
C {lab_pin.sym} 420 400 0 1 {name=l27 lab=nb}
N 420 490 420 540 {}
C {lab_pin.sym} 420 460 0 1 {name=l28 lab=gnd}
N 120 540 420 540 {}
N 420 540 500 540 {}
C {lab_pin.sym} 500 540 0 1 {name=l29 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1540 0 0 1 {name=CR model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF, 0.17 to
0.25 V/us} 1550 40 0 0 0.2 0.2 {}
N 1540 30 1540 100 {}
N 1320 -140 1540 -140 {}
N 1540 -140 1540 -30 {}
C {lab_pin.sym} 1320 -140 0 0 {name=l30 lab=rel}
C {sg13g2_pr/rppd.sym} 700 -320 0 1 {name=RX w=0.5e-6 l=385u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {200 kOhm, sets
3 uA in M1} 720 -340 0 0 0.2 0.2 {}
N 700 -290 700 -220 {}
N 700 -220 700 -30 {}
N 700 -220 1000 -220 {}
C {lab_pin.sym} 1000 -220 0 1 {name=l31 lab=pull}
C {sg13g2_pr/cap_cmim.sym} 540 -440 2 1 {name=CC model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
T {2 pF push coupling} 400 -430 0 0 0.2 0.2 {}
N 540 -410 540 -380 {}
N 540 -380 700 -380 {}
C {lab_pin.sym} 540 -380 0 0 {name=l32 lab=x}
C {sg13g2_pr/rppd.sym} 260 -560 0 1 {name=RQ w=0.5e-6 l=480u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {250 kOhm, holds push
for 0.5 us with CC} 290 -590 0 0 0.2 0.2 {}
N 20 -610 260 -610 {}
N 260 -610 260 -590 {}
C {lab_pin.sym} 260 -610 0 1 {name=l33 lab=pb}
N 260 -530 540 -530 {}
N 540 -660 540 -530 {}
N 540 -530 540 -470 {}
N 540 -660 660 -660 {}
C {lab_pin.sym} 540 -660 0 0 {name=l34 lab=push}
