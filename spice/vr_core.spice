* vr_core: error amplifier with its shaped-hybrid bias

.subckt vr_core vin gnd vref fb vea en_i isns vg zc ibuf
xea vin gnd vref fb vea tail en_i vr_ea
xshb vin gnd en_i isns vg tail zc ibuf vr_shb
.ends vr_core
