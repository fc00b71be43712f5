v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback divider} -160 -300 0 0 0.4 0.4 {}
T {Written by gen_vr_fb.py; edit that script, not this file.} -160 -250 0 0 0.2 0.2 {}
T {Each unit is about 5 kOhm (1 x 19 um), 5 uA at 2.5 V. Every unit is its own instance so each draws its own mismatch.} -160 -225 0 0 0.2 0.2 {}
C {iopin.sym} -160 -180 0 0 {name=p1 lab=vout}
C {opin.sym} -160 -150 0 0 {name=p2 lab=fb}
C {opin.sym} -160 -120 0 0 {name=p3 lab=fbh}
C {iopin.sym} -160 -90 0 0 {name=p4 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -100 100 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {Cff, about 0.1 pF: zero near 6 MHz, well above the crossover} -70 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 70 0 1 {name=lc1 lab=vout}
C {lab_pin.sym} -100 130 0 1 {name=lc2 lab=fb}
C {sg13g2_pr/rppd.sym} -100 300 0 0 {name=RBL w=0.5e-6 l=486e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Bleed, 0.25 MOhm, 10 uA at 2.5 V. It keeps the pass's gm up at no load, where the zero would sit above the crossover.} -70 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 270 0 1 {name=lc3 lab=vout}
C {lab_pin.sym} -100 330 0 1 {name=lc4 lab=gnd}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R1 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 1 {name=la1 lab=n1}
C {lab_pin.sym} 100 130 0 1 {name=lb1 lab=gnd}
C {sg13g2_pr/rppd.sym} 220 100 0 0 {name=R2 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 70 0 1 {name=la2 lab=n2}
C {lab_pin.sym} 220 130 0 1 {name=lb2 lab=n1}
C {sg13g2_pr/rppd.sym} 340 100 0 0 {name=R3 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 70 0 1 {name=la3 lab=n3}
C {lab_pin.sym} 340 130 0 1 {name=lb3 lab=n2}
C {sg13g2_pr/rppd.sym} 460 100 0 0 {name=R4 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 70 0 1 {name=la4 lab=n4}
C {lab_pin.sym} 460 130 0 1 {name=lb4 lab=n3}
C {sg13g2_pr/rppd.sym} 580 100 0 0 {name=R5 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 70 0 1 {name=la5 lab=n5}
C {lab_pin.sym} 580 130 0 1 {name=lb5 lab=n4}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=R6 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 1 {name=la6 lab=n6}
C {lab_pin.sym} 700 130 0 1 {name=lb6 lab=n5}
C {sg13g2_pr/rppd.sym} 820 100 0 0 {name=R7 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 70 0 1 {name=la7 lab=n7}
C {lab_pin.sym} 820 130 0 1 {name=lb7 lab=n6}
C {sg13g2_pr/rppd.sym} 940 100 0 0 {name=R8 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 70 0 1 {name=la8 lab=n8}
C {lab_pin.sym} 940 130 0 1 {name=lb8 lab=n7}
C {sg13g2_pr/rppd.sym} 1060 100 0 0 {name=R9 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 70 0 1 {name=la9 lab=n9}
C {lab_pin.sym} 1060 130 0 1 {name=lb9 lab=n8}
C {sg13g2_pr/rppd.sym} 1180 100 0 0 {name=R10 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 70 0 1 {name=la10 lab=n10}
C {lab_pin.sym} 1180 130 0 1 {name=lb10 lab=n9}
C {sg13g2_pr/rppd.sym} 100 220 0 0 {name=R11 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 190 0 1 {name=la11 lab=n11}
C {lab_pin.sym} 100 250 0 1 {name=lb11 lab=n10}
C {sg13g2_pr/rppd.sym} 220 220 0 0 {name=R12 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 190 0 1 {name=la12 lab=n12}
C {lab_pin.sym} 220 250 0 1 {name=lb12 lab=n11}
C {sg13g2_pr/rppd.sym} 340 220 0 0 {name=R13 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 190 0 1 {name=la13 lab=n13}
C {lab_pin.sym} 340 250 0 1 {name=lb13 lab=n12}
C {sg13g2_pr/rppd.sym} 460 220 0 0 {name=R14 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 190 0 1 {name=la14 lab=n14}
C {lab_pin.sym} 460 250 0 1 {name=lb14 lab=n13}
C {sg13g2_pr/rppd.sym} 580 220 0 0 {name=R15 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 190 0 1 {name=la15 lab=n15}
C {lab_pin.sym} 580 250 0 1 {name=lb15 lab=n14}
C {sg13g2_pr/rppd.sym} 700 220 0 0 {name=R16 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 190 0 1 {name=la16 lab=n16}
C {lab_pin.sym} 700 250 0 1 {name=lb16 lab=n15}
C {sg13g2_pr/rppd.sym} 820 220 0 0 {name=R17 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 190 0 1 {name=la17 lab=n17}
C {lab_pin.sym} 820 250 0 1 {name=lb17 lab=n16}
C {sg13g2_pr/rppd.sym} 940 220 0 0 {name=R18 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 190 0 1 {name=la18 lab=n18}
C {lab_pin.sym} 940 250 0 1 {name=lb18 lab=n17}
C {sg13g2_pr/rppd.sym} 1060 220 0 0 {name=R19 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 190 0 1 {name=la19 lab=n19}
C {lab_pin.sym} 1060 250 0 1 {name=lb19 lab=n18}
C {sg13g2_pr/rppd.sym} 1180 220 0 0 {name=R20 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 190 0 1 {name=la20 lab=n20}
C {lab_pin.sym} 1180 250 0 1 {name=lb20 lab=n19}
C {sg13g2_pr/rppd.sym} 100 340 0 0 {name=R21 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 310 0 1 {name=la21 lab=n21}
C {lab_pin.sym} 100 370 0 1 {name=lb21 lab=n20}
C {sg13g2_pr/rppd.sym} 220 340 0 0 {name=R22 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 310 0 1 {name=la22 lab=n22}
C {lab_pin.sym} 220 370 0 1 {name=lb22 lab=n21}
C {sg13g2_pr/rppd.sym} 340 340 0 0 {name=R23 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 310 0 1 {name=la23 lab=n23}
C {lab_pin.sym} 340 370 0 1 {name=lb23 lab=n22}
C {sg13g2_pr/rppd.sym} 460 340 0 0 {name=R24 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 310 0 1 {name=la24 lab=n24}
C {lab_pin.sym} 460 370 0 1 {name=lb24 lab=n23}
C {sg13g2_pr/rppd.sym} 580 340 0 0 {name=R25 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 310 0 1 {name=la25 lab=n25}
C {lab_pin.sym} 580 370 0 1 {name=lb25 lab=n24}
C {sg13g2_pr/rppd.sym} 700 340 0 0 {name=R26 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 310 0 1 {name=la26 lab=n26}
C {lab_pin.sym} 700 370 0 1 {name=lb26 lab=n25}
C {sg13g2_pr/rppd.sym} 820 340 0 0 {name=R27 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 310 0 1 {name=la27 lab=n27}
C {lab_pin.sym} 820 370 0 1 {name=lb27 lab=n26}
C {sg13g2_pr/rppd.sym} 940 340 0 0 {name=R28 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 310 0 1 {name=la28 lab=n28}
C {lab_pin.sym} 940 370 0 1 {name=lb28 lab=n27}
C {sg13g2_pr/rppd.sym} 1060 340 0 0 {name=R29 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 310 0 1 {name=la29 lab=n29}
C {lab_pin.sym} 1060 370 0 1 {name=lb29 lab=n28}
C {sg13g2_pr/rppd.sym} 1180 340 0 0 {name=R30 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 310 0 1 {name=la30 lab=n30}
C {lab_pin.sym} 1180 370 0 1 {name=lb30 lab=n29}
C {sg13g2_pr/rppd.sym} 100 460 0 0 {name=R31 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 430 0 1 {name=la31 lab=n31}
C {lab_pin.sym} 100 490 0 1 {name=lb31 lab=n30}
C {sg13g2_pr/rppd.sym} 220 460 0 0 {name=R32 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 430 0 1 {name=la32 lab=n32}
C {lab_pin.sym} 220 490 0 1 {name=lb32 lab=n31}
C {sg13g2_pr/rppd.sym} 340 460 0 0 {name=R33 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 430 0 1 {name=la33 lab=n33}
C {lab_pin.sym} 340 490 0 1 {name=lb33 lab=n32}
C {sg13g2_pr/rppd.sym} 460 460 0 0 {name=R34 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 430 0 1 {name=la34 lab=n34}
C {lab_pin.sym} 460 490 0 1 {name=lb34 lab=n33}
C {sg13g2_pr/rppd.sym} 580 460 0 0 {name=R35 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 430 0 1 {name=la35 lab=n35}
C {lab_pin.sym} 580 490 0 1 {name=lb35 lab=n34}
C {sg13g2_pr/rppd.sym} 700 460 0 0 {name=R36 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 430 0 1 {name=la36 lab=n36}
C {lab_pin.sym} 700 490 0 1 {name=lb36 lab=n35}
C {sg13g2_pr/rppd.sym} 820 460 0 0 {name=R37 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 430 0 1 {name=la37 lab=n37}
C {lab_pin.sym} 820 490 0 1 {name=lb37 lab=n36}
C {sg13g2_pr/rppd.sym} 940 460 0 0 {name=R38 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 430 0 1 {name=la38 lab=n38}
C {lab_pin.sym} 940 490 0 1 {name=lb38 lab=n37}
C {sg13g2_pr/rppd.sym} 1060 460 0 0 {name=R39 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 430 0 1 {name=la39 lab=n39}
C {lab_pin.sym} 1060 490 0 1 {name=lb39 lab=n38}
C {sg13g2_pr/rppd.sym} 1180 460 0 0 {name=R40 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 430 0 1 {name=la40 lab=n40}
C {lab_pin.sym} 1180 490 0 1 {name=lb40 lab=n39}
C {sg13g2_pr/rppd.sym} 100 580 0 0 {name=R41 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 550 0 1 {name=la41 lab=n41}
C {lab_pin.sym} 100 610 0 1 {name=lb41 lab=n40}
C {sg13g2_pr/rppd.sym} 220 580 0 0 {name=R42 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 550 0 1 {name=la42 lab=n42}
C {lab_pin.sym} 220 610 0 1 {name=lb42 lab=n41}
C {sg13g2_pr/rppd.sym} 340 580 0 0 {name=R43 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 550 0 1 {name=la43 lab=n43}
C {lab_pin.sym} 340 610 0 1 {name=lb43 lab=n42}
C {sg13g2_pr/rppd.sym} 460 580 0 0 {name=R44 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 550 0 1 {name=la44 lab=n44}
C {lab_pin.sym} 460 610 0 1 {name=lb44 lab=n43}
C {sg13g2_pr/rppd.sym} 580 580 0 0 {name=R45 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 550 0 1 {name=la45 lab=n45}
C {lab_pin.sym} 580 610 0 1 {name=lb45 lab=n44}
C {sg13g2_pr/rppd.sym} 700 580 0 0 {name=R46 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 550 0 1 {name=la46 lab=n46}
C {lab_pin.sym} 700 610 0 1 {name=lb46 lab=n45}
C {sg13g2_pr/rppd.sym} 820 580 0 0 {name=R47 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 550 0 1 {name=la47 lab=n47}
C {lab_pin.sym} 820 610 0 1 {name=lb47 lab=n46}
C {sg13g2_pr/rppd.sym} 940 580 0 0 {name=R48 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 550 0 1 {name=la48 lab=fb}
C {lab_pin.sym} 940 610 0 1 {name=lb48 lab=n47}
C {sg13g2_pr/rppd.sym} 1060 580 0 0 {name=R49 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 550 0 1 {name=la49 lab=n49}
C {lab_pin.sym} 1060 610 0 1 {name=lb49 lab=fb}
C {sg13g2_pr/rppd.sym} 1180 580 0 0 {name=R50 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 550 0 1 {name=la50 lab=fbh}
C {lab_pin.sym} 1180 610 0 1 {name=lb50 lab=n49}
C {sg13g2_pr/rppd.sym} 100 700 0 0 {name=R51 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 670 0 1 {name=la51 lab=n51}
C {lab_pin.sym} 100 730 0 1 {name=lb51 lab=fbh}
C {sg13g2_pr/rppd.sym} 220 700 0 0 {name=R52 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 670 0 1 {name=la52 lab=n52}
C {lab_pin.sym} 220 730 0 1 {name=lb52 lab=n51}
C {sg13g2_pr/rppd.sym} 340 700 0 0 {name=R53 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 670 0 1 {name=la53 lab=n53}
C {lab_pin.sym} 340 730 0 1 {name=lb53 lab=n52}
C {sg13g2_pr/rppd.sym} 460 700 0 0 {name=R54 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 670 0 1 {name=la54 lab=n54}
C {lab_pin.sym} 460 730 0 1 {name=lb54 lab=n53}
C {sg13g2_pr/rppd.sym} 580 700 0 0 {name=R55 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 670 0 1 {name=la55 lab=n55}
C {lab_pin.sym} 580 730 0 1 {name=lb55 lab=n54}
C {sg13g2_pr/rppd.sym} 700 700 0 0 {name=R56 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 670 0 1 {name=la56 lab=n56}
C {lab_pin.sym} 700 730 0 1 {name=lb56 lab=n55}
C {sg13g2_pr/rppd.sym} 820 700 0 0 {name=R57 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 670 0 1 {name=la57 lab=n57}
C {lab_pin.sym} 820 730 0 1 {name=lb57 lab=n56}
C {sg13g2_pr/rppd.sym} 940 700 0 0 {name=R58 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 670 0 1 {name=la58 lab=n58}
C {lab_pin.sym} 940 730 0 1 {name=lb58 lab=n57}
C {sg13g2_pr/rppd.sym} 1060 700 0 0 {name=R59 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 670 0 1 {name=la59 lab=n59}
C {lab_pin.sym} 1060 730 0 1 {name=lb59 lab=n58}
C {sg13g2_pr/rppd.sym} 1180 700 0 0 {name=R60 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 670 0 1 {name=la60 lab=n60}
C {lab_pin.sym} 1180 730 0 1 {name=lb60 lab=n59}
C {sg13g2_pr/rppd.sym} 100 820 0 0 {name=R61 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 790 0 1 {name=la61 lab=n61}
C {lab_pin.sym} 100 850 0 1 {name=lb61 lab=n60}
C {sg13g2_pr/rppd.sym} 220 820 0 0 {name=R62 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 790 0 1 {name=la62 lab=n62}
C {lab_pin.sym} 220 850 0 1 {name=lb62 lab=n61}
C {sg13g2_pr/rppd.sym} 340 820 0 0 {name=R63 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 790 0 1 {name=la63 lab=n63}
C {lab_pin.sym} 340 850 0 1 {name=lb63 lab=n62}
C {sg13g2_pr/rppd.sym} 460 820 0 0 {name=R64 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 790 0 1 {name=la64 lab=n64}
C {lab_pin.sym} 460 850 0 1 {name=lb64 lab=n63}
C {sg13g2_pr/rppd.sym} 580 820 0 0 {name=R65 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 790 0 1 {name=la65 lab=n65}
C {lab_pin.sym} 580 850 0 1 {name=lb65 lab=n64}
C {sg13g2_pr/rppd.sym} 700 820 0 0 {name=R66 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 790 0 1 {name=la66 lab=n66}
C {lab_pin.sym} 700 850 0 1 {name=lb66 lab=n65}
C {sg13g2_pr/rppd.sym} 820 820 0 0 {name=R67 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 790 0 1 {name=la67 lab=n67}
C {lab_pin.sym} 820 850 0 1 {name=lb67 lab=n66}
C {sg13g2_pr/rppd.sym} 940 820 0 0 {name=R68 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 790 0 1 {name=la68 lab=n68}
C {lab_pin.sym} 940 850 0 1 {name=lb68 lab=n67}
C {sg13g2_pr/rppd.sym} 1060 820 0 0 {name=R69 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 790 0 1 {name=la69 lab=n69}
C {lab_pin.sym} 1060 850 0 1 {name=lb69 lab=n68}
C {sg13g2_pr/rppd.sym} 1180 820 0 0 {name=R70 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 790 0 1 {name=la70 lab=n70}
C {lab_pin.sym} 1180 850 0 1 {name=lb70 lab=n69}
C {sg13g2_pr/rppd.sym} 100 940 0 0 {name=R71 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 910 0 1 {name=la71 lab=n71}
C {lab_pin.sym} 100 970 0 1 {name=lb71 lab=n70}
C {sg13g2_pr/rppd.sym} 220 940 0 0 {name=R72 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 910 0 1 {name=la72 lab=n72}
C {lab_pin.sym} 220 970 0 1 {name=lb72 lab=n71}
C {sg13g2_pr/rppd.sym} 340 940 0 0 {name=R73 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 910 0 1 {name=la73 lab=n73}
C {lab_pin.sym} 340 970 0 1 {name=lb73 lab=n72}
C {sg13g2_pr/rppd.sym} 460 940 0 0 {name=R74 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 910 0 1 {name=la74 lab=n74}
C {lab_pin.sym} 460 970 0 1 {name=lb74 lab=n73}
C {sg13g2_pr/rppd.sym} 580 940 0 0 {name=R75 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 910 0 1 {name=la75 lab=n75}
C {lab_pin.sym} 580 970 0 1 {name=lb75 lab=n74}
C {sg13g2_pr/rppd.sym} 700 940 0 0 {name=R76 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 910 0 1 {name=la76 lab=n76}
C {lab_pin.sym} 700 970 0 1 {name=lb76 lab=n75}
C {sg13g2_pr/rppd.sym} 820 940 0 0 {name=R77 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 910 0 1 {name=la77 lab=n77}
C {lab_pin.sym} 820 970 0 1 {name=lb77 lab=n76}
C {sg13g2_pr/rppd.sym} 940 940 0 0 {name=R78 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 910 0 1 {name=la78 lab=n78}
C {lab_pin.sym} 940 970 0 1 {name=lb78 lab=n77}
C {sg13g2_pr/rppd.sym} 1060 940 0 0 {name=R79 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 910 0 1 {name=la79 lab=n79}
C {lab_pin.sym} 1060 970 0 1 {name=lb79 lab=n78}
C {sg13g2_pr/rppd.sym} 1180 940 0 0 {name=R80 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 910 0 1 {name=la80 lab=n80}
C {lab_pin.sym} 1180 970 0 1 {name=lb80 lab=n79}
C {sg13g2_pr/rppd.sym} 100 1060 0 0 {name=R81 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1030 0 1 {name=la81 lab=n81}
C {lab_pin.sym} 100 1090 0 1 {name=lb81 lab=n80}
C {sg13g2_pr/rppd.sym} 220 1060 0 0 {name=R82 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1030 0 1 {name=la82 lab=n82}
C {lab_pin.sym} 220 1090 0 1 {name=lb82 lab=n81}
C {sg13g2_pr/rppd.sym} 340 1060 0 0 {name=R83 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1030 0 1 {name=la83 lab=n83}
C {lab_pin.sym} 340 1090 0 1 {name=lb83 lab=n82}
C {sg13g2_pr/rppd.sym} 460 1060 0 0 {name=R84 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1030 0 1 {name=la84 lab=n84}
C {lab_pin.sym} 460 1090 0 1 {name=lb84 lab=n83}
C {sg13g2_pr/rppd.sym} 580 1060 0 0 {name=R85 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 1030 0 1 {name=la85 lab=n85}
C {lab_pin.sym} 580 1090 0 1 {name=lb85 lab=n84}
C {sg13g2_pr/rppd.sym} 700 1060 0 0 {name=R86 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1030 0 1 {name=la86 lab=n86}
C {lab_pin.sym} 700 1090 0 1 {name=lb86 lab=n85}
C {sg13g2_pr/rppd.sym} 820 1060 0 0 {name=R87 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 1030 0 1 {name=la87 lab=n87}
C {lab_pin.sym} 820 1090 0 1 {name=lb87 lab=n86}
C {sg13g2_pr/rppd.sym} 940 1060 0 0 {name=R88 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1030 0 1 {name=la88 lab=n88}
C {lab_pin.sym} 940 1090 0 1 {name=lb88 lab=n87}
C {sg13g2_pr/rppd.sym} 1060 1060 0 0 {name=R89 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 1030 0 1 {name=la89 lab=n89}
C {lab_pin.sym} 1060 1090 0 1 {name=lb89 lab=n88}
C {sg13g2_pr/rppd.sym} 1180 1060 0 0 {name=R90 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 1030 0 1 {name=la90 lab=n90}
C {lab_pin.sym} 1180 1090 0 1 {name=lb90 lab=n89}
C {sg13g2_pr/rppd.sym} 100 1180 0 0 {name=R91 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1150 0 1 {name=la91 lab=n91}
C {lab_pin.sym} 100 1210 0 1 {name=lb91 lab=n90}
C {sg13g2_pr/rppd.sym} 220 1180 0 0 {name=R92 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1150 0 1 {name=la92 lab=n92}
C {lab_pin.sym} 220 1210 0 1 {name=lb92 lab=n91}
C {sg13g2_pr/rppd.sym} 340 1180 0 0 {name=R93 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1150 0 1 {name=la93 lab=n93}
C {lab_pin.sym} 340 1210 0 1 {name=lb93 lab=n92}
C {sg13g2_pr/rppd.sym} 460 1180 0 0 {name=R94 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1150 0 1 {name=la94 lab=n94}
C {lab_pin.sym} 460 1210 0 1 {name=lb94 lab=n93}
C {sg13g2_pr/rppd.sym} 580 1180 0 0 {name=R95 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 1150 0 1 {name=la95 lab=n95}
C {lab_pin.sym} 580 1210 0 1 {name=lb95 lab=n94}
C {sg13g2_pr/rppd.sym} 700 1180 0 0 {name=R96 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1150 0 1 {name=la96 lab=n96}
C {lab_pin.sym} 700 1210 0 1 {name=lb96 lab=n95}
C {sg13g2_pr/rppd.sym} 820 1180 0 0 {name=R97 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 1150 0 1 {name=la97 lab=n97}
C {lab_pin.sym} 820 1210 0 1 {name=lb97 lab=n96}
C {sg13g2_pr/rppd.sym} 940 1180 0 0 {name=R98 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1150 0 1 {name=la98 lab=n98}
C {lab_pin.sym} 940 1210 0 1 {name=lb98 lab=n97}
C {sg13g2_pr/rppd.sym} 1060 1180 0 0 {name=R99 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 1150 0 1 {name=la99 lab=n99}
C {lab_pin.sym} 1060 1210 0 1 {name=lb99 lab=n98}
C {sg13g2_pr/rppd.sym} 1180 1180 0 0 {name=R100 w=1e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 1150 0 1 {name=la100 lab=vout}
C {lab_pin.sym} 1180 1210 0 1 {name=lb100 lab=n99}
