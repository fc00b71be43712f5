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
| Loop phase margin at 0.1, 10 and 50 mA, drawn core extracted | at least 45 | deg | 79.79, 75.94, 78.48 | 74.2 | ff_hot iload=0.0001 | binding |
| Loop unity-gain bandwidth at 50 mA, least over corners and mismatch (target) | at least 150000 | Hz | - | 2.327e+05 | ss_cold iload=0.05 sample 8 | stretch |
| Loop unity-gain bandwidth at 50 mA, greatest over corners and mismatch (target) | at most 1.5e+06 | Hz | - | 3.027e+05 | ff_cold iload=0.05 sample 5 | stretch |
| Output undershoot, load step 1 to 50 mA with 300 ns edges | at most 60 | mV | 47.25 | 55.25 | ss_hot | binding |
| Output at 2.8 V input and 50 mA | at least 2.45 | V | 2.493 | 2.491 | ss_cold iload=0.05 vdd=2.8 | binding |
| Quiescent current from VIN at no load, typical corner | at most 40 | uA | 33.47 | 33.47 | tt | binding |
| Enable to output within 2% of final, 1 mA load | at most 100 | us | 58.02 | 75.55 | ss_cold | binding |
| Peak input current after enable, 1 mA load | at most 80 | mA | 60.24 | 67.46 | ff_cold | binding |
| Output error sigma from offset and divider mismatch, before trim | at most 8 | mV | - | 5.142 | ff_cold iload=0.01, sigma of 30 samples | binding |
| Power-supply rejection at 10 kHz and 50 mA | at least 40 | dB | 54.72 | 40.97 | ss_hot iload=0.05 | stretch |
| Input current with enable low, 105 C | at most 1 | uA | 0.2862 | 1.044 | ff_cold temp=105 | stretch |
| Output voltage at 10 mA, typical corner | at least 2.475, at most 2.525 | V | 2.495 | 2.495 | tt iload=0.01 | binding |
| Output voltage from 0.1 to 50 mA | at least 2.45, at most 2.55 | V | 2.497, 2.495, 2.494 | 2.491 | ss_cold iload=0.05 | binding |
| Gate buffer's own loop, small-step overshoot at the pass gate (23% is 45 degrees) | at most 23 | % | 1.302, 2.54, 2.289 | 4.522 | ff_cold iload=0.01 | binding |
| Model's undershoot against the transistors', 1 to 50 mA step | at most 15 | % | - | no judged value | signoff/pending | binding |
| Trim controller against its reference model, self-checking testbench in Icarus | at most 0 | - | - | no judged value | signoff/pending | binding |
| Outputs that are unknown after reset, in Icarus | at most 0 | - | - | no judged value | signoff/pending | binding |
| Setup slack of the routed trim controller, slow corner, 5% derate | at least 0 | ns | - | no judged value | signoff/pending | binding |
| Hold slack of the routed trim controller, slow corner, 5% derate | at least 0 | ns | - | no judged value | signoff/pending | binding |
| Setup slack of the routed trim controller, fast corner, 5% derate | at least 0 | ns | - | no judged value | signoff/pending | binding |
| Hold slack of the routed trim controller, fast corner, 5% derate | at least 0 | ns | - | no judged value | signoff/pending | binding |
| Violations left after detailed routing of the trim controller | at most 0 | - | - | no judged value | signoff/pending | binding |
| Enable into 50 Ohm reaches regulation (no hang) | at least 2.45 | V | 2.494 | 2.491 | ss_cold | binding |
| En low for 1 us under 50 mA, output back in regulation | at least 2.45, at most 2.55 | V | 2.494 | 2.491 | ss_cold | binding |
| Vin ramped from 0 in 10 us with en high, peak input current | at most 80 | mA | 60.24 | 68.14 | ff_cold | binding |
| Re-enable at 1 mA with the output still near 2.43 V, peak input current | at most 80 | mA | 17.15 | 32.92 | ff_cold | binding |
| Loop phase margin between 0.3 and 5 mA, where R_Z falls with the load | at least 45 | deg | 79.63, 78.5, 77.37, 77.19 | 75.66 | ff_hot iload=0.005 | binding |
| Loop phase margin at no load and near the clamp's onset | at least 45 | deg | 68.73, 79.27, 79.17 | 56.91 | ff_hot iload=0 | binding |
| Bias reference and I_B up after en_i rises | at most 5 | us | 2.66 | 3.636 | ss_hot | binding |
| Ring after each 1 us hold kick (10% of iload and at least 1 mA drawn, and 1 mA driven at 0 to 1 mA), peak to peak in the last third over the first | at most 0.5 | - | 5.035e-05, 9.704e-08, 1e-07, 1.071e-07, 0, 8.419e-08, 0, 1.195e-08, 0 | 0.001298 | ss_hot iload=0 | binding |
| Loop gain margin above the crossover, opened at the buffer input | at least 10 | dB | 35.57, 35.67, 29.49, 24.54, 22.7, 22.1, 27.19, 27.92, 27.18, 26.77, 25.9, 23.07 | 16.41 | ff_hot iload=0.015 | binding |
| Loop gain margin at 1 and 3 mA over 8 mismatch samples | at least 10 | dB | - | 18.76 | ff_hot iload=0.003 sample 4 | binding |
| Loop phase margin at 18 and 20 mA, where the clamp takes over | at least 45 | deg | 79.26, 79.25 | 72.9 | ff_hot iload=0.018 | binding |
| Loop gain margin at 10 mA | at least 10 | dB | 27.19 | 17.08 | ff_hot iload=0.01 | binding |
| Pair tail's peak through the 1 to 50 mA step, against its settled level at 50 mA | at most 110 | % | 105.8 | 107.6 | ff_cold | binding |
| Pair tail's least value through the step, against its settled level at 1 mA | at least 75 | % | 85.39 | 79.94 | ss_cold | binding |
| Gate buffer's own loop with the soft start armed, small-step overshoot at the pass gate (23% is 45 degrees) | at most 23 | % | 5.526, 7.081, 6.792 | 9.35 | ff_cold iload=0.01 | binding |
| Output at the end of the enable run from the disabled state, 1 mA load | at least 2.45, at most 2.55 | V | 2.496 | 2.494 | ss_cold | binding |
| Output at the end of the re-enable run at 1 mA | at least 2.45, at most 2.55 | V | 2.496 | 2.495 | ss_cold | binding |
| Output at the end of the vin ramp from 0 with en high | at least 2.45, at most 2.55 | V | 2.496 | 2.495 | ss_cold | binding |
| Ring left after each hold kick, peak to peak of vout in the last third of its window less the drift | at most 0.05 | mV | 2.858e-05, 9.996e-08, 9.993e-08, 9.997e-08, 1.776e-12, 1e-07, 1.776e-12, 2.665e-12, 3.109e-12 | 0.0005659 | ss_hot iload=0 | binding |
| Plain deck, ngspice's own op at 0 to 50 mA, both tolerance sets | at least 2.45, at most 2.55 | V | - | no judged value | signoff/pending | binding |
| Plain deck, least vout of a DC load sweep from 0 to 50 mA in 0.5 mA steps | at least 2.45 | V | 2.494, 2.494 | 2.491 | ss_cold iload=0 sweep=1 tight=0 | binding |
| Plain deck, greatest vout of a DC load sweep from 0 to 50 mA in 0.5 mA steps | at most 2.55 | V | 2.498, 2.498 | 2.499 | ff_hot iload=0 sweep=1 tight=0 | binding |
| Output's least value through a 0 to 50 mA wake-up after 1 ms at no load, 300 ns edges | at least 2.45 | V | - | no judged value | signoff/pending | binding |
| Enable into a 50 mA sink that falls as 10 Ohm below 0.5 V, peak input current | at most 80 | mA | 62.31 | 68.75 | ff_cold | binding |
| Enable into a 50 mA sink that falls as 10 Ohm below 0.5 V, output at the end of the run | at least 2.45, at most 2.55 | V | 2.494 | 2.491 | ss_cold | binding |
| Enable into a 50 mA sink that falls as 10 Ohm below 0.5 V, output within 2% of final | at most 1000 | us | 244 | 532.5 | ss_hot | binding |
| En low for 10 us under a 50 mA sink that falls as 10 Ohm below 0.5 V, peak input current after the second edge | at most 80 | mA | 60.9 | 67.9 | ff_cold | binding |
| En low for 10 us under a 50 mA sink that falls as 10 Ohm below 0.5 V, output at the end of the run | at least 2.45, at most 2.55 | V | 2.494 | 2.491 | ss_cold | binding |
| En low for 10 us under a 50 mA sink that falls as 10 Ohm below 0.5 V, output within 2% of final after the second edge | at most 1000 | us | 129.3 | 363.4 | ss_hot | binding |

Source: simulation of vr_core extracted from its layout, with the other blocks as schematics, whole signoff run of commit 4299211. Worst is over every corner, load and mismatch sample that the row names.

| Bench | Condition | Figures at tt |
|---|---|---|
| buffer | iload=0.0001 | overshoot_pct 1.302, armed_overshoot_pct 5.526 |
| buffer | iload=0.01 | overshoot_pct 2.54, armed_overshoot_pct 7.081 |
| buffer | iload=0.05 | overshoot_pct 2.289, armed_overshoot_pct 6.792 |
| dc | iload=0.0001 | vout_v 2.497, vout_mv 2497 |
| dc | iload=0.01 | vout_v 2.495, vout_mv 2495 |
| dc | iload=0.05 | vout_v 2.494, vout_mv 2494 |
| dc | iload=0.05 vdd 2.8 | vout_v 2.493, vout_mv 2493 |
| enable | - | settle_us 58.02, inrush_ma 60.24, vout_end_v 2.496, vea_ring_mv 0.03883 |
| enable_50ma | - | settle_us 110.1, inrush_ma 60.07, vout_end_v 2.494, vea_ring_mv 0 |
| enable_glitch | - | settle_us 52.58, inrush_ma 59.81, vout_end_v 2.494, vea_ring_mv 0 |
| enable_reen | - | settle_us 11.43, inrush_ma 17.15, vout_end_v 2.496, vea_ring_mv 0.0001373 |
| enable_sink | - | settle_us 244, inrush_ma 62.31, vout_end_v 2.494, vea_ring_mv 1e-07 |
| enable_sink_reen | - | settle_us 129.3, inrush_ma 60.9, vout_end_v 2.494, vea_ring_mv 1e-07 |
| enable_vinramp | - | settle_us 79.38, inrush_ma 60.24, vout_end_v 2.496, vea_ring_mv 0.07379 |
| hold | iload=0 | ring_decay 5.035e-05, ring_late_mv 2.858e-05, zc_edges 0, zc_pp_mv 59.37 |
| hold | iload=0.0003 | ring_decay 9.704e-08, ring_late_mv 9.996e-08, zc_edges 0, zc_pp_mv 29.09 |
| hold | iload=0.001 | ring_decay 1e-07, ring_late_mv 9.993e-08, zc_edges 0, zc_pp_mv 15.75 |
| hold | iload=0.003 | ring_decay 1.071e-07, ring_late_mv 9.997e-08, zc_edges 0, zc_pp_mv 4.324 |
| hold | iload=0.01 | ring_decay 0, ring_late_mv 1.776e-12, zc_edges 0, zc_pp_mv 2.662 |
| hold | iload=0.018 | ring_decay 8.419e-08, ring_late_mv 1e-07, zc_edges 0, zc_pp_mv 3.302 |
| hold | iload=0.02 | ring_decay 0, ring_late_mv 1.776e-12, zc_edges 0, zc_pp_mv 3.458 |
| hold | iload=0.025 | ring_decay 1.195e-08, ring_late_mv 2.665e-12, zc_edges 0, zc_pp_mv 3.819 |
| hold | iload=0.05 | ring_decay 0, ring_late_mv 3.109e-12, zc_edges 0, zc_pp_mv 5.224 |
| iq | - | iq_ua 33.47 |
| loop | iload=0 | pm_deg 68.73, ugb_hz 2387, gm_db 35.57, peak_db -0.05139 |
| loop | iload=0.0001 | pm_deg 79.79, ugb_hz 1.24e+04, gm_db 35.67, peak_db -0.02928 |
| loop | iload=0.0003 | pm_deg 79.63, ugb_hz 2.309e+04, gm_db 29.49, peak_db -0.03197 |
| loop | iload=0.001 | pm_deg 78.5, ugb_hz 3.912e+04, gm_db 24.54, peak_db -0.05245 |
| loop | iload=0.003 | pm_deg 77.37, ugb_hz 6.437e+04, gm_db 22.7, peak_db -0.0256 |
| loop | iload=0.005 | pm_deg 77.19, ugb_hz 8.66e+04, gm_db 22.1, peak_db -0.04844 |
| loop | iload=0.01 | pm_deg 75.94, ugb_hz 1.423e+05, gm_db 27.19, peak_db -0.03307 |
| loop | iload=0.015 | pm_deg 79.27, ugb_hz 1.647e+05, gm_db 27.92, peak_db -0.06538 |
| loop | iload=0.018 | pm_deg 79.26, ugb_hz 1.787e+05, gm_db 27.18, peak_db -0.06042 |
| loop | iload=0.02 | pm_deg 79.25, ugb_hz 1.874e+05, gm_db 26.77, peak_db -0.04559 |
| loop | iload=0.025 | pm_deg 79.17, ugb_hz 2.077e+05, gm_db 25.9, peak_db -0.05277 |
| loop | iload=0.05 | pm_deg 78.48, ugb_hz 2.884e+05, gm_db 23.07, peak_db -0.1001 |
| op | iload=0.0001 tight 0 | vout_v 2.497 |
| op | iload=0.0001 tight 1 | vout_v 2.497 |
| op | iload=0.003 tight 0 | vout_v 2.496 |
| op | iload=0.003 tight 1 | vout_v 2.496 |
| op | iload=0.01 tight 0 | vout_v 2.495 |
| op | iload=0.01 tight 1 | vout_v 2.495 |
| op | iload=0.05 tight 0 | vout_v 2.494 |
| op | iload=0.05 tight 1 | vout_v 2.494 |
| op | iload=0 sweep 1 tight 0 | vout_v 2.498, vout_min_v 2.494, vout_max_v 2.498 |
| op | iload=0 sweep 1 tight 1 | vout_v 2.498, vout_min_v 2.494, vout_max_v 2.498 |
| op | iload=0 tight 0 | vout_v 2.498 |
| op | iload=0 tight 1 | vout_v 2.498 |
| psr | iload=0.05 | psr_10k_db 54.72 |
| shb | - | imin_ua 1.511, imax_ua 3.981, knee_ma 11, start_us 2.66 |
| shutdown | temp 105 | ishdn_ua 0.2862 |
| step | - | undershoot_mv 47.25, overshoot_mv 37.65, vea_ring_mv 0.1093, tail_peak_pct 105.8, tail_dip_pct 85.39 |
| step_rest | - | vout_min_v 2.433, undershoot_mv 63.46, overshoot_mv 42.6, drain_peak_ma 0.1441 |

<!-- end of results -->

The tables above come from the whole `signoff run signoff/vesper-rail.toml` of commit 4299211 on
2026-12-25, run by .ci/run on a clean clone: 483 bench runs and the planted fault's rerun of
gain_margin_10ma, 22.8 minutes on 8 cores (24.1 for the whole of .ci/run, with signoff/vr_core.toml),
verdict SIGNOFF OPEN. vr_core is simulated from its extraction (see Layout) and every other block from
its xschem schematic, with the kit's device models, the estimated wire loads between the blocks of
spice/vr_ldo_open.spice and junction areas from the kit's device subcircuits. The open rows are the
ones that signoff/pending lists: op_vout, whose plain deck at ff_hot and 50 mA does not converge on the
extracted core, step_rest_vout_min, which has no value at ff_hot for the same reason, and the rows of
parts not built yet. The Python model is not built yet.

Every bench that starts in regulation or disabled takes its operating point from ngspice's own op, as
a plain deck would, and in that run 392 of the 393 converged in the state that their deck names; the
start of step_rest at ff_hot did not. Where op fails, benches/start.sh says so in start.txt and the
run gives no value.

## Design

| Block | What it does |
|---|---|
| vr_ea | NMOS pair (fb on the diode side) with a PMOS mirror in weak inversion |
| vr_shb | self-biased PTAT/R reference with start-up, I_min 1.5 uA at tt (1.07 uA at ss_cold), I_ada = I_load/5000 from one pass unit through a 270 kHz filter, a one-way I_dyn from 1.5 pF on vg that passes only the falling-gate current above a 0.375 uA threshold (MDK sinks 1.55 to 1.66 times MDC's current at rest), the I_max clamp (4 uA at tt, shaped against temperature, its gate line held by 8 pF and lifted on the enable edge by 2.7 pF), a quarter of I_ada into zc, and 1 uA for the buffer |
| vr_comp | R_Z of 0.33 MOhm rppd facing vea, C_Z 20 pF returned to vin, then 5.7 MOhm rhigh shunted by M_Z, a PMOS at vin whose gate is its replica's (zc), so R_Z falls smoothly from about 6 MOhm at no load to 0.36 MOhm at 50 mA |
| vr_buf | super source follower with a coupled class-AB push, pull-down capped while ss is high and released over a few microseconds |
| vr_pass | 5000 units of 4/0.45 um, one unit for isns, eight for isl |
| vr_fb | 100 rppd units of 5 kOhm (52 above fb, fbh two units above fb), Cff 0.1 pF, 0.25 MOhm bleed |
| vr_en | EN input with hysteresis, power-on reset, an arming timer instead of a latch (armed after enable while it drains, which takes at least 2 ms, and longer than 12 ms at ss_cold; released as its only DC state), 60 mA limit from vref over rppd, ramped away about 10 us after fbh passes vref, and a standing limit of about 9/8 I_ss from the 200 us timeout until fbh passes. A load that keeps drawing most of 50 mA with vout below about 0.2 V fails to start at the typical and slow corners: vout stays near 0 V until the arming timer ends the soft start, and the input current then rises far above 80 mA. |
| vr_aw | anti-windup clamp: a replica of one pass unit near the no-load current holds vea within 0.2 to 0.3 V of its rest level after an unload, and the clamp's current, above 30 to 60 nA that a 10 MOhm resistor on the mirror node takes, is mirrored 1000 times to drain vout |

The bleed in vr_fb keeps 15 uA in the pass at no load. The loop is opened at the buffer input for its
bench, so the local loops through vg (the adaptive and dynamic bias paths) are inside the measured loop
gain. At tt the loop bench gave 68.7 to 79.8 degrees and at least 22.1 dB of gain margin from no load to 50 mA
(the whole signoff run above, vr_core extracted). Every leaf is a schematic drawn in xschem, with each size's
reason beside its device, except vr_fb, a regular string that gen_vr_fb.py writes, so edit that script
rather than vr_fb.sch. While en is low, switches hold every bias line and mirror node at its off rail.

## Layout

![vr_core layout](doc/vr_core_layout.png)

vr_core, the error amplifier with its shaped-hybrid bias, is the one drawn block. layout/vr_core.tcl
places the kit's sg13_hv devices, rppd and rhigh strips and cap_cmim units with Magic's own generators
of the kit, and routes them itself. `make layout` runs it in Magic and adds the EXTBlock and nSD layers
that Magic leaves out of resistors (layout/resistor_layers.py), giving build/gds/vr_core.gds. The core
is 405 by 151 um.

| Part | How it is drawn |
|---|---|
| Rows | Five rows of devices from the bottom: the clamp sinks, the nb mirror, the small NMOS, the pb mirror and the PMOS copies, with the 400 um start-up pull-up along the bottom edge. Each row sits in a ring of substrate or n-well taps. |
| Matching | The input pair is an ABBA quad with a dummy at each end, as is its PMOS mirror. MNC0 sits between MNC1-4 and MNC5-8, the pb mirror interleaves MPC1-4 with MPF1-4 about one centre, the clamp sinks are centred on MX, the tail cascode has MCH between MTAIL1 and MTAIL2, and the sum copies interleave MSUM1-4 with MHYB1-2. Each of these groups has dummies at its ends. |
| Resistors | RSHAPE1-16 and RCORE are drawn as halves of 131.75 um in one bank, RCORE in its middle, with two dummies at each end. RF is six rhigh strips of 112.83 um. LVS merges the series strips. |
| Capacitors | Units of at most 30 um, the generator's limit, on a shared Metal5 bottom plate: CNMAX six of 29.8 um, CKMAX three of 24.8 um, CDYN two of 22.6 um, CF and CKICK one each. |
| Routing | Source and drain leave a row downwards on Metal2 and gates upwards, each net runs along its channel on Metal3, and Metal4 spines join the channels. The pair's nets (mirror, vea, tail) and start keep their spines beside their devices. |

signoff/vr_core.toml signs off the core alone. It passes the kit's DRC deck with no error and LVS with
a match, and its bench, benches/shb.sp, drives the core with the pair's fb side held off, so that the
whole tail current flows from the vea source. Every bench of signoff/vesper-rail.toml simulates the
core's extraction in place of vr_ea and vr_shb: Magic's netlist through `signoff extract`, capacitance
only, with each resistor strip's body folded onto the strip's ends by layout/fold_bodies.py
(`make extracted`). Magic leaves each body as a node that only capacitors reach, held to ground by
1e15 Ohm only, which lies under ngspice's pivot tolerance.

On the extracted core, ngspice's own op of a plain deck does not converge at ff_hot and 50 mA with gear
and reltol 1e-4, and neither does the start of step_rest at ff_hot, which also begins at 50 mA. The
schematic core converges in both. The four forms of the extraction that were tried each left one to
four of the run's 453 operating points without a solution, and the plain deck at ff_hot and 50 mA
converges on the same netlist once its capacitors, which carry no current in an operating point, are
left out (doc/failures.md). If your
plain deck of vr_ldo fails at that corner, use the schematic core there, which converged in every case.

The core-alone rows of signoff/vr_core.toml, from the same CI run (extracted layout):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Pair tail with no sense current (I_min) | 0.8 to 2.5 uA | 1.51 | 1.06 | 2.14 |
| Pair tail at the sense current of a 50 mA load, held by the clamp (I_max) | 2 to 8 uA | 3.98 | 2.30 | 6.34 |
| Pair tail up after en_i rises | at most 5 us | 2.66 | 3.38 | 2.44 |

layout/kit_rules.py measures two of the kit's rules on the GDS: every part of an N+ area outside a
well within 20 um of a substrate tie (LU.b), and the wider spaces beside wide metal (M1.e and M1.f,
M2.e to M5.f, TM2.bR). `make check` runs it before signoff. On vr_core the worst LU.b distance is
11.4 um and the least Metal1 space beside a wide line is 0.40 um. The kit's deck, which signoff's drc
runs, passed a copy of vr_core without the nb row's ring (32 um) and small layouts with wide-metal
spaces under the rule, so this script stands in for those rules (signoff/pending, kit_deck_rules).

The core's drawing moves the rows below most. The schematic figures come from the whole run of
commit 67bed7a and the extracted ones from the whole run named under Results, both worst over the five
corners and, where a row takes them, its mismatch samples.

| Row | Schematic | Extracted | Difference |
|---|---|---|---|
| Phase margin at 0.1 mA, least | 74.44 deg (ff_hot) | 74.20 deg (ff_hot) | -0.24 deg |
| Phase margin at 10 mA, least | 76.38 deg (ff_hot) | 75.58 deg (ff_hot) | -0.80 deg |
| Phase margin at 50 mA, least | 78.58 deg (ff_hot) | 77.58 deg (ff_hot) | -1.00 deg |
| Phase margin at tt, 0.1, 10 and 50 mA | 80.17, 77.23, 79.52 deg | 79.79, 75.94, 78.48 deg | -0.4 to -1.3 deg |
| Bandwidth at 50 mA over corners and 8 samples | 237.1 to 312.3 kHz, spread 1.32 | 232.7 to 302.7 kHz, spread 1.30 | 2 to 3% lower |
| Output error sigma, 30 samples at 10 mA | 6.26 mV | 5.14 mV | -1.12 mV |
| Undershoot, 1 to 50 mA | 45.87 mV at tt, 53.27 mV at ss_hot | 47.25 mV at tt, 55.25 mV at ss_hot | +1.0 to +2.0 mV |
| Bias start after en_i | 2.69 us at ss_hot | 3.64 us at ss_hot | +0.94 us |

The pair and its mirror are drawn as parallel halves, whose mismatch the samples draw afresh, and a
sigma from 30 samples is known only to about 13%, so the lower output error lies within the sampling
spread of two such estimates and is not credited to the drawing. The bias starts later because of the wiring on its start-up and
bias lines (doc/failures.md, "Drawing vr_core").

Two layout faults are planted in vr_core.toml: a Metal3 track drawn 0.2 um from its neighbour, which
the DRC deck catches, and the nb row's substrate ring left out, which layout/kit_rules.py catches.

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
| `make layout` | builds vr_core's GDS from layout/vr_core.tcl |
| `make extracted` | extracts vr_core through signoff and folds its resistor bodies, for the benches |
| `make kit-rules` | measures LU.b and the wide-metal spaces on vr_core's GDS |
| `make check` | what CI runs: netlists, the layout and its rule measure, `signoff run` on each configuration in signoff/, the open items, and the tests |

`make netlist` alone writes the leaf netlists to build/netlist from the xschem schematics. Two targets
run outside CI: `make crossing` runs each block's shortest bench at the crossing corners of
benches/crossing.toml (doc/crossing.md), and `make enable-mismatch` runs the enable benches with 30
mismatch samples at ff_hot and ss_cold and prints signoff's spread of each figure (doc/enable_mismatch.md).

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (one block a file) and xschemrc |
| spice/ | vr_core, vr_ldo_open and vr_ldo, hand-written |
| layout/ | vr_core's Magic script, the resistor-layer pass, the fold of resistor bodies in its extraction, and the kit-rule measure |
| benches/ | ngspice testbenches; plain.inc, vr_ldo as a user's plain deck sets it up (bench op); start.inc and start.sh, which give every bench that starts in regulation or disabled its operating point from ngspice's own op, and fail the run where that op fails or lands outside the deck's state; measure.py, which reads their results; step.py, which finds the pair's tail sinks in the netlist that signoff hands over and runs the step bench; crossing.toml, the crossing corners |
| signoff/ | the sign-off configurations of the regulator and of the drawn core, the copy of the locked limits, and pending |
| tests/ | tests of measure.py, step.py, start.inc, start.sh, fold_bodies.py and kit_rules.py, with their cases; tests/faults/ holds the planted faults |
| doc/ | design review table, design failures, crossing runs, enable benches over mismatch, plots |
