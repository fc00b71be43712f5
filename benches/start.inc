* Start-up pass, included at the head of the .control section of every deck that starts from a DC
* operating point. Newton, gmin stepping and source stepping each fail on this circuit at some corners and
* samples: the gmin path folds and the iterates go to NaN. So the deck first starts the regulator from
* rest: a transient from 0 V on every node, with vsupply (flat in the deck) ramped from 0 to its value in
* 20 us, for the deck's start_stop. Decks with pulsed sources hold them at rest for this pass. The pass
* writes every node's end voltage as a .nodeset and runs the deck again with them, so the second pass
* takes its operating point by Newton from that guess with the node sets released: a DC solution, in the
* state that a start-up reaches. ngspice's transient fallback stays armed in the second pass only so that
* measure.py can refuse a run that needed it. signoff writes the deck that it runs as run.sp in the
* run's folder.
*
* The pass integrates by backward Euler (maxord=1). With the decks' second-order gear, 3 of 32 passes of
* the loop bench at ff_cold and 0.1 mA, each with a slightly different supply ramp, stopped early with NaN
* at vin ("timestep too small"); with backward Euler none of the same 32 did, and with backward Euler and a
* truncation tolerance of 50 (larger steps) 3 of 21 did (doc/failures.md). ngspice keeps an option set
* here for the next circuit, so maxord is put back to its default of 2 before the second pass.
if $?vr_started eq 0
  let ramp = 0 * vector(4)
  let ramp[2] = 20u
  let ramp[3] = @vsupply[dc]
  alter @vsupply[pwl] = ramp
  save v(vout)
  option maxord=1
  tran 100n $&start_stop uic
  * Should this transient still end early (timestep too small, NaN at vin), the pass runs once more
  * with its largest step held to 200 ns, and the deck goes on to its own analyses; signoff still voids
  * such a run, because ngspice printed an error.
  if time[length(time) - 1] < 0.999 * start_stop
    echo start-up pass stopped early, run again with a 200 ns largest step
    tran 100n $&start_stop 0 200n uic
  end
  option maxord=2
  wrnodev start.ic
  shell sed -n s/^.ic/.nodeset/wstart.nodeset start.ic
  echo second pass > start.cir
  echo .include start.nodeset >> start.cir
  echo .include run.sp >> start.cir
  set vr_started
  source start.cir
  quit
end
