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
| Loop phase margin at 0.1, 10 and 50 mA, drawn core extracted | at least 45 | deg | 80.2, 77.28, 79.56 | 74.41 | ff_hot iload=0.0001 | binding |
| Loop unity-gain bandwidth at 50 mA, least over corners and mismatch (target) | at least 150000 | Hz | - | 2.297e+05 | ss_cold iload=0.05 sample 4 | stretch |
| Loop unity-gain bandwidth at 50 mA, greatest over corners and mismatch (target) | at most 1.5e+06 | Hz | - | 3.118e+05 | ff_cold iload=0.05 sample 8 | stretch |
| Output undershoot, load step 1 to 50 mA with 300 ns edges | at most 60 | mV | 45.43 | 52.49 | ss_hot | binding |
| Output at 2.8 V input and 50 mA | at least 2.45 | V | 2.493 | 2.492 | ss_cold iload=0.05 vdd=2.8 | binding |
| Quiescent current from VIN at no load, typical corner | at most 40 | uA | 32.82 | 32.82 | tt | binding |
| Enable to output within 2% of final, 1 mA load | at most 100 | us | 57.91 | 75.06 | ss_cold | binding |
| Peak input current after enable, 1 mA load | at most 80 | mA | 59.82 | 67.13 | ff_cold | binding |
| Output error sigma from offset and divider mismatch, before trim | at most 8 | mV | - | 6.085 | ff_cold iload=0.01, sigma of 30 samples | binding |
| Power-supply rejection at 10 kHz and 50 mA | at least 40 | dB | 54.96 | 41.08 | ss_hot iload=0.05 | stretch |
| Input current with enable low, 105 C | at most 1 | uA | 0.2888 | 1.049 | ff_cold temp=105 | stretch |
| Output voltage at 10 mA, typical corner | at least 2.475, at most 2.525 | V | 2.495 | 2.495 | tt iload=0.01 | binding |
| Output voltage from 0.1 to 50 mA | at least 2.45, at most 2.55 | V | 2.497, 2.495, 2.494 | 2.492 | ss_cold iload=0.05 | binding |
| Gate buffer's own loop, small-step overshoot at the pass gate (23% is 45 degrees) | at most 23 | % | 1.114, 2.389, 2.136 | 4.395 | ff_cold iload=0.01 | binding |
| Model's undershoot against the transistors', 1 to 50 mA step | at most 15 | % | - | no judged value | signoff/pending | binding |
| Enable into 50 mA reaches regulation (no hang) | at least 2.45 | V | 2.494 | 2.492 | ss_cold | binding |
| En low for 1 us under 50 mA, output back in regulation | at least 2.45, at most 2.55 | V | 2.494 | 2.492 | ss_cold | binding |
| Vin ramped from 0 in 10 us with en high, peak input current | at most 80 | mA | 60.37 | 68.33 | ff_cold | binding |
| Re-enable at 1 mA with the output still near 2.43 V, peak input current | at most 80 | mA | 16.19 | 19.21 | ff_cold | binding |
| Loop phase margin between 0.3 and 5 mA, where R_Z falls with the load | at least 45 | deg | 80.17, 79.03, 77.95, 77.89 | 76.27 | ff_hot iload=0.005 | binding |
| Loop phase margin at no load and near the clamp's onset | at least 45 | deg | 68.63, 80.03, 80.03 | 54.86 | ff_hot iload=0 | binding |
| Bias reference and I_B up after en_i rises | at most 5 | us | 1.703 | 4.18 | ss_cold | binding |
| Ring after a 1 us load kick of 10% of iload, peak to peak in the last third over the first | at most 0.5 | - | 3.497e-05, 1.992e-07, 1.026e-07, 0, 0, 0, 0 | 0.0007654 | ss_hot iload=0 | binding |
| Loop gain margin above the crossover, opened at the buffer input | at least 10 | dB | 26.16, 26.2, 26.32, 25.43, 22.76, 21.2, 19.63, 27.88, 25.94, 23.28 | 15.33 | ff_hot iload=0.015 | binding |
| Pair tail's peak through the 1 to 50 mA step, against its settled level at 50 mA | at most 110 | % | 105.4 | 106.9 | ff_cold | binding |
| Pair tail's least value through the step, against its settled level at 1 mA | at least 75 | % | 85.38 | 79.93 | ss_cold | binding |
| Gate buffer's own loop with the soft start armed, small-step overshoot at the pass gate (23% is 45 degrees) | at most 23 | % | 5.334, 6.934, 6.65 | 9.225 | ff_cold iload=0.01 | binding |

Source: schematic simulation, last signoff run. Worst is over every corner, load and mismatch sample that the row names.

| Bench | Condition | Figures at tt |
|---|---|---|
| buffer | iload=0.0001 | overshoot_pct 1.114, armed_overshoot_pct 5.334 |
| buffer | iload=0.01 | overshoot_pct 2.389, armed_overshoot_pct 6.934 |
| buffer | iload=0.05 | overshoot_pct 2.136, armed_overshoot_pct 6.65 |
| dc | iload=0.0001 | vout_v 2.497, vout_mv 2497 |
| dc | iload=0.01 | vout_v 2.495, vout_mv 2495 |
| dc | iload=0.05 | vout_v 2.494, vout_mv 2494 |
| dc | iload=0.05 vdd 2.8 | vout_v 2.493, vout_mv 2493 |
| enable | - | settle_us 57.91, inrush_ma 59.82, vout_end_v 2.496, vea_ring_mv 0.0714 |
| enable_50ma | - | settle_us 109.2, inrush_ma 69.35, vout_end_v 2.494, vea_ring_mv 0 |
| enable_glitch | - | settle_us 51.58, inrush_ma 64.72, vout_end_v 2.494, vea_ring_mv 0 |
| enable_reen | - | settle_us 11.14, inrush_ma 16.19, vout_end_v 2.496, vea_ring_mv 0.001272 |
| enable_vinramp | - | settle_us 65.44, inrush_ma 60.37, vout_end_v 2.496, vea_ring_mv 0.05551 |
| hold | iload=0 | ring_decay 3.497e-05, zc_edges 0, zc_pp_mv 0.3292 |
| hold | iload=0.0003 | ring_decay 1.992e-07, zc_edges 0, zc_pp_mv 0.4553 |
| hold | iload=0.001 | ring_decay 1.026e-07, zc_edges 0, zc_pp_mv 0.8095 |
| hold | iload=0.003 | ring_decay 0, zc_edges 0, zc_pp_mv 1.329 |
| hold | iload=0.01 | ring_decay 0, zc_edges 0, zc_pp_mv 2.661 |
| hold | iload=0.025 | ring_decay 0, zc_edges 0, zc_pp_mv 3.811 |
| hold | iload=0.05 | ring_decay 0, zc_edges 0, zc_pp_mv 5.204 |
| iq | - | iq_ua 32.82 |
| loop | iload=0 | pm_deg 68.63, ugb_hz 2427, gm_db 26.16, peak_db -0.1197 |
| loop | iload=0.0001 | pm_deg 80.2, ugb_hz 1.245e+04, gm_db 26.2, peak_db -0.09825 |
| loop | iload=0.0003 | pm_deg 80.17, ugb_hz 2.315e+04, gm_db 26.32, peak_db -0.01072 |
| loop | iload=0.001 | pm_deg 79.03, ugb_hz 3.915e+04, gm_db 25.43, peak_db -0.04592 |
| loop | iload=0.003 | pm_deg 77.95, ugb_hz 6.439e+04, gm_db 22.76, peak_db -0.02271 |
| loop | iload=0.005 | pm_deg 77.89, ugb_hz 8.672e+04, gm_db 21.2, peak_db -0.03653 |
| loop | iload=0.01 | pm_deg 77.28, ugb_hz 1.433e+05, gm_db 19.63, peak_db -0.07485 |
| loop | iload=0.015 | pm_deg 80.03, ugb_hz 1.652e+05, gm_db 27.88, peak_db -0.03896 |
| loop | iload=0.025 | pm_deg 80.03, ugb_hz 2.084e+05, gm_db 25.94, peak_db -0.02291 |
| loop | iload=0.05 | pm_deg 79.56, ugb_hz 2.896e+05, gm_db 23.28, peak_db -0.065 |
| psr | iload=0.05 | psr_10k_db 54.96 |
| shb | - | imin_ua 1.514, imax_ua 3.992, knee_ma 11, start_us 1.703 |
| shutdown | temp 105 | ishdn_ua 0.2888 |
| step | - | undershoot_mv 45.43, overshoot_mv 38.41, vea_ring_mv 0.059, tail_peak_pct 105.4, tail_dip_pct 85.38 |

<!-- end of results -->

The tables above come from the whole `signoff run signoff/vesper-rail.toml` of this revision on
2026-12-25: 60.6 minutes on 8 cores (36.6 for the rows, 24.1 for the planted fault), verdict SIGNOFF
OPEN, with every run of every row giving a value; only model_undershoot, whose bench is not built, is open
(signoff/pending). Every figure above comes from schematic simulation of the xschem leaf cells with the kit's device
models, the estimated wire loads of spice/vr_ldo_open.spice and junction areas from the kit's device
subcircuits. Nothing is extracted yet, and the Python model is not built yet. Rows that are not met, and
parts of the specification that are not built, are listed with their reasons in signoff/pending.

## Design

| Block | What it does |
|---|---|
| vr_ea | NMOS pair (fb on the diode side) with a PMOS mirror in weak inversion |
| vr_shb | self-biased PTAT/R reference with start-up, I_min 1.5 uA at tt (1.07 uA at ss_cold), I_ada = I_load/5000 from one pass unit through a 270 kHz filter, a one-way I_dyn from 1.5 pF on vg that passes only the falling-gate current above a 0.375 uA threshold (MDK sinks 1.55 to 1.66 times MDC's current at rest), the I_max clamp (4 uA at tt, shaped against temperature, its gate line held by 8 pF and lifted on the enable edge by 2.7 pF), a quarter of I_ada into zc, and 1 uA for the buffer |
| vr_comp | R_Z of 0.33 MOhm rppd facing vea, C_Z 20 pF returned to vin, then 5.7 MOhm rhigh shunted by M_Z, a PMOS at vin whose gate is its replica's (zc), so R_Z falls smoothly from about 6 MOhm at no load to 0.36 MOhm at 50 mA |
| vr_buf | super source follower with a coupled class-AB push, pull-down capped while ss is high and released over a few microseconds |
| vr_pass | 5000 units of 4/0.45 um, one unit for isns, eight for isl |
| vr_fb | 100 rppd units of 5 kOhm (52 above fb, fbh two units above fb), Cff 0.1 pF, 0.25 MOhm bleed |
| vr_en | EN input with hysteresis, power-on reset, an arming timer instead of a latch (armed while it drains, 2 to 12 ms after enable, and released as its only DC state), 60 mA limit from vref over rppd, ramped away about 10 us after fbh passes vref, and a standing limit of about 9/8 I_ss from the 200 us timeout until fbh passes |
| vr_aw | anti-windup clamp: a replica of one pass unit near the no-load current holds vea within 0.2 to 0.3 V of its rest level after an unload, and the clamp's current, mirrored 1000 times, drains vout |

The bleed in vr_fb keeps 15 uA in the pass at no load. The loop is opened at the buffer input for its
bench, so the local loops through vg (the adaptive and dynamic bias paths) are inside the measured loop
gain. At tt the loop bench gave 68.6 to 80.2 degrees and at least 19.6 dB of gain margin from no load to 50 mA
(the whole signoff run above, schematic). vr_shb, vr_buf, vr_en and vr_fb are typed out by the gen_*.py
scripts beside them, so edit the script rather than the schematic. vr_aw is drawn by hand. While en is
low, switches hold every bias line and mirror node at its off rail.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vin | supply | 2.8 to 3.6 V |
| vout | output | 2.5 V, 0 to 50 mA, 1 uF and 10 mOhm to ground outside the IP |
| vref | input | 1.2 V reference, about 10 kOhm source; no DC current is drawn from it |
| en | input | enable, high from 1.2 V logic up to vin |
| gnd | supply | ground and substrate |

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Python 3 with its venv module, and
`signoff`, the sign-off command of this machine, which runs every bench at every
corner and judges each figure against the specification's limits. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
make installs the packages of requirements.txt into a virtual environment under build/venv and puts it
first on PATH, so `make sim` and `make check` need no other set-up.

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the load step and the DC bench at the typical corner |
| `make test` | the tests of the bench readers and of the operating-point scripts |
| `make check` | what CI runs: netlists, `signoff run` on each configuration in signoff/, the open items, and the measurement tests |

`make netlist` alone writes the leaf netlists to build/netlist from the xschem schematics. Two targets
run outside CI: `make crossing` runs each block's shortest bench at the crossing corners of
benches/crossing.toml (doc/crossing.md), and `make enable-mismatch` runs the enable benches with 30
mismatch samples at ff_hot and ss_cold and prints signoff's spread of each figure (doc/enable_mismatch.md).

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (one block a file) and xschemrc |
| spice/ | vr_core, vr_ldo_open and vr_ldo, hand-written |
| benches/ | ngspice testbenches; plain.inc, vr_ldo as a user's plain deck sets it up (bench op); start.inc and start.sh, which give every bench that starts in regulation its operating point, from ngspice's own op or, where that fails, from a start-up pass from rest; measure.py, which reads their results; crossing.toml, the crossing corners |
| signoff/ | the sign-off configuration, the copy of the locked limits, and pending |
| tests/ | tests of measure.py, start.inc and start.sh, with their cases; tests/faults/ holds the planted faults |
| doc/ | design review table, design failures, crossing runs, enable benches over mismatch, plots |
