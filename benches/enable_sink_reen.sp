* en low for 10 us under a 50 mA current sink, then high again
.include common.inc
vsupply vsup 0 dc {vdd}

ven ens 0 pwl(0 1.2 20u 1.2 20.1u 0 30u 0 30.1u 1.2)
ren ens en 1k
xdut vin vout vref en 0 vr_ldo

* 50 mA sink, resistive below 0.5 V as a real load's compliance
bload vout 0 i = 50m * min(1, v(vout) / 0.5)

.control
.include start.inc
save v(vout) v(en) v(xdut.vea) v(xdut.xopen.vg) i(vsupply)
set wr_singlescale
set wr_vecnames
* Hold the largest step to 100 ns. With 200 ns the run at ff_cold stopped at the release near
* 166 us, timestep too small at vin.
tran 50n 1.1m 0 100n
let vea = v(xdut.vea)
let vg = v(xdut.xopen.vg)
wrdata enable_released.txt v(vout) v(en) vea vg i(vsupply)
.endc
.end
