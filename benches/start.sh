#!/bin/sh
# Operating point for the second pass of a bench deck
#
# Runs in the bench's run folder, called by benches/start.inc. A child run of the same deck takes
# ngspice's own op with the transient fallback off. Where it converges in the state that the deck asks
# for (regulated, the default, or disabled), its node voltages become the second pass's node set.
# Where it does not, start.txt says why and start.cir is an empty deck, so the run gives no value.
set -u
state=${1:-regulated}
case $state in
    regulated) low=2.4; high=2.6 ;;
    disabled) low=-0.1; high=0.3 ;;
    *) echo "start.sh: unknown state $state" >&2; exit 1 ;;
esac
rm -f probe.ic start.nodeset start.txt start.cir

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

# report the failed op and leave the second pass empty
if grep -q "could not be simulated" probe.log || [ -z "$vout" ]; then
    echo "failed: ngspice's own op did not converge (probe.log)" > start.txt
elif grep -qi "= *[-+]*nan" probe.ic; then
    echo "failed: ngspice's own op left NaN node voltages (probe.ic)" > start.txt
else
    echo "failed: ngspice's own op gave vout = $vout V, outside $low to $high V for $state (probe.log)" > start.txt
fi
printf 'op failed\n.end\n' > start.cir
