* en pulsed low for 1 us under 50 Ohm (50 mA)
.include common.inc
vsupply vsup 0 dc {vdd}

ven ens 0 pwl(0 1.2 20u 1.2 20.1u 0 21.1u 0 21.2u 1.2)
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
rload vout 0 50

.control
.include start.inc
save v(vout) v(en) v(xdut.vea) i(vsupply)
set wr_singlescale
set wr_vecnames
tran 20n 300u
let vea = v(xdut.vea)
wrdata enable_released.txt v(vout) v(en) vea i(vsupply)
.endc
.end
