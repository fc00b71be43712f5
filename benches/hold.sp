* held regulation at iload, kicked by short current pulses on vout
.include common.inc
vsupply vsup 0 dc {vdd}
.param iload=10m

ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vr_ldo

* resistive load, iload at 2.5 V, none at no load
.if (iload > 0)
rload vout 0 {2.5 / iload}
.endif

* Each kick lasts 1 us at half height with 100 ns edges. The first draws 10% of iload, and at least
* 1 mA, from vout. At 0 to 1 mA a second kick one window later drives 1 mA into vout, which lifts vout
* above its target, so the ring after the loop turns the pass down is judged too.
.param kick = {max(0.1 * iload, 1m)}
.param lift = {iload <= 1m ? 1m : 0}

* Give each kick a window of at least three periods of the slowest mode, which lengthens as the load
* falls. The step limit keeps 30 points on a 2.4 MHz ring wherever the run is short.
.param span = {iload < 0.1m ? 2m : iload < 0.5m ? 1m : iload < 2m ? 0.5m : 0.3m}
.param second = {span + 10u}
ikick vout 0 pwl(0 0 10u 0 10.1u {kick} 11u {kick} 11.1u 0
+ {second} 0 {second + 0.1u} {-lift} {second + 1u} {-lift} {second + 1.1u} 0)

.csparam kick = {kick}
.csparam lift = {lift}
.csparam lift_start = {second + 0.05u}
.csparam lift_end = {second + 1.05u}
.csparam iload = {iload}
.csparam vdd = {vdd}
.csparam stop = {lift > 0 ? second + span : span}
.csparam maxstep = {iload < 2m ? 50n : 14n}

.control
.include start.inc
save v(vout) v(xdut.xopen.vg) v(xdut.vea) v(xdut.xopen.zc) i(vsupply)

* write the kicks for measure.py, current drawn from vout positive
echo "iload $&iload" > hold_kick.txt
echo "vdd $&vdd" >> hold_kick.txt
echo "kick 10.05e-6 11.05e-6 $&kick" >> hold_kick.txt
if lift > 0
  let drive = -lift
  echo "kick $&lift_start $&lift_end $&drive" >> hold_kick.txt
end

set wr_singlescale
set wr_vecnames
tran 10n $&stop 0 $&maxstep
let vg = v(xdut.xopen.vg)
let vea = v(xdut.vea)
let zc = v(xdut.xopen.zc)
wrdata hold.txt v(vout) vg vea zc i(vsupply)
.endc
.end
