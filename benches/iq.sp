* input current at no load, from a settled transient
.include common.inc
* flat at vdd; the start-up pass of start.inc ramps it from 0
vsupply vsup 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vr_ldo

* Start-up pass length. At no load the soft start's 30 mV overshoot drains through the divider's
* 15 uA, and the loop settles after about 3.5 ms at ss_cold.
.csparam start_stop = 5m

.control
.include start.inc
* Second pass. Should Newton and gmin stepping fail from the start-up's state, ngspice falls back to a
* transient, which measure.py refuses. Its stop is an odd multiple of the ramp, because ngspice
* leaves every source scaled by the ramp's value at the stop for each later solve.
optran 1 1 1 100n 420u 20u
save i(vsupply) v(vout)
set wr_singlescale
set wr_vecnames
tran 100n 200u
wrdata iq.txt i(vsupply) v(vout)
.endc
.end
