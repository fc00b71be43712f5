* loop gain at iload, Tian's two injections between vea and the buffer input
.include common.inc
vsupply vsup 0 dc {vdd}
.param iload=10m

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vea bufin vr_ldo_open
* resistive load, iload at 2.5 V
rload vout 0 {2.5 / max(iload, 1n)}

* series and shunt probes
vprobe bufin vea dc 0 ac 0
iprobe 0 vea dc 0 ac 0

.control
.include start.inc
save v(vea) v(bufin) i(vprobe) v(vout)
set wr_singlescale
set wr_vecnames

* voltage injection
op
let vop = v(vout)
echo "$&vop" > op_vout.txt
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 200 10m 100meg
wrdata loop_v.txt v(vea) v(bufin)

* current injection
op
let vop = v(vout)
echo "$&vop" >> op_vout.txt
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 200 10m 100meg
wrdata loop_i.txt i(vprobe)
.endc
.end
