* gate buffer's own loop: 0.5 mV steps at its input, released and armed
.include ../build/netlist/vr_buf.spice
.include ../build/netlist/vr_pass.spice
.include ../build/netlist/vr_core.spice
.options method=gear reltol=1e-4 rshunt=1e12
.param iload=10m

* buffer with its real neighbours on vg, the loop being opened at its input
* The limiter is not part of this bench, so isl ties off at vin. The core biases the buffer with fb
* at gnd and vea held at vin, so the pair's vref side returns the whole tail current to vin.
.subckt gate_drive vin ss in vg vout vref
xbuf vin 0 in vg ibuf vin ss vr_buf
xpass vin vout vg isns vin vr_pass
xroute vg 0 cparasitic C=2p
xcore vin 0 vref 0 vin vin isns vg zc ibuf vr_core
cout vout esr 1u
resr esr 0 10m
.ends gate_drive

* reference for both copies
vref vref 0 1.2

* released copy, ss low
vsupply_released vsup_released 0 {vdd}
rsupply_released vsup_released vin_released 50m
xreleased vin_released 0 in_released vg_released vout_released vref gate_drive
vsense_released vout_released load_released 0
rload_released load_released 0 {2.5 / max(iload, 1n)}

* armed copy, ss high
vsupply_armed vsup_armed 0 {vdd}
rsupply_armed vsup_armed vin_armed 50m
xarmed vin_armed vin_armed in_armed vg_armed vout_armed vref gate_drive
vsense_armed vout_armed load_armed 0
rload_armed load_armed 0 {2.5 / max(iload, 1n)}

* Servo each input so that vout sits at 2.5 V, which puts iload in the pass. The servo saturates
* smoothly (tanh) at the rails, which keeps Newton off a solution with the input at megavolts; a hard
* min/max clamp there has a kink where Newton stalled (ff_cold, 0.1 mA). After the first operating
* point the control section pins the hold node to a source at the servo's value, because a hold
* capacitor lets the node wander by reltol times its voltage, which is more than the step.
bservo_released drive_released 0 v = {vdd / 2} * (1 + tanh(1000 * (v(vout_released) - 2.5) / {vdd / 2}))
rservo_released drive_released hold_released 1
vpin_released pin_released 0 0
rpin_released pin_released hold_released 1e15
bservo_armed drive_armed 0 v = {vdd / 2} * (1 + tanh(1000 * (v(vout_armed) - 2.5) / {vdd / 2}))
rservo_armed drive_armed hold_armed 1
vpin_armed pin_armed 0 0
rpin_armed pin_armed hold_armed 1e15

* Step each input by 0.5 mV at 5 us and back at 10 us, with 2 ns edges. Even the armed buffer's
* 4 uA of pull-down slews 0.5 mV on the gate in about 6 ns, so both edges stay linear.
vstep_released in_released hold_released pwl(0 0 5u 0 5.002u 0.5m 10u 0.5m 10.002u 0)
vstep_armed in_armed hold_armed pwl(0 0 5u 0 5.002u 0.5m 10u 0.5m 10.002u 0)

* iload as a node, for the operating-point check
viload iload_node 0 {iload}

.control
save v(hold_released) v(in_released) v(vg_released) i(vsense_released)
save v(hold_armed) v(in_armed) v(vg_armed) i(vsense_armed) v(iload_node)

* find the inputs with the servos, then pin them there
op
let servo_released = v(hold_released)
let servo_armed = v(hold_armed)
alter vpin_released dc = servo_released
alter vpin_armed dc = servo_armed
alter rpin_released = 1m
alter rpin_armed = 1m
alter rservo_released = 1e15
alter rservo_armed = 1e15

* operating point of the steps, checked by measure.py
op
let ipass_released = i(vsense_released)
let ipass_armed = i(vsense_armed)
let load = v(iload_node)
echo "released_ipass $&ipass_released" > buffer_op.txt
echo "armed_ipass $&ipass_armed" >> buffer_op.txt
echo "iload $&load" >> buffer_op.txt

* Limit the step to 1 ns, because at 2 ns the peak reads 0.1 points high and at 10 ns 3 points.
set wr_singlescale
set wr_vecnames
tran 1n 15u 0 1n
let released_in = v(in_released) - v(hold_released)
let released_vg = v(vg_released)
let armed_in = v(in_armed) - v(hold_armed)
let armed_vg = v(vg_armed)
wrdata buffer.txt released_in released_vg armed_in armed_vg
.endc
.end
