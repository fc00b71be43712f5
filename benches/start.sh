#!/bin/sh
# Operating point for the second pass of a bench deck
#
# Runs in the bench's run folder, called by benches/start.inc. ngspice's own op is tried first, in a
# child run of the same deck with the transient fallback off. Where it converges in the state that the
# deck asks for (regulated, the default, or disabled), its node voltages become the second pass's node
# set. Where it fails, a second child starts the regulator from rest and its end state becomes the node
# set. The children's logs are probe.log and pass.log, start.txt says which way the node set came, and
# start.cir is the deck's second pass.
set -u
state=${1:-regulated}
case $state in
    regulated) low=2.4; high=2.6 ;;
    disabled) low=-0.1; high=0.3 ;;
    *) echo "start.sh: unknown state $state" >&2; exit 1 ;;
esac
rm -f probe.ic start.ic start.nodeset start.txt start.cir

# try ngspice's own op
ngspice -b -D vr_probe run.sp > probe.log 2>&1
vout=$(sed -n 's/^\.ic v(vout) = *\([-+0-9.eE]*\).*/\1/p' probe.ic 2>/dev/null)
if [ -n "$vout" ] && ! grep -qi "= *[-+]*nan" probe.ic && ! grep -q "could not be simulated" probe.log &&
   awk -v v="$vout" -v low="$low" -v high="$high" 'BEGIN { exit !(v > low && v < high) }'; then
    sed 's/^\.ic/.nodeset/' probe.ic > start.nodeset
    echo "op $vout" > start.txt
    printf 'second pass\n.include start.nodeset\n.include run.sp\n' > start.cir
    exit 0
fi

# start the regulator from rest instead
ngspice -b -D vr_pass run.sp > pass.log 2>&1
if [ -s start.ic ] && ! grep -qi "= *[-+]*nan" start.ic; then
    sed 's/^\.ic/.nodeset/' start.ic > start.nodeset
    echo "pass ${vout:-none}" > start.txt

    # Keep the 1 TOhm shunts here only. The pass ends before vr_en's arming timer has drained, and
    # without them Newton did not get from there to the DC point (loop, ss_cold, 50 mA, sample 8).
    printf 'second pass\n.options rshunt=1e12\n.include start.nodeset\n.include run.sp\n' > start.cir
fi
