#!/usr/bin/env python3
"""Write vr_shb.sch, the shaped-hybrid-bias circuit, from the device table below."""
from pathlib import Path

OUT = Path(__file__).with_name("vr_shb.sch")

NMOS = "sg13g2_pr/sg13_hv_nmos.sym"
PMOS = "sg13g2_pr/sg13_hv_pmos.sym"
RPPD = "sg13g2_pr/rppd.sym"
RHIGH = "sg13g2_pr/rhigh.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"

# sizes
PU = ("4u", "8u")        # core PMOS unit, 0.25 uA
NU = ("20u", "4u")       # core NMOS unit, 0.5 uA
MU = ("4u", "10u")       # clamp NMOS unit, I_max/8
DU = ("8u", "2u")        # sum PMOS unit, I_hyb/4
OU = ("4u", "1u")       # clamp diode unit
AU = ("8u", "4u")        # adaptive mirror
RU = ("0.5e-6", "263.5e-6")  # rppd unit, 137 kOhm
RC_UNITS = 16
CDYN = ("32e-6", "32e-6")
ZU = ("2u", "4u")        # zc sink, a quarter of the adaptive mirror
QU = ("4u", "4u")        # dynamic sense diode, long against DIBL
KU = ("35u", "4u")       # dynamic threshold, 1.75 core units
EU = ("4u", "1u")        # dynamic excess mirror
RF = ("0.5e-6", "677e-6")  # rhigh, 2 MOhm
CF = ("14e-6", "14e-6")

items = []   # (kind, symbol, x, y, props, pins, comment)
texts = []   # (text, x, y, size)


def mos(kind, name, x, y, d, g, s, size, comment):
    bulk = "vin" if kind == "p" else "gnd"
    sym = PMOS if kind == "p" else NMOS
    model = "sg13_hv_pmos" if kind == "p" else "sg13_hv_nmos"
    props = f"name={name} l={size[1]} w={size[0]} ng=1 m=1 model={model} spiceprefix=X"
    if kind == "n":
        pins = [((20, -30), d), ((-20, 0), g), ((20, 30), s), ((20, 0), bulk)]
    else:
        pins = [((20, -30), s), ((-20, 0), g), ((20, 30), d), ((20, 0), bulk)]
    items.append((sym, x, y, props, pins, comment))


def res(name, x, y, p, m, comment, size=RU, model="rppd"):
    props = (f"name={name} w={size[0]} l={size[1]} model={model} body=gnd spiceprefix=X b=0 m=1")
    sym = RPPD if model == "rppd" else RHIGH
    items.append((sym, x, y, props, [((0, -30), p), ((0, 30), m)], comment))


def cap(name, x, y, c0, c1, size, comment):
    props = f"name={name} model=cap_cmim w={size[0]} l={size[1]} m=1 spiceprefix=X"
    items.append((CMIM, x, y, props, [((0, -30), c0), ((0, 30), c1)], comment))


def label(text, x, y, size=0.4):
    texts.append((text, x, y, size))


ROW = 200
COL = 200

# enable inverter and switches
c = 0
label("enable", c * COL - 40, -260)
mos("p", "MENP", c * COL, 0, "en_b", "en_i", "vin", ("1u", "0.45u"), "inverter, minimum")
mos("n", "MENN", c * COL, ROW, "en_b", "en_i", "gnd", ("1u", "0.45u"), "inverter, minimum")
mos("p", "MOFFPB", c * COL, 2 * ROW, "pb", "en_i", "vin", ("1u", "0.45u"), "switch, minimum")
mos("n", "MOFFNB", c * COL, 4 * ROW, "nb", "en_b", "gnd", ("1u", "0.45u"), "switch, minimum")
mos("n", "MOFFX", c * COL, 5 * ROW, "start", "en_b", "gnd", ("1u", "0.45u"), "switch, minimum")
mos("n", "MOFFMAX", c * COL, 6 * ROW, "nmax", "en_b", "gnd", ("1u", "0.45u"), "switch, minimum")

# off-state holds
c = 16
label("off state", c * COL - 40, -260)
mos("n", "MOFFNS", c * COL, 0, "isns", "en_b", "gnd", ("1u", "0.45u"), "switch, minimum, also sets isf")
mos("p", "MOFFSUM", c * COL, ROW, "sum", "en_i", "vin", ("1u", "0.45u"), "switch, minimum")
mos("n", "MOFFCH", c * COL, 2 * ROW, "chain", "en_b", "gnd", ("1u", "0.45u"), "switch, minimum")
mos("n", "MOFFCS", c * COL, 3 * ROW, "csrc", "en_b", "gnd", ("1u", "0.45u"), "switch, minimum")
mos("n", "MOFFTS", c * COL, 4 * ROW, "tsrc", "en_b", "gnd", ("1u", "0.45u"), "switch, minimum")
mos("p", "MOFFT", c * COL, 5 * ROW, "tail", "en_i", "vin", ("1u", "0.45u"), "switch, minimum, to vin so the pair is off against the vea pull-up")
mos("p", "MOFFDQ", c * COL + 100, 0, "dq", "en_i", "vin", ("1u", "0.45u"), "switch, minimum")
mos("n", "MOFFDY", c * COL + 100, ROW, "dy", "en_b", "gnd", ("1u", "0.45u"), "switch, minimum")
mos("p", "MOFFZC", c * COL + 100, 2 * ROW, "zc", "en_i", "vin", ("1u", "0.45u"), "switch, minimum, M_Z off")

# start-up
c = 1
label("start-up", c * COL - 40, -260)
mos("p", "MSTP", c * COL, 3 * ROW, "start", "en_b", "vin", ("0.5u", "400u"), "400 um long, about 0.1 uA")
mos("n", "MSTD", c * COL, ROW, "start", "nb", "gnd", NU, "core unit, outpulls the pull-up")
mos("n", "MSTK", c * COL, 2 * ROW, "pb", "start", "gnd", ("1u", "1u"), "kick, strong enough")
cap("CKICK", c * COL + 100, 5 * ROW + 40, "en_i", "start", ("7e-6", "7e-6"), "75 fF, lifts start on the en_i edge")

# PTAT core
c = 2
label("PTAT core", c * COL - 40, -260)
for i in range(2):
    mos("p", f"MPC{i+1}", c * COL, i * ROW, "nb", "pb", "vin", PU, "core unit, Vov 0.25 V for match")
for i in range(2):
    mos("p", f"MPC{i+3}", c * COL, (i + 2) * ROW, "pb", "pb", "vin", PU, "core unit, Vov 0.25 V for match")
mos("n", "MNC0", c * COL, 4 * ROW, "nb", "nb", "gnd", NU, "80 um2 for PTAT offset")
res("RCORE", c * COL, 5 * ROW + 40, "rs", "gnd", "137 kOhm sets 0.5 uA")
c = 3
for i in range(8):
    mos("n", f"MNC{i+1}", c * COL, i * ROW, "pb", "nb", "rs", NU, "ratio 8 unit")

# shaping: I_f into a diode shunted by R_c
c = 4
label("I_max shaping", c * COL - 40, -260)
for i in range(4):
    mos("p", f"MPF{i+1}", c * COL, i * ROW, "nmax", "pb", "vin", PU, "core unit, sets I_f")
mos("n", "MX", c * COL, 4 * ROW, "nmax", "nmax", "gnd", ("4.9u", "10u"), "narrower than the unit, trims I_max")
cap("CNMAX", c * COL + 100, 6 * ROW + 40, "nmax", "gnd", ("73e-6", "73e-6"), "8 pF, holds nmax against the clamp gates' kick")
cap("CKMAX", c * COL + 100, 8 * ROW + 40, "en_i", "nmax", ("43e-6", "43e-6"), "2.7 pF, lifts nmax near its level on the en_i edge")
c = 5
nodes = ["nmax"] + [f"rshape{i}" for i in range(1, RC_UNITS)] + ["gnd"]
for i in range(RC_UNITS):
    res(f"RSHAPE{i+1}", c * COL + (i // 6) * 100, (i % 6) * 140, nodes[i], nodes[i + 1],
        "unit of R_c, count sets the TC")

# fixed bias outputs
c = 7
label("I_min, I_buf", c * COL - 40, -260)
mos("n", "MMIN1", c * COL, 0, "sum", "nb", "gnd", NU, "core unit, I_min")
mos("n", "MMIN2", c * COL, ROW, "sum", "nb", "gnd", NU, "core unit, I_min")
mos("n", "MMIN3", c * COL + 100, ROW, "sum", "nb", "gnd", NU, "third unit: I_min 1.5 uA, 1 uA at ss_cold")
mos("n", "MBUF1", c * COL, 2 * ROW, "ibuf", "nb", "gnd", NU, "core unit, I_buf")
mos("n", "MBUF2", c * COL, 3 * ROW, "ibuf", "nb", "gnd", NU, "core unit, I_buf")

# adaptive and dynamic
c = 8
label("adaptive and dynamic", c * COL - 40, -260)
mos("n", "MADA1", c * COL, 0, "isns", "isns", "gnd", AU, "10 uA in moderate inversion")
mos("n", "MADA2", c * COL, ROW, "sum", "isf", "gnd", AU, "1:1 with the sense diode")
mos("n", "MZS", c * COL, 2 * ROW, "zc", "isns", "gnd", ZU, "I_ada/4 into the M_Z replica")
res("RF", c * COL + 100, 3 * ROW + 40, "isns", "isf", "2 MOhm rhigh, adaptive filter", RF, "rhigh")
cap("CF", c * COL + 100, 5 * ROW + 40, "isf", "gnd", CF, "0.3 pF, pole near 270 kHz")

# one-way dynamic branch
c = 14
label("dynamic, one way", c * COL - 40, -260)
cap("CDYN", c * COL, 40, "vg", "dq", CDYN, "1.5 pF, 1.5 uA at 1 V/us")
mos("p", "MDS", c * COL, 2 * ROW, "dq", "dq", "vin", QU, "sense diode, I_q at rest")
mos("n", "MDQ", c * COL, 3 * ROW, "dq", "nb", "gnd", NU, "core unit, I_q 0.5 uA")
c = 15
mos("p", "MDC", c * COL, 0, "dy", "dq", "vin", QU, "copy of the sense diode")
mos("n", "MDK", c * COL, ROW, "dy", "nb", "gnd", KU, "1.75 units, holds dy low at rest")
mos("n", "MDE", c * COL, 2 * ROW, "dy", "dy", "gnd", EU, "takes the excess only")
mos("n", "MDM", c * COL, 3 * ROW, "sum", "dy", "gnd", EU, "excess into the sum")

# sum diode and copies
c = 9
label("sum", c * COL - 40, -260)
for i in range(4):
    mos("p", f"MSUM{i+1}", c * COL, i * ROW, "sum", "sum", "vin", DU, "sum unit, short for speed")
c = 10
mos("p", "MHYB1", c * COL, 0, "chain", "sum", "vin", DU, "sum unit, half of I_hyb")
mos("p", "MHYB2", c * COL, ROW, "chain", "sum", "vin", DU, "sum unit, half of I_hyb")

# clamp
c = 11
label("clamp", c * COL - 40, -260)
mos("n", "MCH", c * COL, 0, "chain", "chain", "csrc", OU, "wide, low Vgs")
mos("n", "MTAIL1", c * COL, ROW, "tail", "chain", "tsrc", OU, "twice the chain diode")
mos("n", "MTAIL2", c * COL, 2 * ROW, "tail", "chain", "tsrc", OU, "twice the chain diode")
c = 12
for i in range(4):
    mos("n", f"MCL{i+1}", c * COL, i * ROW, "csrc", "nmax", "gnd", MU, "clamp unit, chain at I_max/2")
c = 13
for i in range(8):
    mos("n", f"MCLT{i+1}", c * COL, i * ROW, "tsrc", "nmax", "gnd", MU, "clamp unit, tail at I_max")

label("Shaped-hybrid bias. Written by gen_vr_shb.py; edit that script, not this file.", -300, -340, 0.3)
label("While en_i is low every mirror node is switched to its off rail, because a diode with no current leaves its node to leakage.", 16 * COL - 40, 6 * ROW + 20, 0.2)
label("One 400 um device holds the pull-up near 0.1 uA, so it is only the DC backup. A stack of short devices left floating nodes while disabled.", 1 * COL - 40, 7 * ROW + 20, 0.2)
label("CKICK starts the core on the en_i edge; the stack alone takes about 5 us.", 1 * COL - 40, 7 * ROW + 50, 0.2)
label("R_c across MX subtracts a Vgs/R current from I_f, so I_max rises about as T^1.8.", 4 * COL - 40, 5 * ROW + 20, 0.2)
label("RF and CF slow I_ada to the tail, because above 2 MHz the path vg, isns, tail, vea, vg is positive feedback with a gain above one.", 8 * COL - 40, 6 * ROW + 20, 0.2)
label("CDYN counts against the 80 pF gate budget.", 14 * COL - 40, 4 * ROW + 20, 0.2)
label("MDK sinks 0.875 uA against the 0.5 uA copy of MDS, so dy rests at ground and the branch is open in small signal.", 14 * COL - 40, 4 * ROW + 50, 0.2)
label("MDC sits at nearly all of vin against the diode's 0.7 V, so it copies 7 to 17% high; the 1.75 ratio keeps 40% in hand at every corner.", 14 * COL - 40, 4 * ROW + 110, 0.2)
label("Only a falling vg lifts MDS above 0.875 uA; the excess then adds to I_hyb, and the clamp still limits the tail.", 14 * COL - 40, 4 * ROW + 80, 0.2)
label("MCH sits on a half copy of the tail clamp, so csrc tracks tsrc in mirror mode.", 11 * COL - 40, 8 * ROW + 20, 0.2)
label("In clamp mode chain rises to vin and MTAIL becomes a switch above MCLT.", 11 * COL - 40, 8 * ROW + 50, 0.2)
label("Edges couple the clamp gates' channel charge into nmax; CNMAX holds the overshoot of I_B past I_max under 10%.", 11 * COL - 40, 8 * ROW + 80, 0.2)

PORTS = [("vin", "iopin.sym"), ("gnd", "iopin.sym"), ("en_i", "ipin.sym"), ("isns", "iopin.sym"),
         ("vg", "ipin.sym"), ("tail", "iopin.sym"), ("zc", "opin.sym"), ("ibuf", "iopin.sym")]

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
n = 0
body = []
for i, (name, sym) in enumerate(PORTS):
    n += 1
    body.append(f"C {{{sym}}} -300 {-260 + 20 * i} 0 0 {{name=p{n} lab={name}}}")
for sym, x, y, props, pins, comment in items:
    body.append(f"C {{{sym}}} {x} {y} 0 0 {{{props}}}")
    for (dx, dy), net in pins:
        n += 1
        flip = 0 if dx < 0 else 1
        body.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=p{n} lab={net}}}")
    lines.append(f"T {{{comment}}} {x - 80} {y + 50} 0 0 0.15 0.15 {{}}")
for text, x, y, size in texts:
    lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")
with open(OUT, "w") as f:
    f.write("\n".join(lines + body) + "\n")
