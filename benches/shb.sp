* shaped-hybrid bias alone: I_B against load, and start-up from en_i
.include ../build/netlist/vr_shb.spice
.options method=gear reltol=1e-4

vsupply vin 0 {vdd}
ven ens 0 dc {vdd} pwl(0 0 2u 0 3u {vdd})
ren ens en_i 1k

* sense current for I_load = 5000 I(isns)
isense vin isns 0
* pass gate at its no-load level, pair tail at its ss_cold low
vgate vg 0 dc {vdd - 0.6} pwl(0 {vdd - 0.6} 10u {vdd - 0.6} 10.3u {vdd - 0.9})
vtail tail 0 0.45
xbuf ibuf ibuf vin vin sg13_hv_pmos w=2u l=1u ng=1 m=1
xdut vin 0 en_i isns vg tail zc ibuf vr_shb

.control
save i(vtail) v(en_i) v(isns)
set wr_singlescale
set wr_vecnames

* I_B against load
dc isense 0 10u 0.05u
let ib = -i(vtail)
wrdata shb_dc.txt ib

* Start up at no load, because the sense unit carries nothing until the soft start brings the gate
* down, and its diode is held at gnd while en_i is low.
alter @isense[dc] = 0
tran 5n 9u
let ib = -i(vtail)
wrdata shb_tran.txt ib v(en_i)

* dynamic branch: the gate falls 0.3 V in 300 ns at 2 mA
alter @isense[dc] = 0.4u
tran 5n 20u
let ib = -i(vtail)
wrdata shb_dyn.txt ib
.endc
.end
