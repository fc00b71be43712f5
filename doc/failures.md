# Design failures

Each entry is a failure met while designing vesper-rail, with its cause and the fix.

## Loop gain read as positive feedback at 10 mA

The loop bench gave a loop phase of -180 degrees at 1 mHz at 10 mA, so no phase margin could be read.
The error amplifier's output follows its mirror diode, whose voltage falls as the tail current rises, and
the adaptive bias raises the tail current as vg falls. With the 4 x 5 um mirror in strong inversion this
local loop (vg, isns, tail, vea, vg) had a DC gain of about 2, so with the main loop opened for AC the
forward path had a pole in the right half plane. The mirror was made 20 x 2 um, in weak inversion, which
raises its gm about five times and brings the local gain under 0.6 below the clamp's onset.

## Light-load and mid-load phase margin with one R_Z switch

With R_Z at 5 MOhm and C_Z at 5 pF, the loop had 28 degrees at 3 mA and 35 at 5 mA, because zc turns
M_Z fully on near 2 to 3 mA and the remaining 0.25 MOhm put the zero above the crossover. C_Z was raised
to 20 pF, the heavy-load part of R_Z to 0.33 MOhm and the shunted part to 5.7 MOhm, which gives at least
57 degrees from no load to 50 mA at tt with the ideal buffer.

## Phase margin at no load

At no load the pass carries only the divider's 5 uA, its gm is about 0.15 mS, and the zero sat above the
1.6 kHz crossover (44 to 46 degrees). A 0.25 MOhm bleed resistor in vr_fb raises the no-load current to
15 uA, and with the larger R_Z the margin is 66 degrees at tt.

## Bias reference start-up

The self-biased PTAT/R core first relied on a weak PMOS pull-up, which took 2.6 to 5.6 us to start it
and was over 5 us at ss_hot. A 75 fF cmim from en_i kicks the start node on the enable edge, and the
core now starts in 0.1 to 0.3 us. A single 0.5/100 um pull-up also drew enough to overpower the start
detector at 3.6 V, so it became a 400 um long device. It was first drawn as four 100 um devices in series,
whose inner nodes floated while disabled, and is now one device.

## Bias copies off by DIBL and short channels

Core NMOS copies at L = 2 um ran 14% high (drain at 2.6 V against 0.57 V in the core), the adaptive
mirror at 4/2 um ran 4% high at 10 uA, and L = 1 um comparator devices gave 0.66 uA for a 1.8 uA ratio.
The copies went to L = 4 um, the mirror to 8/4 um and the comparator to L = 2 um.

## zc too slow for a load step

A quarter-size copy of I_hyb left zc at 0.9 V 200 ns after a gate edge. zc now compares the whole
I_hyb against a 1.6 uA threshold, at 0.75 uA more quiescent current.

## Bandwidth spread at 50 mA

With the first I_max shaping (I_max about T^2, 2.4 to 6.0 uA) the 50 mA crossover ran from 200 kHz at
ss_cold to 389 kHz at ff_hot, 1.95 at nominal corners before mismatch. The hot corners were higher than
the cold ones, so the temperature shaping overcompensated the pass's gm. The shaping resistor went from 11
to 16 units and MX from 3.7 to 4.9 um, which makes I_max 2.75, 4.0 and 5.5 uA at -40, 27 and 105 C, and
the spread 216 to 370 kHz (1.71) with 8 mismatch samples at each of ss_cold and ff_hot.

## Gate buffer

- The paper's R2-C2 network in the super source follower made the output impedance inductive (200 Ohm
  rising to 2.2 kOhm) and gave 80 to 500% step overshoot. The follower's load is now a plain resistor.
- The first gate pole was 1.7 MHz, because the hv PMOS reaches only 11 to 14 /V of gm/Id. The follower
  went to 16 um and the pull-down to 8 um.
- A bias sink on the follower node mirrored from the pull-up's bias closed a positive loop with a gain
  of about 1.8 and oscillated at 4 MHz. The sink was removed.

## Enable path

- With an equal isl tracking pair, isl sat at 0 V, the sink went into triode and the limiter held the
  pass off until the 200 us timeout, then let 600 mA through. The pair is now 1.2:1, which holds isl
  about 80 mV above vout.
- The limit ramp matched the buffer's capped slew at ff_hot, so vg lagged and the start peaked at 104 mA.
  The ramp capacitor went to 22 pF and the limit is lowered below 0.2 V of vout.
- Pulling the limit node hard to ground at release dropped vea and gave a 135 mA spike. The release
  pull-down is now weak (0.45/80 um).
- The EN stage drew 0.69 uA with en at 1.2 V. Longer loads brought it to 0.35 uA.
- The release floor was 36 us at ff_hot, under 40 us. The floor capacitor was enlarged (42 us there).
- The EN hysteresis node and the release latch had only gate capacitance, so they switched in about a
  nanosecond and ngspice stopped on a re-enable ("timestep too small", reported at node vin). 0.1 pF on
  the EN node and 50 fF on each latch node fixed tt.
- A node between two series release devices floated while disabled and reached 30 V in simulation on
  enable. The two devices became one.

## Operating points that were not operating points

The AC and DC benches first failed to find an operating point at some corners and loads, and in other
runs they found one with vout at -9 to 0 V. With an ideal current sink as the load, vout has a solution
far below ground once the pass is off, so the loads became resistors. With the soft start armed and vout
at 0, ngspice's Newton, gmin and source stepping all failed and its 10 us transient fallback ended before
the release timers, so it returned a start-up snapshot as the operating point. The benches now give
1 TOhm shunts, set the regulation state as a nodeset, and run that fallback for 400 us, past the
timeout. measure.py refuses an AC bench whose operating point is out of regulation.

## Buffer hand-over at the end of soft start

When ss fell, the pull-down switch grounded the buffer's pull node in nanoseconds while the follower node
had wound up about 0.8 V during the capped phase, so the pull-down dumped vg by 0.44 V and the input
current spiked to 85 mA (limit 80 mA) on a re-enable at tt. The switch gate now rises through a 1 pF ramp
(about 0.5 V/us), and the re-enable peak is 32.5 mA at tt. The two series switches that did this before
also left their middle node floating while disabled; a single switch and a keeper to vin replaced them.

## Buffer push bias pulled up the bias line

After a large pull-down the push coupling capacitor lifted the pull-up gate above vin, and its bias
resistor drove current back into ibuf, which lowered the buffer's own NMOS bias and the soft-start cap
(ibuf reached 3.46 V). The bias resistor now returns to a diode of its own. That diode at 1.5 or 3 um
sat 20 mV off the ibuf level, raised the pull-up's idle current and made the loop oscillate at 2.2 MHz
at 1 mA, so it is 2 um, which matches ibuf within 1 mV at tt.

## Inrush at ff_hot

The start-up peaked at 84 to 87 mA at ff_hot. The limit sense mirror's output device sits only 0.3 V
below vin there, and at 4/20 um it was in triode and 23% short, so the limiter settled high. The mirror
went to 20/5 um, and the peak is 65 mA at ff_hot.

## Limit divider left on leakage

While disabled or released, the isl sense divider hung on an open switch and junction leakage only, and
the re-enable bench at ff_hot started from a wrong operating point. A long PMOS now holds that divider at
vin whenever the limiter is off.

## Release race

The limiter's run signal was taken from one latch node, so the timers were reset before the other latch
node had flipped, and ngspice stopped at release at ff_cold. run now follows ss.

## Steady-state oscillation at 3 mA

The first cut oscillated at constant supply and load at 3 mA (1.6 MHz at tt, 2.4 MHz at ss_cold, with zc
switching M_Z every cycle). C_dyn coupled vg into the sum diode both ways, so vg, C_dyn, the tail, vea and
the buffer closed a local loop with a gain above one near 2 MHz. The first loop bench missed it for two
reasons: it opened the loop at the divider, which leaves every loop through vg closed inside the forward
path, and it swept 20 points a decade, which stepped over the resonance. The same loop caused the limit
cycle seen while the soft start was armed. Opened at the buffer input, the loop bench gives -110 degrees
on the first cut at 3 mA and tt, and the hold bench gives a ring_decay of 0.93 with 941 zc edges
(limit 0.5). At ss_cold and 3 mA the hold bench found no DC operating point on the first cut and refused
the run. The dynamic branch is now one way (MDS, MDC, MDK, MDE and MDM in
vr_shb): MDK sinks 1.25 times the copy of the sense diode's rest current, so dy rests at ground and the
branch passes only the part of C_dyn's current that a falling vg adds above that threshold.

## Adaptive branch as positive feedback above 1 MHz

With the dynamic branch made one way, the loop bench still showed the loop gain rising again to +3 to
+5 dB near 5 MHz at 10 mA, with the phase through -180 degrees, on the first cut as well as on the
revision. An AC short at isns, at the clamp's chain node or at the tail each removed it, so the path is
vg, the sense unit, the adaptive mirror, the tail and the amplifier's common-mode response at vea. A
filter of 2 MOhm (rhigh) and 0.3 pF between the sense diode and MADA2 slows I_ada into the tail, and the
gain margin at 10 mA and tt is about 18 dB. With 2 pF the filter delayed the tail by 4 us in the load step
and the undershoot was 70 mV at tt. The planted fault adaptive_filter_bypassed wires MADA2 to isns again,
and a `signoff sim` of bench loop gives gain_margin -3.0 dB at 10 mA and tt with it. It is not listed as a
[[fault]] yet (signoff/pending).

## Load step with the slow adaptive branch and the one-way dynamic branch

With 3.5 pF of C_dyn the one-way branch made the 1 to 50 mA step ring at about 2 MHz while vg fell, since
a rising tail drops vea through R_Z and the gate falls faster still. At 1 pF the ring is a short staircase
that ends with the edge, and the undershoot is 46.3 mV at tt (`signoff sim` of bench step, schematic).
Without the dynamic branch it was 47.9 mV. The tail peaks 16% over its clamped level on that edge
(tail_peak, listed in signoff/pending).

## R_Z and C_Z after the revision

C_Z returns to vin and sits between R1 and the shunted section, so M_Z (a PMOS at vin) and its replica
MZR see no level shift. zc is the replica's gate, fed with a quarter of I_ada before the dynamic branch,
so R_Z falls smoothly with load (about 1.5 MOhm at 1 mA and 0.47 MOhm at 10 mA at tt) and M_Z never
follows I_dyn. The zc comparator and its switching are gone. The supply rejection at 10 kHz and 50 mA went
from 22.1 to 54.8 dB at tt.

## Operating points: a start-up pass, then Newton from its end state

Cause. Newton, gmin stepping and source stepping each failed on the whole regulator at some corners and
samples (56 runs of the whole signoff run of b1461f9 had no value). Traced on the run dc at tt, 2.8 V and
50 mA: the direct Newton iteration goes to NaN at vin at once; dynamic gmin stepping stalls at a fold near
gmin = 1.05e-7 S; true gmin stepping and source stepping then fail, and the transient fallback that
follows a failed source stepping starts from NaN and stops with "timestep too small". The kit's resistor
model (r3_cmc, through OSDI) warns of V(i,c) above 9.9e9 V on such iterates. With every rppd and rhigh
replaced by an ideal resistor of the same value (a scratch copy, not the product), gmin stepping
converges on that run, and so does a transient from rest.

Fix. Every deck that starts in regulation includes benches/start.inc at the head of its control section.
It first starts the regulator from rest: a transient with every node at 0 V, vsupply ramped from 0 in
20 us and any pulsed source of the deck held at rest, for 420 us (1 ms below 0.5 mA, 5 ms at no load,
where the soft start's 30 mV overshoot drains through the divider's 15 uA and the loop settles after about
3.5 ms at ss_cold). It writes every node's end voltage as a complete .nodeset and runs the deck again,
and the second pass takes its operating point by Newton from that guess with the node sets released.
On the run above, the second pass converges by Newton alone to 2.49316 V. measure.py still refuses a run
whose log shows the transient fallback. In the whole signoff run of the working tree with the 420 us pass
for every load (before the longer passes at light load and the held pulses), 11 of 356 runs had no value:
8 because the start-up pass itself stopped with "timestep too small" at vin (NaN), 3 because the second
pass needed the fallback at 0 or 0.1 mA.

The start-up transient can itself end in NaN: about 1 run in 30 at 10 and 50 mA. The failures come at
fast internal edges (chain falling out of clamp mode at 79 us on dc at tt, sample 27), their time moves
with any change to the circuit or the options, and making any one group of resistors ideal removes a
given failure. In the bench of vr_shb alone, RF (the rhigh that feeds MADA2's gate through the adaptive
filter) gives all 18452 r3_cmc warnings of a run that fails; with RF ideal there are none and it passes,
and with MADA2's gate back on isns there are 3. A 1e10 Ohm shunt from isf to ground or vin removes them,
one across RF does not. ngspice's `.options` lines take the first value of an option that is given twice,
so trials that appended a second rshunt or method to the decks' options line changed nothing; those runs
are not counted above.

The whole signoff run of the working tree with the light-load lengths and the held pulses (21.8 min,
8 cores) left 6 runs without a value, every one a start-up pass that stopped with "timestep too small" at
vin: dc at 10 mA (tt samples 27 and 28, ff_cold samples 5 and 25) and loop at 50 mA (tt sample 6, ff_cold
sample 2); every other row was met except tail_peak and tail_dip. So start.inc now checks that its
transient reached its stop time and, where it did not, runs the pass once more with its largest step
held to 200 ns. Rerun by hand from their run folders, all six then took their operating point by Newton
(dc: 2.48866, 2.50402, 2.49387 and 2.49701 V; loop at tt sample 6: 79.75 degrees, 292.6 kHz). A pass
that fails twice still leaves NaN node sets, which ngspice refuses, so such a run fails with no value.

Then (commit 09dd136) signoff voided 4 runs, because it voids a run whose log holds an ngspice error
and the first try's "timestep too small" stays in the log: loop at ff_cold 0.1 mA, dc at ff_cold 10 mA
samples 12 and 28, hold at ff_cold 3 mA. Holding every first pass's largest step to 200 ns (a whole run,
20.5 min) left 6 other runs without a value; on the 30 dc samples at ff_cold 10 mA, method=trap in the
first pass failed 1 of 23 against 2 of 30 with gear.

Cause, as far as it was traced. The resistors are not it. The start-up pass of the loop bench at ff_cold
and 0.1 mA was run alone (scratch copies, stopped at 100 us with a 20 us largest step) with 32 supply ramps
from 20 to 28 us. With the kit's models 3 of 32 stopped with NaN at vin; with every rppd and rhigh an ideal
resistor of the same value, also 3 of 32; with only the two rhigh ideal, 6 of 32; with only R_Z's rhigh or
only RF ideal, 4 and 1 of 32. ngspice's debug output names vin as the NaN node at every cut of the step,
down to 1e-19 s, so a device evaluation returns NaN and no shorter step recovers. Other settings of the
same pass, on the same 32 ramps:
- pass at 27 C: 1 of 32; rshunt 1e9: 7 of 32; 27 C with rshunt 1e9: 3 of 32; KLU in place of Sparse: 5
  of 32; itl4=40: 3 of 32, failing at the same times as the default, so more iterations do not help.
- backward Euler (maxord=1): 0 of 32. Backward Euler with trtol=50, which lets the step grow again:
  3 of 21.
The failures come at ordinary points of the start-up (the supply still ramping, 2.6 to 25.6 us, or the
loop settling, 63 to 69 us), with every saved node moving smoothly up to the last accepted point. What
in the second-order gear step leads a device to NaN was not found.

Fix. The start-up pass now integrates by backward Euler at the decks' truncation tolerance (option
maxord=1), and puts maxord back to 2 before the second pass, since ngspice carries an option set in
the control section over to the next circuit. The loop bench at ff_cold 0.1 mA then gives 79.6 degrees
and 22.9 dB (signoff sim, schematic). The enable and enable_50ma benches, which start with en low, now
take the disabled state's operating point the same way, with en held low in the pass. The whole signoff
run of this revision (2026-12-25, 8 cores) then gave a value in every run of every row, and the planted
fault adaptive_filter_bypassed was judged and caught (its loop run at ff_hot 15 mA: -119.9 degrees,
-2.5 dB).

Cost, still open (signoff/pending, ci_time). A backward Euler pass takes about 5 times the steps of the
gear pass (5400 against 1030 accepted points over the first 100 us of the case above). The rows took 36.6
min of the whole run, and the planted fault 24.1 min, of which its loop run at ff_hot 15 mA took 18.4
min: the faulted loop oscillates, and a copy of its pass run alone advanced about 1 us of simulated time
a second over the 420 us pass. The whole run took 60.6 min, against the specification's aim of 30; the
whole run of 09dd136, with gear passes and the fault left unjudged, took 27.3 min.

## Pair tail's peak and dip through the load step, attempt 2

Attempt 1 (the one-way dynamic branch with 1 pF C_dyn) left tail_peak at 113 to 119.5% and tail_dip at
72.9% at ss_cold. Attempt 2, both parts rejected and reverted:
- tail_peak. The overrun is MCLT's own current, not the charging of tsrc: when chain crosses into clamp
  mode in about 0.2 us, tsrc and csrc leave triode and the clamp gates' charge lifts nmax by 11 mV
  (ss_cold, step at 21.6 us), which is 15% more current in moderate inversion. 1 pF from chain to ground
  (CCH) stretched the crossing to about 1 us and removed the 2 MHz ripple on vg and vea during the edge;
  tail_peak fell to 107.4 to 108.7% (ss_cold, tt, ff_hot), but the undershoot rose from 46.3 to 51.8 mV
  at tt and from 52.7 to 55.1 mV at ss_cold, because the tail now reaches I_max later. The undershoot
  row is binding, so CCH is out.
- tail_dip. After the 50 to 1 mA edge the pass is almost off for about 40 us, I_ada falls to nothing and
  the tail falls to its I_min share: 0.711 uA against 0.971 uA settled at 1 mA (ss_cold). MADA2 at 0.8 of
  the sense diode gave 77.3% at ss_cold, but with it the step bench's start-up transient ended in NaN at
  4 of 5 corners and the vr_shb bench at tt, so it could not be judged, and it is out until the NaN above
  is understood.

## Pair tail's peak and dip through the load step, attempt 3

Both rows met in the spot runs below (signoff sim of bench step, one run a corner, schematic).
- tail_peak. The kick lands on nmax, so nmax gets its own capacitor to ground: CNMAX, a cap_cmim of
  73 by 73 um (8 pF) beside the clamp gates' 2 pF or so. 4 pF gave 107.9 to 111.9% (ff_cold over);
  8 pF gave 106.96% at ss_cold, 107.35% at tt, 108.64% at ff_cold and 107.29% at ff_hot, and the
  undershoot moved by under 0.5 mV (tt 46.3 to 47.1 mV, ss_cold 52.7 to 52.8 mV). The charge that
  nmax now needs at enable slowed the bias start at ss_cold past the shb bench's window (I_B still
  rising 6 us after en_i, row shb_start at most 5 us): CKMAX, 2.7 pF from en_i to nmax, lifts nmax
  near its level on the enable edge, and shb_start is then 4.18 us at ss_cold (3.0 us before) and 1.47
  to 2.39 us at the other corners; the bias overshoots its settled level by about 40% at ss_cold for
  about 1 us while nmax settles.
- tail_dip. MADA2 at 0.8 of the sense diode, judged this time with the start-up pass, gave 77.1% at
  ss_cold but moved the undershoot at ss_hot from 55.9 to 59.2 mV against the 60 mV row, and the
  vr_shb bench at tt then stopped at its first time point (timestep too small), so it is out. The dip
  is the I_min share of the tail, and I_min is PTAT: 0.71 uA at ss_cold. A third core unit (MMIN3) makes
  I_min 1.5 uA at tt and 1.07 uA at ss_cold, and the dip is 79.9% at ss_cold, with the undershoot at
  52.1 mV there, iq 32.8 uA at tt (row at most 40) and the phase margin at ff_hot no load 54.9 degrees
  (49.1 before). The architecture's budget of 1 uA for I_min holds now at the cold corner, not at tt;
  the clamp takes over at 11 mA at tt (13.5 mA before).

## A start-up latch that does not re-arm, unseen by the enable benches

A planted slip for the logic of vr_en (tests/faults is the place for it) wired por where en_ib belongs on
GLB, so the latch is armed at power-on only and a re-enable finds the soft start released. The bench
enable_reen at tt gave 23.9 mA of inrush (12 to 17 mA without the slip) against the row's 80 mA, and the
other enable benches start from a latch armed by power-on, so no row catches it. From 2.43 V the loop
recovers the last 70 mV without the limit's help. The fault stays pending (fault_logic) until a bench
re-enables from a discharged output, where the missing limit shows.

## Plain operating point of vr_ldo

A plain deck of vr_ldo (ngspice's own op, no node set, no rshunt, an ideal current sink) failed in 27
of 50 cases (five corners, 0, 0.1, 3, 10 and 50 mA, default tolerances and gear with reltol=1e-4). With
vr_en replaced by an ideal stub (en_i high, ss low) only ss_cold at 3 mA failed, and with the gate
buffer also ideal nothing failed at ss_cold from 2 to 3.5 mA. Shorting the adaptive filter's rhigh,
making the compensation resistors ideal, an ideal PTAT core, ideal divider resistors and three buffer
variants each moved the failures to other cases instead of removing them. A DC sweep of the load at
ss_cold from 1 to 6 mA, from a converged point, was smooth, so the DC problem has one solution there
and the failures were Newton's path, not a fold. With a current sink, op at tt and 1 mA also converged
to vout = -19.7 V, a second solution far below ground, so every bench checks that its operating point
is in regulation.

vr_en was rebuilt without a latch (next note). The plain op then fails in 4 of 50 cases with a current
sink (ss_cold at 0.1 mA and ff_hot at 50 mA, both tolerance sets) and in 2 of 50 with a resistive load
(ss_cold at 0.1 mA). The ss_cold case follows vr_aw's clamp device MC on vea: without MC it converges.
With MC's drain taken to gnd instead of the mirror diode MN1 every case converged, so the cause was the
node nd between them. At rest MC carries picoamperes, so the diode's conductance on nd was of the order
of gmin, and each step of ngspice's gmin stepping moved nd, and through MN2's gain of 1000 the load on
vout, by far more than Newton could follow. A second set of plain ops, with the supply at the other end
of the range at six corners and seven loads from 0 to 50 mA, failed in 10 of 84 cases. RND, 10 MOhm of rhigh from nd to gnd,
holds nd at a few millivolts while MC is idle, and MN1 only turns on above 30 to 60 nA. The plain op
then converges in all 50 cases with a current sink, all 50 with a resistor, all 84 of the second set,
and the load sweep runs from 0 to 50 mA at every corner without a fallback. 1 MOhm failed at ff_hot and
50 mA and a long NMOS sink in place of the resistor failed 2 of the 84. The drain now starts later, so
step_rest at ss_cold went from 2.4218 to 2.4149 V (still pending).

## Start-up pass only where op fails

The benches were to try ngspice's op first and run the start-up pass only where it failed, in one
ngspice run. Every way of doing that in one run printed an ngspice error, which voids the run:
- op with its transient fallback cut to a 10 ns snapshot: "Transient op failed, timestep too small";
- the fallback as a 100 ns ramp: the same;
- the fallback as the start-up pass itself (20 us ramp, backward Euler): the fallback first solves the
  circuit with every source at zero, and that solve ended in NaN at vin;
- op with the fallback off: "The operating point could not be simulated successfully".
benches/start.sh now runs the deck twice more as child processes, whose errors stay in their own logs:
first the plain op with the fallback off, and only where it fails or lands out of regulation, the
start-up pass from rest. The deck's second pass takes its operating point by Newton from the child's
node voltages. A loop run at tt and 10 mA went from about 60 s to 6 s. start.txt in each run's folder
says which way the node set came.

Once every op of the whole run converged (393 of 393 after the repair of vr_aw above), the
pass was taken out. start.sh now only probes the op, and where it fails or lands outside the deck's
state, start.txt says so and the run gives no value.

## Dynamic branch's one-way margin

MDK's sink over MDC's copy of the sense diode, both held at 0.3 V on dy, was 1.12 at tt, 1.13 at
ss_cold, 1.17 at ss_hot, 1.07 at ff_cold and 1.13 at ff_hot, less than the 20% expected, because MDC
sits at nearly all of vin against the diode's 0.7 V. MDS and MDC at 4/4 um instead of 4/1 um cut the
excess, and MDK went from 1.25 to 1.75 core units: 1.61, 1.60, 1.66, 1.55 and 1.62. C_dyn went from 1 to
1.5 pF so that the higher threshold (0.375 uA above rest) still lets a falling gate through. The
undershoot at ss_hot moved from 52.5 to 53.3 mV.

## vr_en without a latch

- Newton could not reach the released state of the first rebuild, whose release timer followed fbh.
  Deleting single devices gave mixed results. The arming timer now returns to vin and drains to gnd,
  so its only DC rest with en high is released, whatever fbh does.
- The fbh comparator's output reached only about 1.9 V, and its inverter drew 5.8 uA at ff_hot. An
  NMOS second stage with a standing-bias load brings vr_en's released draw to 0.94 uA or less.
- Switching the limiter off hard kicked vref by up to 28 mV and fb by 10 mV through the pairs' gates,
  and the input current stepped by about 17 mA at tt under a 50 mA sink. A ramp on d ahead of the
  release, a weak hold on d, slower run edges and weaker keepers leave about 8 mA. Slower edges still
  and keepers of 0.45/40 um cut it to 3 mA but gave "timestep too small" at the en edge in 5 of 35 runs,
  so they were reverted.
- The kit resistor model reported runaway iterates on the start-bias resistor and on the isl sense
  divider, held only by 3.8 MOhm and a weak switch. The resistor now sits below its switch, and
  switches hold isl and the divider at vin while the limiter is off.
- The power-on reset node, charged by about 1 uA, was held low by gmin stepping, which kept the part
  in reset with the pass off (13 of 50 plain ops failed). Its capacitor now returns to vin.

## vr_aw and the wake-up from rest

- The replica loop first took its current from its own follower, which leaves a state with no current.
  At ss_cold the start-up ended there (gr at vin) and the run had no value. A separate copy of the
  buffer bias now feeds it.
- The bias mirror gave 1/77 instead of 1/200 (MNB 10/1 um against MNS 0.5/10 um), so the clamp sat
  9 mV above the no-load gate and the drain idled at 5.4 uA at ff_hot. MNB is 20/1 um and MNS 0.45/20 um.
- MC's body on vea put the clamp below the no-load gate, and the plain op at ss_cold and 0.1 mA found a
  second solution at vout = 2.610 V with the drain on. The body stays at vin.
- step_rest_vout_min, three attempts at ss_cold: as built 2.4218 V; MC four times MCR 2.4224 V; a
  standing pull-down to raise the pass's rest current 2.4235 V with iq at 42.7 uA at tt (row at most
  40). vr_aw holds vea within 0.19 to 0.29 V of its rest level (1.3 V of wind-up before), but a 0 to
  50 mA step from the settled no-load state without vr_aw already undershoots 59 mV at tt and 72 mV at
  ss_cold, and from 1 mA at ss_cold the output reaches only 2.442 V. The row waits on the loop's
  light-load step response and stands in signoff/pending with these figures.
- With RND in vr_aw, step_rest at tt ended in "timestep too small" at vin 2.4 us after the unload
  edge, with its largest step at 0.5 us. Nothing in the waveforms up to there moved abruptly, and the
  same deck without RND, or without vr_en's new keeper, ran through. The largest step is 0.2 us now,
  which doubles that run's time to about 30 s.

## Bench readers

- The hold bench's first window ended at the lift kick's half height, so its last third took in 50 ns
  of the lift's edge (ring_late 9.9e-3 mV at tt and 1 mA). Each window now ends one kick's width
  before the next kick.
- signoff took 2.75e-5 mV of late ring against a 0.05 mV row for a missing unit prefix. The hold bench
  lists ring_late_mv as printed.
- A kick's direction judged from vout's excursions failed on a lightly damped ring (0.988 against
  0.995 mV). It is judged from vout's change at the kick's end.

## Off-state switches

- The first off-state switch on the pair's tail held it at gnd. vr_en holds vea near vin while disabled,
  so the pair's vref side then conducted from vea into the switch, and the input current with en low
  was 43 to 66 uA at 105 C (shutdown_current, whole signoff run of commit 4eb7c6b). The tail is now held
  at vin, which turns both sides of the pair off, and the bench reads 0.29 uA at tt and 105 C again.
- The switch that holds isns at gnd while disabled means that the adaptive filter (2 MOhm rhigh and
  0.3 pF) charges from zero after en_i rises. The shb bench started the bias with 10 mA of sense current
  already flowing while disabled, which the regulator never does, because the pass is off until the
  soft start brings the gate down. At ss_cold I_B then took about 8 us to settle and the reader
  refused the run. The bench now starts the bias at no load: 2.03 to 2.69 us over the five corners.

## Release under a current sink at ff_cold

With vr_shb's off-state switches in place, enable_sink at ff_cold stopped at 166 us, near the release,
with timestep too small at vin. A largest step of 100 ns instead of 200 ns runs it through.

## Drawing vr_core

- The first ring around the 400 um start-up pull-up MSTP ended 0.02 um past the device's drain, so the
  n+ taps ran into the drain's contacts (pSD.i, Cnt.f and CntB rules in the kit's deck). The ring now
  clears every row by 2 um on each side.
- TopMetal1 tabs 2 um wide left 0.2 um of TopMetal1 around each TopVia1 against the kit's 0.42 um
  (TV1.d). The tab now widens to a 3 um pad over the via.
- LVS matched 28 of 29 NMOS groups on the first full layout. The off-state switches MOFFCS and MOFFTS
  had their sources, which are at gnd, tapped to csrc and tsrc instead of their drains, so both nodes
  lost their switch and gnd gained two. Their drains are tapped now.
- The kit's cap_cmim generator in Magic stops at 30 um, so CNMAX (73 um) is six units of 29.8 um, CKMAX
  (43 um) three of 24.8 um and CDYN (32 um) two of 22.6 um, each within 0.3% of the schematic's area.
  LVS merges the parallel units, and the schematic keeps one device each.
- With start's spine among the others beside the capacitors, the start node carried 128 fF of wiring
  against the 75 fF of CKICK that kicks it on the en_i edge, and the core-alone shb bench took
  4.76 us to bring the tail up at ss_hot (row shb_start at most 5 us; 2.69 us on the schematic).
  start's spine now runs beside MSTK with CKICK above the small NMOS row: 47 fF and 3.63 us
  (3.38 us at ss_cold).

## Operating points on the extracted core

The first whole run with vr_core extracted (commit 09ad601, Magic's netlist as signoff writes it) left
two of its 453 operating points without a value, where the schematic core of commit 67bed7a had left
none: the plain deck at ss_cold and 3 mA with ngspice's default tolerances (op_vout), and the disabled
start of enable_sink at ff_cold. Both stopped on a singular matrix. The extraction gives each of the 46
rppd and rhigh strips' bodies a node that only capacitors reach, tied to ground through 1e15 Ohm, under
ngspice's pivot tolerance of 1e-13. Each attempt below was replayed over all 453 operating points of
that run, decks unchanged.

1. Each body's capacitance folded onto its own strip's ends (layout/fold_bodies.py). The singular
   matrices are gone and both failing cases converge, but the plain deck at ff_hot and 50 mA with gear
   and reltol 1e-4 and the start of step_rest at ff_hot (also 50 mA) now fail. This netlist is the one
   signed off.
2. The folded netlist without its couplings under 0.1 fF (102 capacitors, 2.4 fF): three fail, the
   plain deck at ff_hot and 50 mA with default tolerances, step_rest at ff_hot, and one dc mismatch
   sample at ss_cold.
3. Every chain of strips merged into one resistor, as in the schematic: four fail, the plain deck at
   ff_hot and 50 mA with both tolerance sets and two loop runs.
4. Every coupling capacitor turned into two capacitors to ground: one fails, the plain deck at ff_hot
   and 50 mA with default tolerances.

The folded netlist converges in both tolerance sets at ff_hot and 50 mA once its capacitors are left
out, and capacitors carry no current in an operating point, so the failures follow the order in which
ngspice factors the matrix rather than the circuit. The common weak point is ff_hot at 50 mA, which
stays listed under op_vout.
