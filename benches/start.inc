* Operating point, from ngspice's own op or from a start-up pass
*
* Included at the head of the .control section of every deck that starts in regulation. start.sh runs
* the deck twice more as children: first ngspice's own op with its transient fallback off, as a user's
* plain deck would, and only where that fails or lands outside the state that the deck names in
* vr_state (regulated, or disabled with en held low), a start-up pass from rest. The deck then runs
* again (start.cir) with the child's node voltages as a .nodeset, so its second pass takes the
* operating point by Newton with the node sets released. The children print their errors in their own
* logs, so a failed op costs this run nothing but the pass. Decks with pulsed sources hold them at rest
* for the children, and the second pass reads the deck afresh. signoff writes the deck that it runs as
* run.sp in the run's folder and sets ROOT to the project's root.

* child: ngspice's own op
if $?vr_probe
  optran 1 1 1 0 10u 0
  save v(vout)
  op
  wrnodev probe.ic
  quit
end

* child: start-up from rest, vsupply (flat in the deck) ramped from 0 in 20 us
* It integrates by backward Euler (maxord=1), because with second-order gear some passes ended early
* with NaN at vin (doc/failures.md).
if $?vr_pass
  let ramp = 0 * vector(4)
  let ramp[2] = 20u
  let ramp[3] = @vsupply[dc]
  alter @vsupply[pwl] = ramp
  save v(vout)
  option maxord=1
  tran 100n $&start_stop uic
  if time[length(time) - 1] < 0.999 * start_stop
    echo start-up pass stopped early, run again with a 200 ns largest step
    tran 100n $&start_stop 0 200n uic
  end
  wrnodev start.ic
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
