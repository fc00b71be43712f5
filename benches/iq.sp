* input current at no load, from a settled transient
.include common.inc
vsupply vsup 0 dc {vdd}

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vr_ldo

.control
.include start.inc
* Second pass, from the node set of ngspice's own op. Should Newton fail all the same, ngspice falls
* back to a transient, which measure.py refuses. Its stop is an odd multiple of the ramp, because ngspice
* leaves every source scaled by the ramp's value at the stop for each later solve.
optran 1 1 1 100n 420u 20u
save i(vsupply) v(vout)
set wr_singlescale
set wr_vecnames
tran 100n 200u
wrdata iq.txt i(vsupply) v(vout)
.endc
.end
