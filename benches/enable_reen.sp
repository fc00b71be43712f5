* en low for 70 us at 1 mA, then high again with vout still near 2.43 V
.include common.inc
vsupply vsup 0 dc {vdd}

ven ens 0 pwl(0 1.2 20u 1.2 20.1u 0 90u 0 90.1u 1.2)
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
rload vout 0 2.5k

.control
.include start.inc
save v(vout) v(en) v(xdut.vea) i(vsupply)
set wr_singlescale
set wr_vecnames
tran 20n 350u
let vea = v(xdut.vea)
wrdata enable_released.txt v(vout) v(en) vea i(vsupply)
.endc
.end
