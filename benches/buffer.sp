* gate buffer's own loop: current step into vg with the buffer's input held
.include common.inc
vsupply vsup 0 {vdd}
.param iload=10m

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vea vea vr_ldo_open
* resistive load, iload at 2.5 V
rload vout 0 {2.5 / max(iload, 1n)}

* Hold vea, the buffer's input, at its operating point. Holding fbi alone leaves the adaptive-bias
* loop (vg, isns, tail, vea) closed, and that loop has a gain above one below the clamp.
chold vea 0 1

* 2 uA into the gate node with 100 ns edges
istep 0 xdut.vg pwl(0 0 10u 0 10.1u 2u)

* start the operating point in regulation, released and with the bias core on
.nodeset v(vout)=2.5 v(xdut.fb)=1.2 v(xdut.ss)=0 v(xdut.en_i)={vdd}
+ v(xdut.xcore.xshb.nb)=0.6 v(xdut.xcore.xshb.pb)={vdd - 0.9} v(xdut.xen.a)=0 v(xdut.xen.a_b)={vdd}

.control
* Where Newton, gmin and source stepping all fail, ngspice falls back to a transient from zero. Run
* that fallback with a 20 us supply ramp past the soft start's 200 us timeout, so it ends released.
optran 1 1 1 100n 400u 20u
save v(xdut.vg) v(vout)

* operating point, checked by measure.py
op
let vop = v(vout)
echo "$&vop" > op_vout.txt
set wr_singlescale
set wr_vecnames
tran 2n 20u
let vg = v(xdut.vg)
wrdata buffer.txt vg
.endc
.end
