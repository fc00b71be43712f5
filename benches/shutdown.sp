* input current with en low, from a transient
.include common.inc
vsupply vsup 0 {vdd}

ven ens 0 0
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
rload vout 0 2.5k

.control
save i(vsupply)
set wr_singlescale
set wr_vecnames
tran 100n 100u
wrdata ishdn.txt i(vsupply)
.endc
.end
