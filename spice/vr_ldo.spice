* vr_ldo: the regulator

.subckt vr_ldo vin vout vref en gnd
xopen vin vout vref en gnd vea vea vr_ldo_open
.ends vr_ldo
