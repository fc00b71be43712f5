* vr_ldo_open: regulator with the feedback opened at fbo/fbi

.subckt vr_ldo_open vin vout vref en gnd fbo fbi
xcore vin gnd vref fbi vea en_i isns vg zc ibuf vr_core
xcomp vea zc gnd vr_comp
xbuf vin gnd vea vg ibuf en_i ss vr_buf
xpass vin vout vg isns isl vr_pass
xfb vout fbo fbh gnd vr_fb
xen vin gnd en en_i ss vg vea isl fbh vref vr_en

* estimated wire loads
* gate route over the 5000-unit pass array, about 2 mm of Metal2-3
xcwg vg gnd cparasitic C=2p
* core to buffer and compensation, about 150 um
xcwea vea gnd cparasitic C=15f
* divider tap to the core, about 100 um
xcwfb fbo gnd cparasitic C=10f
xcwfbi fbi gnd cparasitic C=5f
* pass drain bus to the vout pad
xcwout vout gnd cparasitic C=1p
.ends vr_ldo_open
