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

<!-- results: written by doc/results.py -->

| Row | Limit | Unit | At tt | Worst | Where | Kind |
|---|---|---|---|---|---|---|
| Loop phase margin at 0.1, 10 and 50 mA, drawn core extracted | at least 45 | deg | - | not measured |  | binding |
| Loop unity-gain bandwidth at 50 mA, least over corners and mismatch (target) | at least 150000 | Hz | - | not measured |  | stretch |
| Loop unity-gain bandwidth at 50 mA, greatest over corners and mismatch (target) | at most 1.5e+06 | Hz | - | not measured |  | stretch |
| Output undershoot, load step 1 to 50 mA with 300 ns edges | at most 60 | mV | 48.18 | 61.04 | ss_hot | binding |
| Output at 2.8 V input and 50 mA | at least 2.45 | V | 2.49 | 2.49 | ss_cold iload=0.05 vdd=2.8 | binding |
| Quiescent current from VIN at no load, typical corner | at most 40 | uA | 6.054 | 6.054 | tt | binding |
| Enable to output within 2% of final, 1 mA load | at most 100 | us | 0 | 0 | tt | binding |
| Peak input current after enable, 1 mA load | at most 80 | mA | - | not measured |  | binding |
| Output error sigma from offset and divider mismatch, before trim | at most 8 | mV | - | not measured |  | binding |
| Power-supply rejection at 10 kHz and 50 mA | at least 40 | dB | 33 | 29.91 | ss_hot iload=0.05 | stretch |
| Input current with enable low, 105 C | at most 1 | uA | 1006 | 1007 | ff_cold temp=105 | stretch |
| Output voltage at 10 mA, typical corner | at least 2.475, at most 2.525 | V | 2.493 | 2.493 | tt iload=0.01 | binding |
| Output voltage from 0.1 to 50 mA | at least 2.45, at most 2.55 | V | - | not measured |  | binding |
| Gate buffer's own loop, small-step overshoot at the pass gate (23% is 45 degrees) | at most 23 | % | 4.101, 3546, 0.01315 | 7172 | ff_cold iload=0.01 | binding |
| Model's undershoot against the transistors', 1 to 50 mA step | at most 15 | % | - | not measured |  | binding |
| Enable into 50 mA reaches regulation (no hang) | at least 2.45 | V | 2.492 | 2.49 | ss_cold | binding |
| En low for 1 us under 50 mA, output back in regulation | at least 2.45, at most 2.55 | V | 2.492 | 2.49 | ss_cold | binding |
| Vin ramped from 0 in 10 us with en high, peak input current | at most 80 | mA | - | not measured |  | binding |
| Re-enable at 1 mA with the output still near 2.43 V, peak input current | at most 80 | mA | - | not measured |  | binding |
| Loop phase margin between 0.3 and 5 mA, where M_Z takes over from R_Z | at least 45 | deg | - | not measured |  | binding |
| Loop phase margin at no load and near the clamp's onset | at least 45 | deg | 46.28, 50.57, 55.94 | 41.44 | ff_hot iload=0 | binding |
| Bias reference and I_B up after en_i rises | at most 5 | us | - | not measured |  | binding |

Source: schematic simulation, test. Worst is over every corner, load and mismatch sample that the row names.

| Bench | Condition | Figures at tt |
|---|---|---|
| buffer | iload=0.0001 | overshoot_pct 4.101 |
| buffer | iload=0.01 | overshoot_pct 3546 |
| buffer | iload=0.05 | overshoot_pct 0.01315 |
| dc | iload=0.0001 | vout_v 2.495, vout_mv 2495 |
| dc | iload=0.01 | vout_v 2.493, vout_mv 2493 |
| dc | iload=0.05 | vout_v 2.492, vout_mv 2492 |
| dc | iload=0.05 vdd 2.8 | vout_v 2.49, vout_mv 2490 |
| enable | - | settle_us 0, inrush_ma 1.006, vout_end_v 2.494, vea_ring_mv 0 |
| enable_50ma | - | settle_us 0, inrush_ma 49.94, vout_end_v 2.492, vea_ring_mv 0 |
| enable_glitch | - | settle_us 0, inrush_ma 49.94, vout_end_v 2.492, vea_ring_mv 0 |
| enable_reen | - | settle_us 0, inrush_ma 1.006, vout_end_v 2.494, vea_ring_mv 0 |
| enable_vinramp | - | no figure (see its log) |
| iq | - | iq_ua 6.054 |
| loop | iload=0 | pm_deg 46.28, ugb_hz 1594 |
| loop | iload=0.0001 | pm_deg 66.25, ugb_hz 1.166e+04 |
| loop | iload=0.0003 | pm_deg 75.26, ugb_hz 3.055e+04 |
| loop | iload=0.001 | pm_deg 73.94, ugb_hz 9.367e+04 |
| loop | iload=0.003 | pm_deg 73.55, ugb_hz 2.636e+05 |
| loop | iload=0.005 | pm_deg 81.11, ugb_hz 4.512e+05 |
| loop | iload=0.01 | pm_deg 46.6, ugb_hz 1.053e+05 |
| loop | iload=0.015 | pm_deg 50.57, ugb_hz 1.353e+05 |
| loop | iload=0.025 | pm_deg 55.94, ugb_hz 1.703e+05 |
| loop | iload=0.05 | pm_deg 62.48, ugb_hz 2.342e+05 |
| psr | iload=0.05 | psr_10k_db 33 |
| shutdown | temp 105 | ishdn_ua 1006 |
| step | - | undershoot_mv 48.18, overshoot_mv 30.58, vea_ring_mv 0.1725 |

<!-- end of results -->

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
