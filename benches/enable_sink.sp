* start-up from the en edge into a 50 mA current sink
.include common.inc
* flat at vdd; the start-up pass of start.inc ramps it from 0
vsupply vsup 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

ven ens 0 pwl(0 0 5u 0 5.1u 1.2)
ren ens en 1k
xdut vin vout vref en 0 vr_ldo

* 50 mA sink, resistive below 0.5 V as a real load's compliance
bload vout 0 i = 50m * min(1, v(vout) / 0.5)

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
save v(vout) v(en) v(xdut.vea) v(xdut.xopen.vg) i(vsupply)
set wr_singlescale
set wr_vecnames
* Hold the largest step to 100 ns. With 200 ns the run at ff_cold stopped at the release near
* 166 us, timestep too small at vin.
tran 50n 1.2m 0 100n
let vea = v(xdut.vea)
let vg = v(xdut.xopen.vg)
wrdata enable.txt v(vout) v(en) vea vg i(vsupply)
.endc
.end
