* unload from 50 mA, 1 ms at rest, then wake-up to 50 mA, 300 ns edges
.include common.inc
vsupply vsup 0 dc {vdd}

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
iload vout 0 pwl(0 50m 20u 50m 20.3u 0 1.02m 0 1.0203m 50m)

.control
.include start.inc
save v(vout) v(xdut.vea) v(xdut.xopen.vg) @iload[current]
save @n.xdut.xopen.xaw.xmn2.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames

* Limit the step to 0.2 us. With 0.5 us the unload's tail at tt ended in "timestep too small" at vin.
tran 10n 1.2m 0 0.2u
let load = @iload[current]
let vea = v(xdut.vea)
let vg = v(xdut.xopen.vg)
let drain = @n.xdut.xopen.xaw.xmn2.nsg13_hv_nmos[ids]
wrdata step_rest.txt v(vout) load vea vg drain
.endc
.end
