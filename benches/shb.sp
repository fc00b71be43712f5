* shaped-hybrid bias in vr_core: I_B against load, and start-up from en_i
.include ../build/netlist/vr_core.spice
.options method=gear reltol=1e-4

vsupply vin 0 {vdd}
ven ens 0 dc {vdd} pwl(0 0 2u 0 3u {vdd})
ren ens en_i 1k

* sense current for I_load = 5000 I(isns)
isense vin isns 0
* pass gate at its no-load level
vgate vg 0 dc {vdd - 0.6} pwl(0 {vdd - 0.6} 10u {vdd - 0.6} 10.3u {vdd - 0.9})

* With fb far below vref the fb side of the pair is off and its mirror carries nothing, so the whole
* tail current I_B comes from the source that holds vea near its level in regulation.
vref vref 0 1.2
vfb fb 0 0
vhold vea 0 {vdd - 1.2}
xbuf ibuf ibuf vin vin sg13_hv_pmos w=2u l=1u ng=1 m=1
xdut vin 0 vref fb vea en_i isns vg zc ibuf vr_core

.control
save i(vhold) v(en_i) v(isns)
set wr_singlescale
set wr_vecnames

* I_B against load
dc isense 0 10u 0.05u
let ib = -i(vhold)
wrdata shb_dc.txt ib

* Start up at no load, because the sense unit carries nothing until the soft start brings the gate
* down, and its diode is held at gnd while en_i is low.
alter @isense[dc] = 0
tran 5n 9u
let ib = -i(vhold)
wrdata shb_tran.txt ib v(en_i)

* dynamic branch: the gate falls 0.3 V in 300 ns at 2 mA
alter @isense[dc] = 0.4u
tran 5n 20u
let ib = -i(vhold)
wrdata shb_dyn.txt ib
.endc
.end
