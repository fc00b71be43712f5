* start-up from the en edge into a 50 mA current sink
.include common.inc
vsupply vsup 0 dc {vdd}

ven ens 0 pwl(0 0 5u 0 5.1u 1.2)
ren ens en 1k
xdut vin vout vref en 0 vr_ldo

* 50 mA sink, resistive below 0.5 V as a real load's compliance
bload vout 0 i = 50m * min(1, v(vout) / 0.5)

.control
* operating point with en low, as the deck starts
set vr_state = disabled
.include start.inc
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
