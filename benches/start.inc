* Operating point from ngspice's own op
*
* Included at the head of the .control section of every deck that starts in regulation or disabled.
* start.sh runs the deck once more as a child, with ngspice's own op and its transient fallback off,
* as a user's plain deck would run it, and checks that the op lands in the state that the deck names
* in vr_state (regulated, the default, or disabled with en low). The deck then runs again (start.cir)
* with the child's node voltages as a .nodeset. The child prints its errors in its own log, and where
* its op fails, start.txt says so, the second pass runs nothing, and measure.py refuses the run.
* signoff writes the deck that it runs as run.sp in the run's folder and sets ROOT to the project's root.
* The step bench's step.py writes its own run.sp the same way.

* child: ngspice's own op
if $?vr_probe
  optran 1 1 1 0 10u 0
  save v(vout)
  op
  wrnodev probe.ic
  quit
end

* first pass: find the node set, then run the deck again with it
if $?vr_started eq 0
  if $?vr_state eq 0
    set vr_state = regulated
  end
  shell sh $ROOT/benches/start.sh $vr_state
  set vr_started
  source start.cir
  quit
end

* second pass: Newton from the node set. Should it fail all the same, ngspice falls back to a
* transient, which measure.py refuses. Its stop is an odd multiple of the ramp, because ngspice leaves
* every source scaled by the ramp's value at the stop for each later solve.
optran 1 1 1 100n 420u 20u
