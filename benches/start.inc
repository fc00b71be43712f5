* Start-up pass, included at the head of the .control section of every deck that starts in
* regulation. Newton, gmin stepping and source stepping each fail on this circuit at some corners and
* samples: the gmin path folds, and wild iterates reach the kit's resistor model (r3_cmc warns of
* V(i,c) above 9.9e9 V) and end in NaN; with ideal resistors in its place gmin stepping converges.
* So the deck first starts the regulator from rest: a transient from 0 V on every node, with vsupply
* (flat in the deck) ramped from 0 to its value in 20 us, for the deck's start_stop. Decks with
* pulsed sources hold them at rest for this pass. The pass writes every node's end voltage as a
* .nodeset and runs the deck again with them, so the second pass takes its operating point by Newton
* from that guess with the node sets released: a DC solution, in the state that a start-up reaches.
* ngspice's transient fallback stays armed in the second pass only so that measure.py can refuse a
* run that needed it. signoff writes the deck that it runs as run.sp in the run's folder.
if $?vr_started eq 0
  let ramp = 0 * vector(4)
  let ramp[2] = 20u
  let ramp[3] = @vsupply[dc]
  alter @vsupply[pwl] = ramp
  save v(vout)
  tran 100n $&start_stop uic
  * A wild iterate can also end this transient early (timestep too small, NaN at vin), about 1 pass in
  * 60. The pass then runs once more with its largest step held to 200 ns, and the deck goes on to its
  * own analyses; signoff still voids such a run, because ngspice printed an error.
  if time[length(time) - 1] < 0.999 * start_stop
    echo start-up pass stopped early, run again with a 200 ns largest step
    tran 100n $&start_stop 0 200n uic
  end
  wrnodev start.ic
  shell sed -n s/^.ic/.nodeset/wstart.nodeset start.ic
  echo second pass > start.cir
  echo .include start.nodeset >> start.cir
  echo .include run.sp >> start.cir
  set vr_started
  source start.cir
  quit
end
