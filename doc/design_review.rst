Design review
=============

The plan was reviewed before design work began, by reading and hand calculation against the
specification. Each failing case below was fixed in the plan, and the table names the row or run
of signoff/vesper-rail.toml that covers it. A covering row that is not met yet is listed in
signoff/pending with its reason. Rows T1 to T9 come from simulating the first cut, U1 to U5 from
reading the revised plan, V1 to V13 from running the revision as a user would, W1 to W5 from
reading the plan that followed, and X1, a limitation kept as it is, from start-up under a
current-source load.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ff_hot, en edge at 1 mA: the amplifier rails vea, the buffer pulls vg down at over 1 V/us and
       the limiter acting through vea is too slow, so the pass peaks at 100 to 170 mA.
     - serious
     - While soft start is armed (ss), vr_buf caps its pull-down at a few microamps, so the limiter
       holds the pass from its first microamp.
     - row enable_inrush (bench enable) at every corner
   * - R2
     - I_ss taken from the PTAT/R reference spreads 2x. At ss_cold, enabling into 50 mA holds vout
       near 1.75 V and the limit never releases.
     - serious
     - I_ss comes from vref over an rppd resistor in vr_en, and the limit is released 200 us after
       arming in any case.
     - rows enable_settle, enable_inrush, enable_into_50ma (bench enable_50ma) and en_glitch_50ma
       (bench enable_glitch)
   * - R3
     - ss_cold, 10 mA: R_Z + M_Z near 1 MOhm with 0.1 pF at vea puts the vea pole on the crossover,
       about 43 degrees at 10 mA and 37 at 15 mA.
     - serious
     - R_Z + M_Z at most 0.5 MOhm from 10 mA up, vea capacitance at most 0.15 pF, design runs at
       15 and 25 mA.
     - row phase_margin at 10 mA; row pm_design_loads (loop at 0, 15 and 25 mA)
   * - R4
     - ss_cold, 50 mA: Cff lifts beta toward 1 and doubles the crossover, while the gate pole was
       placed for the table's crossover, about 41 degrees.
     - serious
     - Pole budgets use the crossover with Cff's beta, and the 80 pF gate budget counts every
       capacitance on vg. Cff (0.1 pF) keeps its pair above 6 MHz.
     - row phase_margin at 50 mA; row buffer_overshoot
   * - R5
     - 50 mA, ss_hot against ff_cold: pass gm spread, Cff straddling the crossover and mismatch give
       a bandwidth spread of 2.1 to 2.4.
     - serious
     - Cff's pair stays three times clear of the crossover, and I_max's temperature coefficient
       cancels the pass's mobility.
     - goal ugb_50ma_spread (rows ugb_50ma_low and ugb_50ma_high, 8 samples at every corner)
   * - R6
     - ff_hot, end of soft start: a class-A pull-up of 8 uA lifts the gate too slowly, vout
       overshoots about 70 mV and settles in about 110 us.
     - moderate
     - vr_buf has a class-AB pull-up of at least 50 uA while vg rises.
     - row enable_settle at every corner
   * - R7
     - The dynamic branch was sized for 20 uA (about 17 pF on vg), while the clamp passes less than
       3 uA of it.
     - moderate
     - C_dyn is sized for the clamp's headroom and counted on vg.
     - row undershoot; row phase_margin at 50 mA
   * - R8
     - A one-unit limiter sense device gives 2.6 to 4.2% current sigma, so I_ss at 3 sigma leaves
       its window.
     - moderate
     - isl is eight units of the pass array.
     - mismatch sweep of the enable bench at ff_hot and ss_cold (not built yet, listed in
       signoff/pending)
   * - R9
     - M_Z as the only high resistance carries 5 to 35 nA near threshold, so vea leaves C_Z behind
       for 25 to 50 us after a step.
     - moderate
     - The high resistance is a kit resistor (rhigh) and M_Z a strong-inversion shunt across part
       of it.
     - benches step and enable report vea_ring_mv
   * - R10
     - vin ramps 0 to 3.3 V in 10 us with en high, the latch wakes released and vout follows vin
       at about 330 mA.
     - moderate
     - A power-on reset from vin arms the soft start, which is the latch's wake-up state.
     - row vin_ramp_inrush (bench enable_vinramp)
   * - R11
     - An idle-current bench that starts from an en edge at no load needs milliseconds to drain
       the end-of-ramp overshoot through the divider.
     - note
     - Benches that start in regulation start with the soft start released.
     - bench iq
   * - S1
     - Re-enabling at 1 mA with vout still at 2.43 V: fbh is already above vref, so the release
       count starts at once and the limit can let go before the pass conducts.
     - serious
     - No release earlier than about 40 us after arming.
     - row reenable_inrush (bench enable_reen)
   * - S2
     - No loop run between 0.1 and 10 mA. With M_Z still off at 3 mA, the vea pole falls near the
       crossover and the margin drops to about 15 degrees.
     - serious
     - Loop runs at 0.3, 1, 3 and 5 mA at every corner, held to 45 degrees.
     - row pm_midload
   * - S3
     - The buffer bench in the closed loop has no final level: the main loop returns vg to its
       start, so overshoot against the final change is meaningless.
     - moderate
     - The buffer bench holds the buffer's input (vea) at its operating point, so neither the main
       loop nor the adaptive-bias loop acts, and overshoot is taken against vg's new level. Holding
       fbi alone was tried first: the adaptive-bias loop (vg, isns, tail, vea) then stayed closed, and
       vg wandered by tens of millivolts at 10 mA before the step.
     - row buffer_overshoot (bench buffer)
   * - T1
     - tt, 3 mA, constant supply and load: the first cut oscillates at 1.6 MHz (2.4 MHz at ss_cold), because C_dyn couples vg into the bias both ways.
     - serious
     - I_dyn is one way: a threshold of 1.25 times the sense diode's rest current holds the branch open in small signal.
     - rows hold_ring (bench hold, 0 to 50 mA) and gain_margin (bench loop), every corner
   * - T2
     - The loop bench opened at the divider and swept 20 points a decade, so it missed the local loops through vg and stepped over their resonance.
     - serious
     - The loop opens at the buffer input (vr_ldo_open ports vea and bufin), 200 points a decade, and measure.py refuses a sweep whose phase moves more than 10 degrees between points where the gain is above 0.1. The gain margin is printed.
     - row gain_margin at every load of the phase-margin rows; fault adaptive_filter_bypassed
   * - T3
     - Armed soft start at tt: a limit cycle with zc rail to rail, T1 in large signal.
     - serious
     - As T1, and zc is no longer a comparator: it is the gate of M_Z's replica, fed from a quarter of I_ada.
     - benches enable and enable_reen report vea_ring_mv; row hold_ring
   * - T4
     - Load step at tt: the tail falls to 0.17 uA and peaks at 8.35 uA.
     - serious
     - One-way I_dyn on top of I_min + I_ada, with the clamp at I_max.
     - rows tail_dip and tail_peak (bench step)
   * - T5
     - The buffer bench stepped a current into vg and read 0.007 % for any buffer.
     - serious
     - Block bench of vr_buf with vr_pass, vr_shb and the gate route, its input held by a bench servo and stepped by 0.5 mV both ways with 2 ns edges, released and armed.
     - rows buffer_overshoot and buffer_overshoot_armed
   * - T6
     - PSR at 10 kHz and 50 mA was 22 dB, because C_Z to ground held vea still while vin moved.
     - serious
     - C_Z returns to vin.
     - row psr_10k (54.8 dB at tt)
   * - T7
     - Eight binding rows had no judged value: a partial node set and the fallback's supply ramp.
     - serious
     - No partial node sets: each deck first starts the regulator from rest by backward Euler (benches/start.inc), writes a complete node set from that state and takes its operating point by Newton in a second pass; the fallback's stop is 420 us with a 20 us ramp, a run whose operating point came from the fallback is refused, keepers on vr_en's idle nodes.
     - every row judged in every run of the whole signoff run of 2026-12-25 (no run without a value); tests/test_start.py
   * - T8
     - Quiescent current 31.6 uA, with 17.7 uA in the bias block at 50 mA.
     - moderate
     - The zc comparator and its copy of I_hyb are gone. Further margin work is open.
     - row iq
   * - T9
     - The sense unit's drain runs at 2.4 to 2.8 V against the pass's 0.8 V, so I_ada is 7 to 28 % high.
     - moderate
     - Not fixed yet. R_Z now follows I_ada continuously, so the error moves R_Z rather than a switch point.
     - bench shb; loop rows
   * - U1
     - A zc comparator with hysteresis leaves a load band with two states of M_Z.
     - serious
     - zc is continuous in I_ada, so there is no switching load and no second state to run.
     - rows pm_midload and hold_ring
   * - U2
     - rppd of 3 MOhm carries about 0.27 pF at each end.
     - moderate
     - R1 (0.33 MOhm rppd) faces vea. The high section (rhigh) sits behind C_Z at vin.
     - loop rows
   * - U3
     - A hold run that starts at a true operating point sees nothing.
     - serious
     - The hold bench kicks the load by 10 % for 1 us, runs 0.3 to 2 ms and judges the decay of the ring from the first to the last third.
     - row hold_ring
   * - U4
     - Armed, any falling step above about 2 mV slews and reads 0 %.
     - serious
     - 0.5 mV steps with 2 ns edges, level taken at least 1 us after each edge.
     - rows buffer_overshoot and buffer_overshoot_armed
   * - U5
     - A one-way I_dyn still lifts the tail past I_max on a falling gate.
     - moderate
     - I_dyn enters before the clamp. The clamp gates' kick into nmax, which lifted the tail 13 to 19 % over its clamped level, is held by 8 pF on nmax (doc/failures.md, attempt 3).
     - row tail_peak
   * - V1
     - ss_cold, 50 mA to 0, 1 ms at rest, then 0 to 50 mA: the loop winds vea up to 2.77 V and the wake-up pulls vout to 2.401 V.
     - serious
     - vr_aw: a replica of one pass unit sets a clamp on vea near the no-load gate, and the clamp's current drains vout through a 1:1000 mirror. vea now rises 0.19 to 0.29 V, not 1.3 V. The row is not met yet (2.422 V at ss_cold), because a 0 to 50 mA step from rest undershoots 72 mV there even without wind-up.
     - row step_rest_vout_min (bench step_rest), pending with its figures
   * - V2
     - Enable into a 50 mA current sink: the timeout releases with vout at 1.73 V and the input current steps to 256 mA at tt.
     - serious
     - vr_en has no latch. The limit ramps away about 10 us after fbh passes vref, and at the 200 us timeout it ramps to a standing limit of about 9/8 I_ss, held until fbh passes vref.
     - rows enable_sink_inrush, enable_sink_end, enable_sink_settle and the same for enable_sink_reen, every corner
   * - V3
     - A plain deck at tt and 3 mA with gear and reltol=1e-4 takes ngspice's 10 us snapshot as its operating point.
     - serious
     - Switches hold every bias line and mirror node of vr_shb, vr_ea, vr_buf, vr_en and vr_aw while disabled, vr_en has one DC state with en high, and no bench uses rshunt. A 10 MOhm resistor holds vr_aw's mirror node, whose picoampere idle current left it at the mercy of gmin stepping. The plain op converges in all 50 cases with a current sink, all 50 with a resistor and all 84 at the other supply end, and the load sweep runs without a fallback at every corner. Every bench starts from ngspice's own op, and a failed op fails the run. The start-up pass is gone.
     - rows op_vout, op_sweep_min and op_sweep_max (bench op); tests/test_start.py
   * - V4
     - The enable reader settles against the output's own last sample, so a dead or hung output passes.
     - serious
     - Settling is judged against 2.45 to 2.55 V, a run that never enters the band fails, and the shb reader refuses a bias that never rises.
     - rows enable_end, enable_reen_end, enable_vinramp_end; tests/test_readers.py
   * - V5
     - MDK sinks only 20% over MDC's current, near 4 sigma.
     - moderate
     - MDS and MDC at 4/4 um, MDK at 1.75 units: 55 to 66% at the five corners (doc/failures.md).
     - row gain_margin_samples (8 samples at 1 and 3 mA, ss_cold and ff_hot)
   * - V6
     - The clamp takes over at 18.5 mA at ff_hot, where no loop or hold load runs.
     - moderate
     - Loop and hold loads at 18 and 20 mA.
     - rows pm_clamp_onset, gain_margin, hold_ring and hold_ring_late
   * - V7
     - The whole signoff run takes 60.6 min, 18.4 of them in one oscillating faulted run.
     - moderate
     - Benches from a plain op, the fault aimed at one load of the loop.
     - whole signoff run time in the README; row gain_margin_10ma for the fault
   * - V8
     - hold_ring passes a sustained 2.4 MHz ring of 0.5 mV.
     - minor
     - A floor of 0.05 mV on the ring left in the last third of each window.
     - row hold_ring_late; tests/test_readers.py
   * - V9
     - shutdown_current misses its stretch row and is not listed.
     - minor
     - Listed with its figure.
     - signoff/pending
   * - V10
     - Eight bench readers have no test with a known answer or a broken input.
     - minor
     - Tests for every reader.
     - tests/test_readers.py, tests/test_measure.py, tests/test_buffer.py, tests/test_step_rest.py
   * - V11
     - Size comments disagree with the devices.
     - minor
     - Corrected in vr_ea.sch and in vr_en, vr_shb and vr_buf, which are now drawn in xschem for reading with each size's reason beside its device. Their generators are deleted.
     - netlists of the drawn leaves compared device by device with those of the generators (0 differences), then read against their reasons
   * - V12
     - .ci/run installs packages with the first python3 on PATH, which may refuse pip.
     - minor
     - make builds a virtual environment under build/ and puts it first on PATH.
     - .ci/run on a clean clone
   * - V13
     - en low for 20 us under 50 Ohm costs 121 us of regulation; a supply dip gives 352 mA on recovery.
     - note
     - To be stated in the datasheet.
     - datasheet (signoff/pending)
   * - W1
     - vdd_d absent: the level shifters can pick any tap.
     - serious
     - A vin-domain detector of vdd_d forces the code-0 side. Not built yet.
     - bench op with vdd_d at 0 (signoff/pending, trim)
   * - W2
     - The trim step was 1/16 unit, 3.26 mV, not 1.56 mV.
     - serious
     - 32 segments of 1/32 unit, 1.63 mV steps. Not built yet.
     - bench trim (signoff/pending, trim)
   * - W3
     - I_ss at 51 mA into a 50 mA sink leaves Cout near 0.19 V at the timeout, and any full release then draws 130 to 210 mA.
     - serious
     - Standing limit at about 9/8 I_ss after the timeout, held until fbh passes vref. The bench's sink has compliance below 0.5 V.
     - rows enable_sink_inrush and enable_sink_reen_inrush
   * - W4
     - Every hold kick pulls vout down, so no bench shows the drain path's stability.
     - moderate
     - Kicks of at least 1 mA, and at 0 to 1 mA also 1 mA for 1 us into vout.
     - rows hold_ring and hold_ring_late at 0, 0.3 and 1 mA
   * - W5
     - A zc comparator with hysteresis gives three DC solutions.
     - minor
     - zc stays continuous.
     - rows op_vout at 3 mA
   * - X1
     - Under a load keeping most of 50 mA below 0.2 V, vout waits near 0 V for the arming timer
       (tt, slow corners); inrush exceeds 80 mA.
     - note
     - Kept for the 1 mA inrush margin.
     - README vr_en row
