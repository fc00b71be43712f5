* vr_core flattened and renumbered as an extraction writes it, cut down to the pair and the tail
.subckt vr_core vin gnd vref fb vea en_i isns vg zc ibuf
X0 xea_mirror xea_mirror vin vin sg13_hv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u pre_layout=0
X1 tail fb xea_mirror gnd sg13_hv_nmos w=10u l=2u ng=1
+ ad=3.4p as=3.4p pd=20.68u ps=20.68u pre_layout=0
X2 vea vref tail gnd sg13_hv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u pre_layout=0
X3 VIN EN_I TAIL VIN SG13_HV_PMOS W=1U L=0.45U NG=1 AD=0.34P AS=0.34P PD=2.68U PS=2.68U PRE_LAYOUT=0
X4 xshb_csrc xshb_chain xshb_chain gnd sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X5 xshb_tsrc xshb_chain tail gnd sg13_hv_nmos w = 4u l = 1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X6 tail xshb_chain xshb_tsrc gnd sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0 $ unit B
X7 tail xshb_chain tail gnd sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X8 xshb_tsrc xshb_nmax gnd gnd sg13_hv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
Cw0 tail xshb_chain 1.2f
Cw1 tail gnd 3.4f
.ends
