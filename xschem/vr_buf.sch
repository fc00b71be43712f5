v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate buffer. Written by gen_vr_buf.py; edit that script, not this file.} -300 -380 0 0 0.2 0.2 {}
T {bias and push} 0 -180 0 0 0.3 0.3 {}
T {follower and pull-down} 0 220 0 0 0.3 0.3 {}
T {pull-down limit and enable} 0 520 0 0 0.3 0.3 {}
T {RX returns to the pull node, not to gnd, so the armed cap limits the follower current as well} 400 420 0 0 0.2 0.2 {}
T {CC couples the follower error onto the pull-up gate, which RQ biases at the mirror level} 800 420 0 0 0.2 0.2 {}
T {RQ returns to its own diode MPQ, not to ib, so push excursions above vin stay off the ib line} 800 460 0 0 0.2 0.2 {}
T {MPL charges CR slowly so the cap lets go over a few us; an abrupt release dumps vg through the wound-up x} 800 720 0 0 0.2 0.2 {}
T {MPU holds pull, and through RX also x, at vin while off; otherwise both float} 800 760 0 0 0.2 0.2 {}
T {MNOFF holds nb at gnd while off, where MNB alone would leave it to leakage} 1600 760 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=in}
C {opin.sym} -300 -240 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=ib}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=en_i}
C {ipin.sym} -300 -180 0 0 {name=p7 lab=ss}
T {bias diode, 1 uA, 3 um unit} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=vin}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vin}
T {half unit, 0.5 uA to the NMOS bias} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPR l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l12 lab=nb}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 220 -30 0 1 {name=l14 lab=vin}
C {lab_pin.sym} 220 0 0 1 {name=l15 lab=vin}
T {8 units, 6 to 11 uA idle, 60 uA push} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP1 l=0.45u w=24u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l16 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=push}
C {lab_pin.sym} 420 -30 0 1 {name=l18 lab=vin}
C {lab_pin.sym} 420 0 0 1 {name=l19 lab=vin}
T {off switch, minimum} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l20 lab=ib}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=en_i}
C {lab_pin.sym} 620 -30 0 1 {name=l22 lab=vin}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=vin}
T {off switch, minimum} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l24 lab=push}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=en_i}
C {lab_pin.sym} 820 -30 0 1 {name=l26 lab=vin}
C {lab_pin.sym} 820 0 0 1 {name=l27 lab=vin}
T {input follower, 16 um for gm at 3 uA} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M1 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l28 lab=x}
C {lab_pin.sym} -20 300 0 0 {name=l29 lab=in}
C {lab_pin.sym} 20 270 0 1 {name=l30 lab=out}
C {lab_pin.sym} 20 300 0 1 {name=l31 lab=out}
T {pull-down, 8 um for gm, mA peak} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l32 lab=out}
C {lab_pin.sym} 180 300 0 0 {name=l33 lab=x}
C {lab_pin.sym} 220 330 0 1 {name=l34 lab=pull}
C {lab_pin.sym} 220 300 0 1 {name=l35 lab=gnd}
T {2 um, pb near the ib level} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPQ l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l36 lab=pb}
C {lab_pin.sym} 1380 0 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 1420 -30 0 1 {name=l38 lab=vin}
C {lab_pin.sym} 1420 0 0 1 {name=l39 lab=vin}
T {NMOS bias unit, 0.5 uA} 1440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MNQ l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l40 lab=pb}
C {lab_pin.sym} 1380 600 0 0 {name=l41 lab=nb}
C {lab_pin.sym} 1420 630 0 1 {name=l42 lab=gnd}
C {lab_pin.sym} 1420 600 0 1 {name=l43 lab=gnd}
T {NMOS bias unit, 0.5 uA, long} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNB l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l44 lab=nb}
C {lab_pin.sym} -20 600 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 20 630 0 1 {name=l46 lab=gnd}
C {lab_pin.sym} 20 600 0 1 {name=l47 lab=gnd}
T {24 units, 12 uA, 4 uA over the pull-up} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MNC l=2u w=12u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l48 lab=pull}
C {lab_pin.sym} 380 600 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 420 630 0 1 {name=l50 lab=gnd}
C {lab_pin.sym} 420 600 0 1 {name=l51 lab=gnd}
T {switch, 4 um for a small drop} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l52 lab=pull}
C {lab_pin.sym} 780 600 0 0 {name=l53 lab=rel}
C {lab_pin.sym} 820 630 0 1 {name=l54 lab=gnd}
C {lab_pin.sym} 820 600 0 1 {name=l55 lab=gnd}
T {quarter unit, charges the release ramp} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPL l=0.45u w=0.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l56 lab=rel}
C {lab_pin.sym} 980 0 0 0 {name=l57 lab=ib}
C {lab_pin.sym} 1020 -30 0 1 {name=l58 lab=vin}
C {lab_pin.sym} 1020 0 0 1 {name=l59 lab=vin}
T {fast re-arm, minimum} 1040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l60 lab=rel}
C {lab_pin.sym} 980 600 0 0 {name=l61 lab=ss}
C {lab_pin.sym} 1020 630 0 1 {name=l62 lab=gnd}
C {lab_pin.sym} 1020 600 0 1 {name=l63 lab=gnd}
T {weak, holds pull at vin while off} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPU l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l64 lab=pull}
C {lab_pin.sym} 1180 0 0 0 {name=l65 lab=en_i}
C {lab_pin.sym} 1220 -30 0 1 {name=l66 lab=vin}
C {lab_pin.sym} 1220 0 0 1 {name=l67 lab=vin}
T {inverter, minimum} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MEP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l68 lab=en_b}
C {lab_pin.sym} 1580 0 0 0 {name=l69 lab=en_i}
C {lab_pin.sym} 1620 -30 0 1 {name=l70 lab=vin}
C {lab_pin.sym} 1620 0 0 1 {name=l71 lab=vin}
T {inverter, minimum} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MEN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l72 lab=en_b}
C {lab_pin.sym} 1580 600 0 0 {name=l73 lab=en_i}
C {lab_pin.sym} 1620 630 0 1 {name=l74 lab=gnd}
C {lab_pin.sym} 1620 600 0 1 {name=l75 lab=gnd}
T {off switch, minimum} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MNOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l76 lab=nb}
C {lab_pin.sym} 1780 600 0 0 {name=l77 lab=en_b}
C {lab_pin.sym} 1820 630 0 1 {name=l78 lab=gnd}
C {lab_pin.sym} 1820 600 0 1 {name=l79 lab=gnd}
T {release ramp, 1 pF, 0.17 to 0.25 V/us} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CR model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l80 lab=rel}
C {lab_pin.sym} 1200 630 0 1 {name=l81 lab=gnd}
T {follower load, 200 kOhm, 3 uA} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RX w=0.5e-6 l=385u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l82 lab=x}
C {lab_pin.sym} 400 330 0 1 {name=l83 lab=pull}
T {push coupling, 2 pF} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CC model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l84 lab=x}
C {lab_pin.sym} 800 330 0 1 {name=l85 lab=push}
T {push bias, 250 kOhm, 0.5 us hold} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RQ w=0.5e-6 l=480u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 1 {name=l86 lab=pb}
C {lab_pin.sym} 1000 330 0 1 {name=l87 lab=push}
