#!/bin/sh
# Operating point for the second pass of a bench deck
#
# Runs in the bench's run folder, called by benches/start.inc. ngspice's own op is tried first, in a
# child run of the same deck with the transient fallback off. Where it converges in regulation, its node
# voltages become the second pass's node set. Where it fails, a second child starts the regulator from
# rest and its end state becomes the node set. The children's logs are probe.log and pass.log, and
# start.txt says which way the node set came.
set -u
rm -f probe.ic start.ic start.nodeset start.txt

# try ngspice's own op
ngspice -b -D vr_probe run.sp > probe.log 2>&1
vout=$(sed -n 's/^\.ic v(vout) = *\([-+0-9.eE]*\).*/\1/p' probe.ic 2>/dev/null)
if [ -n "$vout" ] && ! grep -qi "nan" probe.ic && ! grep -q "could not be simulated" probe.log &&
   awk -v v="$vout" 'BEGIN { exit !(v > 2.4 && v < 2.6) }'; then
    sed 's/^\.ic/.nodeset/' probe.ic > start.nodeset
    echo "op $vout" > start.txt
    exit 0
fi

# start the regulator from rest instead
ngspice -b -D vr_pass run.sp > pass.log 2>&1
if [ -s start.ic ] && ! grep -qi "nan" start.ic; then
    sed 's/^\.ic/.nodeset/' start.ic > start.nodeset
    echo "pass ${vout:-none}" > start.txt
fi
