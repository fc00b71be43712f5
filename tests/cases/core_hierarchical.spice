* vr_core as the schematic nests it, cut down to the pair, the chain and the tail sinks
.subckt vr_core vin gnd vref fb vea en_i isns vg zc ibuf
xea vin gnd vref fb vea tail en_i vr_ea
xshb vin gnd en_i isns vg tail zc ibuf vr_shb
.ends vr_core

.subckt vr_ea vin gnd vref fb vea tail en_i
XM3 mirror mirror vin vin sg13_hv_pmos w=20u l=2u ng=1 m=1
XM4 vea mirror vin vin sg13_hv_pmos w=20u l=2u ng=1 m=1
XM1 mirror fb tail gnd sg13_hv_nmos w=10u l=2u ng=1 m=1
XM2 vea vref tail gnd sg13_hv_nmos w=10u l=2u ng=1 m=1
.ends

.subckt vr_shb vin gnd en_i isns vg tail zc ibuf
XMOFFT tail en_i vin vin sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMHYB1 chain sum vin vin sg13_hv_pmos w=8u l=2u ng=1 m=1
XMCH chain chain csrc gnd sg13_hv_nmos w=4u l=1u ng=1 m=1
XMTAIL1 tail chain tsrc gnd sg13_hv_nmos w=4u l=1u ng=1 m=1
XMTAIL2 tail chain tsrc gnd sg13_hv_nmos w=4u l=1u ng=1 m=1
XMCLT1 tsrc nmax gnd gnd sg13_hv_nmos w=4u l=10u ng=1 m=1
XCDYN vg dq cap_cmim w=32e-6 l=32e-6 m=1
.ends
