* input current with en low, from a transient
.include common.inc
vsupply vsup 0 {vdd}

ven ens 0 0
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
rload vout 0 2.5k

.control
* A failed operating point falls back to a transient from zero, which measure.py refuses. Its stop
* is an odd multiple of the ramp, because ngspice leaves every source scaled by the ramp's value at
* the stop for each later solve.
optran 1 1 1 100n 420u 20u
save i(vsupply)
set wr_singlescale
set wr_vecnames
tran 100n 100u
wrdata ishdn.txt i(vsupply)
.endc
.end
