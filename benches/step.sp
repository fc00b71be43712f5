* load step 1 to 50 mA and back, 300 ns edges
.include common.inc
vsupply vsup 0 {vdd}

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
iload vout 0 pwl(0 1m 20u 1m 20.3u 50m 100u 50m 100.3u 1m)

.include released.inc

.control
* Where Newton, gmin and source stepping all fail, ngspice falls back to a transient from zero. Run
* that fallback with a 20 us supply ramp past the soft start's 200 us timeout, so it ends released.
optran 1 1 1 100n 400u 20u
save v(vout) v(xdut.xopen.vea)
set wr_singlescale
set wr_vecnames
tran 10n 200u
let vea = v(xdut.xopen.vea)
wrdata step.txt v(vout) vea
.endc
.end
