#!/usr/bin/env python3
"""Write vr_fb.sch, the feedback divider: 100 equal rppd units and Cff."""
from pathlib import Path

UNITS_BELOW_FB = 48
UNITS_FB_TO_FBH = 2
UNITS_TOTAL = 100
UNIT = "w=1e-6 l=19e-6"

HEAD = """v {xschem version=3.4.7 file_version=1.2}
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
"""


def node(index):
    """Net below unit `index`, counted from ground up."""
    if index == 0:
        return "gnd"
    if index == UNITS_BELOW_FB:
        return "fb"
    if index == UNITS_BELOW_FB + UNITS_FB_TO_FBH:
        return "fbh"
    if index == UNITS_TOTAL:
        return "vout"
    return f"n{index}"


def main():
    lines = [HEAD]
    for index in range(UNITS_TOTAL):
        x = 100 + (index % 10) * 120
        y = 100 + (index // 10) * 120
        lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name=R{index + 1} {UNIT} model=rppd body=gnd spiceprefix=X b=0 m=1}}\n")
        lines.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 1 {{name=la{index + 1} lab={node(index + 1)}}}\n")
        lines.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 1 {{name=lb{index + 1} lab={node(index)}}}\n")
    Path(__file__).with_name("vr_fb.sch").write_text("".join(lines))


if __name__ == "__main__":
    main()
