* settled output at iload
.include common.inc
vsupply vsup 0 dc {vdd}
.param iload=10m

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
* resistive load, iload at 2.5 V
rload vout 0 {2.5 / max(iload, 1n)}

.control
.include start.inc
save v(vout)
op
let vop = v(vout)
echo "$&vop" > dc_vout.txt
.endc
.end
