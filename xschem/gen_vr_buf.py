#!/usr/bin/env python3
"""Write vr_buf.sch, the gate buffer, from the device table below."""
from pathlib import Path

P = dict(
  wb='3u', lb='0.45u', wr='1.5u',          # bias PMOS unit and half unit
  w1='16u', l1='0.45u',          # input follower
  wp1='24u', ngp1=8,             # pull-up and push PMOS, 8 units
  w2='8u', l2='0.45u',          # pull-down NMOS
  wn='0.5u', ln='2u',             # NMOS bias unit
  ngc=24,                 # armed cap units
  wsw='4u',                     # pull-down switch
  wl='0.75u', crw='26u',        # release ramp
  wq='2u',                    # push bias diode
  lu='4u',                      # off-state pull keeper
  r2l='385u',        # follower load RX
  rql='480u', ccw='36.5u',       # QFG resistor, coupling cap
)

NM='sg13g2_pr/sg13_hv_nmos.sym'; PM='sg13g2_pr/sg13_hv_pmos.sym'
RP='sg13g2_pr/rppd.sym'; CM='sg13g2_pr/cap_cmim.sym'
OFF = {NM: dict(d=(20,-30), g=(-20,0), s=(20,30), b=(20,0)),
       PM: dict(s=(20,-30), d=(20,30), g=(-20,0), b=(20,0)),
       RP: dict(p=(0,-30), m=(0,30)), CM: dict(p=(0,-30), m=(0,30))}
dev = []
def mos(sym, name, x, y, w, l, ng, d, g, s, b, why):
    dev.append((sym, name, x, y, f'l={l} w={w} ng={ng} m=1 model={"sg13_hv_nmos" if sym==NM else "sg13_hv_pmos"} spiceprefix=X',
                dict(d=d, g=g, s=s, b=b), why))
def res(name, x, y, l, p, m, why):
    dev.append((RP, name, x, y, f'w=0.5e-6 l={l} model=rppd body=gnd spiceprefix=X b=0 m=1', dict(p=p, m=m), why))
def cap(name, x, y, w, p, m, why):
    dev.append((CM, name, x, y, f'model=cap_cmim w={w} l={w} m=1 spiceprefix=X', dict(p=p, m=m), why))

# columns 200 apart, rows 200 apart
mos(PM,'MPB',   0,   0, P['wb'], P['lb'], 1, 'ib','ib','vin','vin', 'bias diode, 1 uA, 3 um unit')
mos(PM,'MPR', 200,   0, P['wr'], P['lb'], 1, 'nb','ib','vin','vin', 'half unit, 0.5 uA to the NMOS bias')
mos(PM,'MP1', 400,   0, P['wp1'], P['lb'], P['ngp1'], 'out','push','vin','vin', '8 units, 6 to 11 uA idle, 60 uA push')
mos(PM,'MPD', 600,   0, '0.5u', '0.45u', 1, 'ib','en_i','vin','vin', 'off switch, minimum')
mos(PM,'MPP', 800,   0, '0.5u', '0.45u', 1, 'push','en_i','vin','vin', 'off switch, minimum')
mos(PM,'M1',    0, 300, P['w1'], P['l1'], 1, 'x','in','out','out', 'input follower, 16 um for gm at 3 uA')
mos(NM,'M2',  200, 300, P['w2'], P['l2'], 1, 'out','x','pull','gnd', 'pull-down, 8 um for gm, mA peak')
mos(PM,'MPQ',1400,   0, P['wq'], P['lb'], 1, 'pb','pb','vin','vin', '2 um, pb near the ib level')
mos(NM,'MNQ',1400, 600, P['wn'], P['ln'], 1, 'pb','nb','gnd','gnd', 'NMOS bias unit, 0.5 uA')
mos(NM,'MNB',   0, 600, P['wn'], P['ln'], 1, 'nb','nb','gnd','gnd', 'NMOS bias unit, 0.5 uA, long')
mos(NM,'MNC', 400, 600, f"{P['ngc']*float(P['wn'][:-1]):g}u", P['ln'], P['ngc'], 'pull','nb','gnd','gnd', '24 units, 12 uA, 4 uA over the pull-up')
mos(NM,'MNS', 800, 600, P['wsw'], '0.45u', 1, 'pull','rel','gnd','gnd', 'switch, 4 um for a small drop')
mos(PM,'MPL',1000,   0, P['wl'], P['lb'], 1, 'rel','ib','vin','vin', 'quarter unit, charges the release ramp')
mos(NM,'MNI',1000, 600, '0.5u', '0.45u', 1, 'rel','ss','gnd','gnd', 'fast re-arm, minimum')
mos(PM,'MPU',1200,   0, '0.5u', P['lu'], 1, 'pull','en_i','vin','vin', 'weak, holds pull at vin while off')
mos(PM,'MEP',1600,   0, '0.5u', '0.45u', 1, 'en_b','en_i','vin','vin', 'inverter, minimum')
mos(NM,'MEN',1600, 600, '0.5u', '0.45u', 1, 'en_b','en_i','gnd','gnd', 'inverter, minimum')
mos(NM,'MNOFF',1800, 600, '0.5u', '0.45u', 1, 'nb','en_b','gnd','gnd', 'off switch, minimum')
cap('CR',  1200, 600, P['crw'], 'rel','gnd', 'release ramp, 1 pF, 0.17 to 0.25 V/us')
res('RX',   400, 300, P['r2l'], 'x','pull', 'follower load, 200 kOhm, 3 uA')
cap('CC',   800, 300, P['ccw'], 'x','push', 'push coupling, 2 pF')
res('RQ',  1000, 300, P['rql'], 'pb','push', 'push bias, 250 kOhm, 0.5 us hold')

NOTES = [
  ('Gate buffer. Written by gen_vr_buf.py; edit that script, not this file.', -300, -380),
  ('bias and push', 0, -180),
  ('follower and pull-down', 0, 220),
  ('pull-down limit and enable', 0, 520),
  ('RX returns to the pull node, not to gnd, so the armed cap limits the follower current as well', 400, 420),
  ('CC couples the follower error onto the pull-up gate, which RQ biases at the mirror level', 800, 420),
  ('RQ returns to its own diode MPQ, not to ib, so push excursions above vin stay off the ib line', 800, 460),
  ('MPL charges CR slowly so the cap lets go over a few us; an abrupt release dumps vg through the wound-up x', 800, 720),
  ('MPU holds pull, and through RX also x, at vin while off; otherwise both float', 800, 760),
  ('MNOFF holds nb at gnd while off, where MNB alone would leave it to leakage', 1600, 760),
]
ports = [('vin','iopin'),('gnd','iopin'),('in','ipin'),('out','opin'),('ib','iopin'),('en_i','ipin'),('ss','ipin')]
L = ['v {xschem version=3.4.7 file_version=1.2}','G {}','K {}','V {}','S {}','E {}']
n = 0
def lab(x, y, net, flip):
    global n; n += 1
    return f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{n} lab={net}}}'
for t,x,y in NOTES:
    L.append(f'T {{{t}}} {x} {y} 0 0 0.3 0.3 {{}}' if len(t) < 40 else f'T {{{t}}} {x} {y} 0 0 0.2 0.2 {{}}')
for i,(p,t) in enumerate(ports):
    n += 1; L.append(f'C {{{t}.sym}} -300 {-300+20*i} 0 0 {{name=p{n} lab={p}}}')
for sym,name,x,y,prm,pins,why in dev:
    L.append(f'T {{{why}}} {x+40} {y+40} 0 0 0.2 0.2 {{}}')
    L.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} {prm}}}')
    for t,net in pins.items():
        dx,dy = OFF[sym][t]
        L.append(lab(x+dx, y+dy, net, 0 if (dx < 0) else 1))
Path(__file__).with_name('vr_buf.sch').write_text('\n'.join(L)+'\n')
