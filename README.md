# vesper-rail

vesper-rail is a PMOS low-dropout regulator IP for IHP SG13G2. It delivers 2.5 V at up to 50 mA from a
2.8 to 3.6 V input, is stable with an external 1 uF capacitor of 10 mOhm ESR, and works from -40 to
105 C. Every transistor is an sg13_hv device. The error amplifier is biased by a shaped-hybrid-bias
(SHB) circuit: its tail current is the sum of a static minimum, a branch that follows the load and a
branch coupled from the pass gate, clamped at a preset maximum. The clamp holds the full-load loop
bandwidth within a factor of two over process, supply, temperature and mismatch.

```
 vin ──────────────────────────────┬────────────────────────┐
                                   │                        │
 vref ─►┌────────┐ vea  ┌────────┐ vg ┌──────────┐          │
 fb ───►│ vr_ea  ├──┬──►│ vr_buf ├──┬►│ vr_pass  ├──────────┴─► vout ──┬── Cout 1 uF
        └───┬────┘  │   └──▲──▲──┘  │ └─┬──────┬─┘                     │
       tail │   vr_comp    │  │ ss  │   │isns  │isl              vr_fb ─► fb, fbh
        ┌───┴─────┴──┐ ibuf│  │     │   │      │
        │ vr_shb     ├─────┘  │     │   │      │
        │ I_B = min( ◄────────┼─────┘ vg│      │
        │ I_min+I_ada◄────────┼─────────┘      │
        │ +I_dyn,I_max)       │                │
        └────▲───────┘     ┌──┴──────────────┐ │
             └── en_i ─────┤ vr_en           ◄─┘
                           │ EN, POR, latch, ◄── en, fbh, vref
                           │ soft-start limit├──► vea (pull-up), vg (off)
                           └─────────────────┘
```

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | supply | 2.8 to 3.6 V |
| vout | output | 2.5 V, 0 to 50 mA, 1 uF and 10 mOhm to ground outside the IP |
| vref | input | 1.2 V reference, about 10 kOhm source; no DC current is drawn from it |
| en | input | enable, high from 1.2 V logic up to vin |
| gnd | supply | ground and substrate |

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Python 3 with the packages of
requirements.txt, and `signoff`, the sign-off command of this machine, which runs every bench at every
corner and judges each figure against the specification's limits. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the load step and the DC bench at the typical corner |
| `make check` | what CI runs: netlists, `signoff run` on each configuration in signoff/, the open items, and the measurement tests |

`make netlist` alone writes the leaf netlists to build/netlist from the xschem schematics.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (one block a file) and xschemrc |
| spice/ | vr_core, vr_ldo_open and vr_ldo, hand-written |
| benches/ | ngspice testbenches and measure.py, which reads their results |
| signoff/ | the sign-off configuration, the copy of the locked limits, and pending |
| tests/ | tests of measure.py, with their cases |
| doc/ | design review table, design failures, plots |
