* vr_ldo as a user's plain deck sets it up
.include ../spice/vr_ldo.spice
.include ../spice/vr_ldo_open.spice
.include ../build/netlist/vr_core.spice
.include ../build/netlist/vr_comp.spice
.include ../build/netlist/vr_buf.spice
.include ../build/netlist/vr_pass.spice
.include ../build/netlist/vr_fb.spice
.include ../build/netlist/vr_en.spice
.include ../build/netlist/vr_aw.spice

vsupply vsup 0 {vdd}
rsupply vsup vin 50m
vrefsrc vrefs 0 1.2
rref vrefs vref 10k
ven ens 0 1.2
ren ens en 1k
xdut vin vout vref en 0 vr_ldo
cout vout esr 1u
resr esr 0 10m
iload vout 0 {iload}
