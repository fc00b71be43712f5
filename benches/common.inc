* bench parts shared by every deck
.include ../spice/vr_ldo.spice
.include ../spice/vr_ldo_open.spice
.include ../build/netlist/vr_core.spice
.include ../build/netlist/vr_comp.spice
.include ../build/netlist/vr_buf.spice
.include ../build/netlist/vr_pass.spice
.include ../build/netlist/vr_fb.spice
.include ../build/netlist/vr_en.spice
.include ../build/netlist/vr_aw.spice
.options method=gear reltol=1e-4

* supply resistance and reference through 10 kOhm (each deck sets vsupply)
rsupply vsup vin 50m
vrefsrc vrefs 0 1.2
rref vrefs vref 10k

* output capacitor, 1 uF with 10 mOhm ESR
cout vout esr 1u
resr esr 0 10m
