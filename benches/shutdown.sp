* input current with en low, from a transient
.include common.inc
vsupply vsup 0 {vdd}

ven ens 0 0
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
rload vout 0 2.5k

.control
* Where Newton, gmin and source stepping all fail, ngspice falls back to a transient from zero. Run
* that fallback with a 20 us supply ramp past the soft start's 200 us timeout, so it ends released.
optran 1 1 1 100n 400u 20u
save i(vsupply)
set wr_singlescale
set wr_vecnames
tran 100n 100u
wrdata ishdn.txt i(vsupply)
.endc
.end
