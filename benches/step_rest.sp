* unload from 50 mA, 1 ms at rest, then wake-up to 50 mA, 300 ns edges
.include common.inc
* flat at vdd; the start-up pass of start.inc ramps it from 0
vsupply vsup 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
iload vout 0 pwl(0 50m 20u 50m 20.3u 0 1.02m 0 1.0203m 50m)

* start-up pass length
.csparam start_stop = 420u

.control
* The start-up pass enables at no load and only then ramps the sink to 50 mA, because a 50 mA
* sink on an output still at 0 V pulls it below ground. The op and the second pass start at 50 mA.
if $?vr_pass
  alter @iload[pwl] = [ 0 0 100u 0 300u 50m 1 50m ]
end
.include start.inc
* Second pass. Should Newton and gmin stepping fail from the start-up's state, ngspice falls back to a
* transient, which measure.py refuses. Its stop is an odd multiple of the ramp, because ngspice
* leaves every source scaled by the ramp's value at the stop for each later solve.
optran 1 1 1 100n 420u 20u
save v(vout) v(xdut.vea) v(xdut.xopen.vg) @iload[current]
save @n.xdut.xopen.xaw.xmn2.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames

* Limit the step over the rest, where nothing moves faster than the drain
tran 10n 1.2m 0 0.5u
let load = @iload[current]
let vea = v(xdut.vea)
let vg = v(xdut.xopen.vg)
let drain = @n.xdut.xopen.xaw.xmn2.nsg13_hv_nmos[ids]
wrdata step_rest.txt v(vout) load vea vg drain
.endc
.end
