* settled output at iload
.include common.inc
vsupply vsup 0 {vdd}
.param iload=10m

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
* resistive load, iload at 2.5 V
rload vout 0 {2.5 / max(iload, 1n)}

.include released.inc

.control
* Where Newton, gmin and source stepping all fail, ngspice falls back to a transient from zero. Run
* that fallback with a 20 us supply ramp past the soft start's 200 us timeout, so it ends released.
optran 1 1 1 100n 400u 20u
save v(vout)
op
let vout_v = v(vout)
let vout_mv = 1000 * v(vout)
echo "vout_v = $&vout_v"
echo "vout_mv = $&vout_mv"
.endc
.end
