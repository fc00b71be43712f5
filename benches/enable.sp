* start-up from the en edge into 2.5 kOhm
.include common.inc
* flat at vdd; the start-up pass of start.inc ramps it from 0
vsupply vsup 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

ven ens 0 pwl(0 0 5u 0 5.1u 1.2)
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
rload vout 0 2.5k

* start-up pass length: the disabled state settles within the power-on reset's delay
.csparam start_stop = 200u

.control
* The operating point is the disabled state's, so en is held low for start.inc's runs, and the
* second pass reads the deck afresh.
set vr_state = disabled
if $?vr_started eq 0
  alter @ven[pwl] = [ 0 0 1 0 ]
end
.include start.inc
* Second pass. Should Newton and gmin stepping fail, ngspice falls back to a transient, which
* measure.py refuses. Its stop is an odd multiple of the ramp, because ngspice leaves every source
* scaled by the ramp's value at the stop for each later solve.
optran 1 1 1 100n 420u 20u
save v(vout) v(en) v(xdut.vea) i(vsupply)
set wr_singlescale
set wr_vecnames
tran 20n 250u
let vea = v(xdut.vea)
wrdata enable.txt v(vout) v(en) vea i(vsupply)
.endc
.end
