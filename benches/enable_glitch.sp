* en pulsed low for 1 us under 50 Ohm (50 mA)
.include common.inc
vsupply vsup 0 {vdd}

ven ens 0 pwl(0 1.2 20u 1.2 20.1u 0 21.1u 0 21.2u 1.2)
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
rload vout 0 50

.include released.inc

.control
* Where Newton, gmin and source stepping all fail, ngspice falls back to a transient from zero. Run
* that fallback with a 20 us supply ramp past the soft start's 200 us timeout, so it ends released.
optran 1 1 1 100n 400u 20u
save v(vout) v(en) v(xdut.xopen.vea) i(vsupply)
set wr_singlescale
set wr_vecnames
tran 20n 300u
let vea = v(xdut.xopen.vea)
wrdata enable.txt v(vout) v(en) vea i(vsupply)
.endc
.end
