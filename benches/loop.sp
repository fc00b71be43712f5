* loop gain at iload, Tian's two injections between vea and the buffer input
.include common.inc
vsupply vsup 0 {vdd}
.param iload=10m

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vea bufin vr_ldo_open
* resistive load, iload at 2.5 V
rload vout 0 {2.5 / max(iload, 1n)}

* series and shunt probes
vprobe bufin vea dc 0 ac 0
iprobe 0 vea dc 0 ac 0

* start the operating point in regulation, released and with the bias core on
.nodeset v(vout)=2.5 v(xdut.fb)=1.2 v(xdut.ss)=0 v(xdut.en_i)={vdd}
+ v(xdut.xcore.xshb.nb)=0.6 v(xdut.xcore.xshb.pb)={vdd - 0.9} v(xdut.xen.a)=0 v(xdut.xen.a_b)={vdd}

.control
* Where Newton, gmin and source stepping all fail, ngspice falls back to a transient from zero. Run
* that fallback with a 20 us supply ramp past the soft start's 200 us timeout, so it ends released.
optran 1 1 1 100n 400u 20u
save v(vea) v(bufin) i(vprobe) v(vout)

* operating point, checked by measure.py
op
let vop = v(vout)
echo "$&vop" > op_vout.txt
set wr_singlescale
set wr_vecnames

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1m 100meg
wrdata loop_v.txt v(vea) v(bufin)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1m 100meg
wrdata loop_i.txt i(vprobe)
.endc
.end
