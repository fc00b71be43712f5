#!/usr/bin/env python3
"""Write vr_en.sch, the enable path, from the device list below."""
from pathlib import Path

OUT = Path(__file__).with_name("vr_en.sch")

# sizes tuned in simulation
P = {
    'ng_a1': 1,
    'w_a1': "2.4u",
    'c_d': "121u",
    'l_rd1': "1856u",
    'l_rd2': "1984u",
    'l_rref': "2171u",
    'l_rtap': "197u",
    'w_lvt': "3.2u",
    'len_lim': "120u",
    'len_hys': "17u",
}

groups = []   # (title, [devices])
cur = None


def group(title, note=""):
    global cur
    cur = []
    groups.append((title, cur, note))


def nm(name, d, g, s, w, l, ng=1, why="", b="gnd"):
    cur.append(("n", name, dict(w=w, l=l, ng=ng), dict(D=d, G=g, S=s, B=b), why))


def pm(name, s, g, d, w, l, ng=1, why="", b="vin"):
    cur.append(("p", name, dict(w=w, l=l, ng=ng), dict(S=s, G=g, D=d, B=b), why))


def res(name, p, m, w, l, why=""):
    cur.append(("r", name, dict(w=w, l=l), dict(P=p, M=m), why))


def cap(name, c0, c1, w, l, why=""):
    cur.append(("c", name, dict(w=w, l=l), dict(c0=c0, c1=c1), why))


def inv(name, a, y, wp="1u", wn="0.5u", l="0.45u", why="logic inverter"):
    pm(name + "p", "vin", a, y, wp, l, why=why)
    nm(name + "n", y, a, "gnd", wn, l, why=why)


def nand2(name, a, b, y, wp="1u", wn="1u", l="0.45u", why="logic gate"):
    pm(name + "pa", "vin", a, y, wp, l, why=why)
    pm(name + "pb", "vin", b, y, wp, l, why=why)
    nm(name + "na", y, a, name.lower() + "_x", wn, l, why=why)
    nm(name + "nb", name.lower() + "_x", b, "gnd", wn, l, why=why)


def nor2(name, a, b, y, wp="2u", wn="0.5u", l="0.45u", why="logic gate"):
    pm(name + "pa", "vin", a, name.lower() + "_x", wp, l, why=why)
    pm(name + "pb", name.lower() + "_x", b, y, wp, l, why=why)
    nm(name + "na", y, a, "gnd", wn, l, why=why)
    nm(name + "nb", y, b, "gnd", wn, l, why=why)


def S(key, default):
    return P.get(key, default)


# ---------------------------------------------------------------- EN input
group("EN input with hysteresis")
pm("MENS", "vin", "en", "en_y", "1u", "0.45u", why="cuts the load when en is at vin")
pm("MENL", "en_y", "gnd", "en_x", "0.45u", S("len_lim", "60u"),
   why="long, 0.35 uA with en at 1.2 V")
pm("MENH", "en_y", "e", "en_x", "0.45u", S("len_hys", "6u"),
   why="stronger load while off, sets the rising threshold")
nm("MENI", "en_x", "en", "gnd", S("w_eni", "2u"), "1u", why="input, threshold near 0.75 V")
inv("IE1", "en_x", "e", wp="0.5u", wn="0.5u", l="1u", why="slow input node, long to cut crowbar")
cap("CENX", "en_x", "gnd", "8u", "8u", why="0.1 pF, sets the snap time of the loop")

# ---------------------------------------------------------------- POR
group("power-on reset",
      "por_c rides up with vin on CPOR and drains through MPOR, so the reset lasts some microseconds\n"
      "past a fast vin ramp. At DC por_c sits at gnd, the side that a solver's starting point also\n"
      "favours. Charged from vin instead, it held the part in reset through gmin stepping.")
cap("CPOR", "por_c", "vin", S("c_por", "45u"), S("c_por", "45u"), why="3 pF")
nm("MPOR", "por_c", "vin", "gnd", "0.45u", S("l_por", "300u"), why="long, 0.2 to 0.8 uA, slower than a 10 us vin ramp")
inv("IP1", "por_c", "porb", wp="0.5u", wn="0.5u", l="1u", why="slow input node, long to cut crowbar")

# ---------------------------------------------------------------- enable
group("enable and hold")
nand2("GEN", "e", "porb", "en_ib")
inv("IEN", "en_ib", "en_i", wp="4u", wn="2u", why="drives a few hundred fF outside")
pm("MHOLD", "vin", "en_i", "vg", "40u", "0.45u", ng=4, why="3 mA at 2.8 V, pass off within 1 us")

# ---------------------------------------------------------------- standing bias
group("standing bias while enabled",
      "The only bias left on after release. It runs the fbh comparator, holds the release timer at vin\n"
      "and drains the arming timer, so the released state needs no latch. Its current spreads 4 times\n"
      "over the corners, which moves only the comparator's speed and the backstop's delay.")
pm("MAOD", "vin", "pao", "pao", "1u", "4u", why="diode")
pm("MAOL", "pao", "en_ib", "nao", "0.45u", S("l_aol", "200u"), why="long, 30 to 140 nA over the corners")
nm("MAON", "nao", "nao", "gnd", "1u", "4u", why="diode")
pm("MAOOFF", "vin", "en_i", "pao", "0.45u", "0.45u", why="switch")
nm("MAONOFF", "nao", "en_ib", "gnd", "0.45u", "0.45u", why="switch")

# ---------------------------------------------------------------- bias from vin
group("limiter bias from vin",
      "While run is low the tails and mirror diodes below are held at gnd, because on leakage alone\n"
      "they give Newton no defined operating point. A tail held at vin would turn its pair on.\n"
      "run falls and run_b rises over about 2 us at release, so the limiter fades out. Switched in\n"
      "nanoseconds, it kicked vref by 28 mV and fb by 10 mV through the pairs' gates, and the input\n"
      "current stepped by 17 mA.")
pm("MTD", "vin", "pt", "pt", "2u", "2u", why="diode of the start bias")
pm("MTSW", "pt", "run_b", "pt_s", "1u", "0.45u", why="switch above the resistor, so pt_s rests at gnd")
res("RPT", "pt_s", "gnd", "0.5u", S("l_rpt", "300u"), why="about 15 uA from vin")
pm("MTOFF", "vin", "run", "pt", "0.45u", "0.45u", why="switch")
pm("MTR", "vin", "pt", "tr", "2u", "2u", why="reference amplifier tail, 15 uA")
pm("MTA", "vin", "pt", "ta", "2u", "2u", why="tracking amplifier tail, 15 uA")
nm("MTROFF", "tr", "run_b", "gnd", "0.45u", "10u", why="weak keeper, idle tail to gnd")
nm("MTAOFF", "ta", "run_b", "gnd", "0.45u", "10u", why="weak keeper, idle tail to gnd")

# ---------------------------------------------------------------- reference
group("reference current from vref",
      "Below 0.2 V of vout the models give the pass up to 20% more current per unit than isl,\n"
      "so MLV1 and MLV2 lower the limit there.")
pm("MR1", "tr", "vref", "ra", "4u", "2u", why="pair, 4 um x 2 um for offset")
pm("MR2", "tr", "rb", "vr_g", "4u", "2u", why="pair, 4 um x 2 um for offset")
nm("MR3", "ra", "ra", "gnd", "2u", "2u", why="mirror load")
nm("MR4", "vr_g", "ra", "gnd", "2u", "2u", why="mirror load")
nm("MRAOFF", "ra", "run_b", "gnd", "0.45u", "10u", why="weak keeper, idle diode to gnd")
cap("CRG", "vr_g", "gnd", "20u", "20u", why="0.6 pF, dominant pole of the reference loop")
nm("MRGOFF", "vr_g", "run_b", "gnd", "0.45u", "10u", why="weak switch")
nm("MB1", "pb", "vr_g", "rb", S("w_mr", "4u"), "4u", why="same density as MREF")
nm("MB2", "pb", "vr_g", "rb", S("w_mr", "4u"), "4u", why="same density as MREF")
res("RB", "rb", "gnd", "0.5u", S("l_rb", "1150u"), why="2 uA timer bias")
nm("MREF", "d", "vr_g", "r", S("w_mr", "4u"), "4u", why="1 uA target current")
res("RREF", "r", "r_tap", "0.5u", S("l_rref", "2012u"), why="sets I_ss, 1 uA")
res("RTAP", "r_tap", "gnd", "0.5u", S("l_rtap", "288u"), why="one twelfth, 0.1 V tap")
pm("MBD", "vin", "pb", "pb", "4u", "4u", why="diode of the timer bias")
pm("MBOFF", "vin", "run", "pb", "0.45u", "0.45u", why="switch")
pm("MLVT", "vin", "pb", "lv_t", S("w_lvt", "5.6u"), "4u", why="1.6 uA, lowers the limit below 0.2 V of vout")
pm("MLV1", "lv_t", "fbh", "lv_n", "8u", "1u", why="pair, weak inversion for a sharp step")
pm("MLV2", "lv_t", "r_tap", "gnd", "8u", "1u", why="pair, weak inversion for a sharp step")
nm("MLVN1", "lv_n", "lv_n", "gnd", "2u", "2u", why="mirror")
nm("MLVN2", "rp", "lv_n", "gnd", "2u", "2u", why="mirror")
nm("MLVOFF", "lv_t", "run_b", "gnd", "0.45u", "10u", why="weak keeper, idle tail to gnd")
nm("MLNOFF", "lv_n", "run_b", "gnd", "0.45u", "10u", why="weak keeper, idle diode to gnd")

# ---------------------------------------------------------------- isl tracking
group("hold isl at vout and sense it",
      "MA1 is wider than MA2 on purpose. The offset holds isl about 80 mV above vout at start,\n"
      "so the sink never starves and the limit cannot hold the pass off.")
res("RD1", "isl", "m", "0.5u", S("l_rd1", "1800u"), why="divider, 2 MOhm keeps its current near 1%")
res("RD2", "m", "dv_s", "0.5u", S("l_rd2", "2040u"), why="divider")
nm("MDVSW", "dv_s", "run", "gnd", "1u", "0.45u", why="switch")
pm("MDVOFF", "vin", "run", "dv_s", "0.45u", "0.45u", why="switch, holds the divider at vin while off")
pm("MISLOFF", "vin", "run", "isl", "1u", "0.45u", why="switch; with the pass off only the divider's 3.8 MOhm held isl")
pm("MA1", "ta", "m", "aa", S("w_a1", "4u"), "1u", ng=P.get("ng_a1", 2), why="1.2 times MA2 for a 40 mV offset")
pm("MA2", "ta", "fbh", "sg", "2u", "1u", why="pair")
nm("MA3", "aa", "aa", "gnd", "2u", "2u", why="mirror load")
nm("MA4", "sg", "aa", "gnd", "2u", "2u", why="mirror load")
nm("MAAOFF", "aa", "run_b", "gnd", "0.45u", "10u", why="weak keeper, idle diode to gnd")
cap("CMIL", "isl", "sg", S("c_mil", "36u"), S("c_mil", "36u"), why="2 pF, Miller compensation")
nm("MSGOFF", "sg", "run_b", "gnd", "0.45u", "10u", why="weak switch")
for i in range(12):
    nm("MS%d" % (i + 1), "isl", "sg", "gnd", S("w_ms", "20u"), S("l_ms", "5u"), ng=2,
       why="sink unit, 8 uA, 100 um2 for matching")
nm("MSR", "rp", "sg", "gnd", S("w_ms", "20u"), S("l_ms", "5u"), ng=2, why="replica unit, I_isl / 12")
for i in range(8):
    pm("MPD%d" % (i + 1), "vin", "rp", "rp", S("w_pd", "20u"), S("l_pd", "5u"),
       why="mirror unit, 1 uA, wide for a 0.2 V saturation")
pm("MPO", "vin", "rp", "d", S("w_pd", "20u"), S("l_pd", "5u"), why="mirror unit, I_isl / 96")
pm("MRPOFF", "vin", "run", "rp", "0.45u", "0.45u", why="switch")

# ---------------------------------------------------------------- standing limit
group("standing limit after the timeout",
      "A ninth mirror unit joins the diodes as tm falls through MSW9's threshold, so the limit rises\n"
      "from I_ss to 9/8 I_ss over some tens of microseconds and tracks I_ss exactly.")
pm("MPD9", "vin", "rp", "p9", S("w_pd", "20u"), S("l_pd", "5u"), why="mirror unit, switched in at the timeout")
pm("MSW9", "p9", "tm", "rp", "4u", "0.45u", why="switch, turns on slowly with tm")
pm("MP9OFF", "vin", "run", "p9", "0.45u", "0.45u", why="keeper, p9 at vin while the limiter is off")
pm("MBTM", "vin", "pb", "ntm", "0.5u", S("l_btm", "100u"), why="10 nA timeout bias")
nm("MTMD", "ntm", "ntm", "gnd", "1u", "4u", why="diode")
nm("MNTOFF", "ntm", "run_b", "gnd", "0.45u", "10u", why="weak keeper, idle diode to gnd")
nm("MTMS", "tm", "ntm", "gnd", "1u", "4u", why="10 nA timeout sink")
cap("CTM", "tm", "vin", S("c_tm", "52u"), S("c_tm", "52u"),
    why="4 pF, tm reaches MSW9's threshold near 200 us")
pm("MTMP", "vin", "en_i", "tm", "1u", "0.45u", why="preset to vin while disabled")
nm("MTMH", "tm", "rel", "gnd", "0.45u", "0.45u", why="holds the end state while released")

# ---------------------------------------------------------------- limiter
group("limiter",
      "d starts at vin while en is low, so the limit approaches from the off side.\n"
      "The buffer's capped pull-down must slew vg faster than this ramp, or vg lags and overshoots.\n"
      "At ff_hot d sits only 0.3 V below vin, so MPO and its diodes run near weak inversion to stay saturated.")
cap("CD", "d", "vin", S("c_d", "115u"), S("c_d", "115u"), why="22 pF, 45 mV/us ramp at 1 uA")
pm("MDPRE", "vin", "en_i", "d", "4u", "0.45u", why="presets d within 0.5 us")
nm("MDREL", "d", "rel", "gnd", "0.45u", S("l_rel", "80u"), why="weak, a hard pull drops vea; holds d at gnd once released")
nm("MF", "vin", "d", "vea", S("w_f", "2u"), "0.45u", why="follower, small to keep vea light")

# ---------------------------------------------------------------- comparator
group("fbh comparator",
      "Biased whenever en_i is high, so the release timer has a defined state in every case.")
pm("MCT", "vin", "pao", "tc", "1u", "4u", why="tail, one standing bias unit")
pm("MC1", "tc", "fbh", "ca", "4u", "2u", why="pair")
pm("MC2", "tc", "vref", "oc", "4u", "2u", why="pair")
nm("MC3", "ca", "ca", "gnd", "2u", "2u", why="mirror load")
nm("MC4", "oc", "ca", "gnd", "2u", "2u", why="mirror load")
nm("MTCOFF", "tc", "en_ib", "gnd", "0.45u", "0.45u", why="keeper, idle tail to gnd")
nm("MCAOFF", "ca", "en_ib", "gnd", "0.45u", "0.45u", why="keeper, idle diode to gnd")
nm("MCOFF", "oc", "en_ib", "gnd", "0.5u", "0.45u", why="switch")
nm("MOCN", "above_b", "oc", "gnd", "1u", "1u", why="second stage; oc tops out near 2 V, which an inverter would not cut")
pm("MOCP", "vin", "pao", "above_b", "1u", "4u", why="load, one standing bias unit")
pm("MOCOFF", "vin", "en_i", "above_b", "0.45u", "0.45u", why="keeper, above_b at vin while disabled")

# ---------------------------------------------------------------- release timer
group("release timer",
      "cr charges while fbh is above vref and is cleared whenever it is below, so a release needs about\n"
      "10 us above. From there MRA's sink on d raises the limit until rel cuts the limiter's bias.\n"
      "MCRA keeps charging after release, which holds cr at vin without a latch.")
pm("MCRA", "vin", "pao", "crx", "1u", "4u", why="one bias unit, also holds cr once released")
pm("MCRXOFF", "vin", "en_i", "crx", "0.45u", "0.45u", why="keeper, crx at vin while disabled")
pm("MCRS", "crx", "above_b", "cr", "0.5u", "0.45u", why="switch")
nm("MCRR", "cr", "above_b", "gnd", "0.5u", "0.45u", why="clears cr within 0.1 us")
cap("CCR", "cr", "gnd", S("c_cr", "28u"), S("c_cr", "28u"), why="1.2 pF, threshold of MRA near 10 us")
nm("MRA", "d", "cr", "gnd", "2u", S("l_ra", "5u"), why="ramp of the limit away, d near gnd before rel")

# ---------------------------------------------------------------- arming timer
group("arming timer",
      "tq is preset to vin while disabled and drained by 1 to 3 nA once enabled. The soft start is armed\n"
      "only while tq is high and cr is low, so with en high the one DC state is released whatever fbh\n"
      "does, and a node left at zero by the solver reads as released. The drain takes 2 to 12 ms, a\n"
      "backstop behind the fbh release.")
pm("MTQP", "vin", "en_i", "tq", "1u", "0.45u", why="preset to vin while disabled")
nm("MTQS", "tq", "nao", "gnd", "0.45u", S("l_tqs", "100u"), why="1/55 of the standing bias")
cap("CTQ", "tq", "vin", S("c_tq", "52u"), S("c_tq", "52u"), why="4 pF to vin, so tq also wakes high")

# ---------------------------------------------------------------- release
group("release")
inv("IRL1", "cr", "rel_b", wp="2u", wn="0.5u", l="1u", why="slow input node, threshold raised to give MRA time")
inv("IRL2", "rel_b", "crh")
inv("ITQ", "tq", "tq_b", wp="0.5u", wn="0.5u", l="1u", why="slow input node")
nor2("GARM", "tq_b", "crh", "armed")
nm("MGARMK", "garm_x", "tq_b", "gnd", "0.45u", "0.45u", why="keeper, garm_x to gnd once tq has drained")
inv("IARM", "armed", "rel")
inv("ISS", "rel", "ss", wp="2u", wn="1u", why="drives the buffer input")
pm("GRUNpa", "vin", "en_ib", "grun_x", "2u", "0.45u", why="logic gate")
pm("GRUNpb", "grun_x", "rel", "run", "2u", "0.45u", why="logic gate")
nm("GRUNna", "run", "en_ib", "gnd", "0.45u", S("l_run", "40u"), why="long, slow fall")
nm("GRUNnb", "run", "rel", "gnd", "0.45u", S("l_run", "40u"), why="long, slow fall")
cap("CRUN", "run", "gnd", "16u", "16u", why="0.4 pF, run falls over about 2 us")
pm("IRUNp", "vin", "run", "run_b", "0.45u", S("l_run", "40u"), why="long, slow rise")
nm("IRUNn", "run_b", "run", "gnd", "0.5u", "0.45u", why="logic inverter")
cap("CRUNB", "run_b", "gnd", "16u", "16u", why="0.4 pF, run_b rises over about 2 us")

# ---------------------------------------------------------------- write
PORTS = [("vin", "iopin"), ("gnd", "iopin"), ("en", "ipin"), ("en_i", "opin"), ("ss", "opin"),
         ("vg", "iopin"), ("vea", "iopin"), ("isl", "iopin"), ("fbh", "ipin"), ("vref", "ipin")]

SYM = {"n": "sg13g2_pr/sg13_hv_nmos.sym", "p": "sg13g2_pr/sg13_hv_pmos.sym",
       "r": "sg13g2_pr/rppd.sym", "c": "sg13g2_pr/cap_cmim.sym"}
OFF = {"n": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
       "p": dict(S=(20, -30), D=(20, 30), G=(-20, 0), B=(20, 0)),
       "r": dict(P=(0, -30), M=(0, 30)), "c": dict(c0=(0, -30), c1=(0, 30))}

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
pn = [0]


def lab(x, y, net, left):
    pn[0] += 1
    lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, 0 if left else 1, pn[0], net))


lines.append("T {Enable path. Written by gen_vr_en.py; edit that script, not this file.} -200 -560 0 0 0.3 0.3 {}")
for i, (n, kind) in enumerate(PORTS):
    lines.append("C {%s.sym} -200 %d 0 0 {name=p%d lab=%s}" % (kind, -400 + 20 * i, i + 1, n))

COLS = 8
y0 = 0
for title, devs, note in groups:
    lines.append("T {%s} 0 %d 0 0 0.4 0.4 {}" % (title, y0 - 160))
    if note:
        lines.append("T {%s} 700 %d 0 0 0.25 0.25 {}" % (note, y0 - 160))
    for k, (kind, name, par, pins, why) in enumerate(devs):
        x = 200 * (k % COLS)
        y = y0 + 200 * (k // COLS)
        if kind == "n":
            attr = "name=%s l=%s w=%s ng=%d m=1 model=sg13_hv_nmos spiceprefix=X" % (name, par["l"], par["w"], par["ng"])
        elif kind == "p":
            attr = "name=%s l=%s w=%s ng=%d m=1 model=sg13_hv_pmos spiceprefix=X" % (name, par["l"], par["w"], par["ng"])
        elif kind == "r":
            attr = "name=%s w=%s l=%s model=rppd body=gnd spiceprefix=X b=0 m=1" % (name, par["w"], par["l"])
        else:
            attr = "name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X" % (name, par["w"], par["l"])
        lines.append("C {%s} %d %d 0 0 {%s}" % (SYM[kind], x, y, attr))
        for pin, net in pins.items():
            dx, dy = OFF[kind][pin]
            lab(x + dx, y + dy, net, dx < 0)
        if why:
            lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (why, x + 30, y - 70))
    y0 += 200 * ((len(devs) + COLS - 1) // COLS) + 300

OUT.write_text("\n".join(lines) + "\n")
print("wrote", OUT, sum(len(g[1]) for g in groups), "devices")
