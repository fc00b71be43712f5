* start-up from the en edge into 50 Ohm (50 mA at 2.5 V)
.include common.inc
vsupply vsup 0 dc {vdd}

ven ens 0 pwl(0 0 5u 0 5.1u 1.2)
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
rload vout 0 50

.control
* operating point with en low, as the deck starts
set vr_state = disabled
.include start.inc
save v(vout) v(en) v(xdut.vea) i(vsupply)
set wr_singlescale
set wr_vecnames
tran 20n 400u
let vea = v(xdut.vea)
wrdata enable.txt v(vout) v(en) vea i(vsupply)
.endc
.end
