* load step 1 to 50 mA and back, 300 ns edges
.include common.inc
vsupply vsup 0 dc {vdd}

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
iload vout 0 pwl(0 1m 20u 1m 20.3u 50m 100u 50m 100.3u 1m)

.control
.include start.inc
save v(vout) v(xdut.vea)
* The pair's tail sinks are written in by step.py, which finds them in the netlist by their nets.
.include tail_save.inc
set wr_singlescale
set wr_vecnames
tran 10n 200u
let vea = v(xdut.vea)
.include tail_sum.inc
wrdata step.txt v(vout) vea tail
.endc
.end
