* input current at no load, from a settled transient
.include common.inc
vsupply vsup 0 {vdd}

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vr_ldo

.include released.inc

.control
* Where Newton, gmin and source stepping all fail, ngspice falls back to a transient from zero. Run
* that fallback with a 20 us supply ramp past the soft start's 200 us timeout, so it ends released.
optran 1 1 1 100n 400u 20u
save i(vsupply)
set wr_singlescale
set wr_vecnames
tran 100n 200u
wrdata iq.txt i(vsupply)
.endc
.end
