* supply rejection at iload
.include common.inc
vsupply vsup 0 dc {vdd}
.param iload=50m

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
* resistive load, iload at 2.5 V
rload vout 0 {2.5 / max(iload, 1n)}

.control
.include start.inc
save v(vout) v(vin)

* operating point, checked by measure.py
op
let vop = v(vout)
echo "$&vop" > op_vout.txt
set wr_singlescale
set wr_vecnames
alter @vsupply[acmag] = 1
ac dec 20 100 10meg
wrdata psr.txt v(vout) v(vin)
.endc
.end
