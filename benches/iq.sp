* input current at no load, from a settled transient
.include common.inc
vsupply vsup 0 dc {vdd}

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vr_ldo

.control
.include start.inc
save i(vsupply) v(vout)
set wr_singlescale
set wr_vecnames
tran 100n 200u
wrdata iq.txt i(vsupply) v(vout)
.endc
.end
