* vr_ldo_open: regulator opened between the amplifier output and the gate buffer

.subckt vr_ldo_open vin vout vref en gnd vea bufin
xcore vin gnd vref fb vea en_i isns vg zc ibuf vr_core
xcomp vea zc vin gnd vr_comp
xbuf vin gnd bufin vg ibuf en_i ss vr_buf
xpass vin vout vg isns isl vr_pass
xfb vout fb fbh gnd vr_fb
xen vin gnd en en_i ss vg vea isl fbh vref vr_en
xaw vin gnd vea vout en_i ibuf vr_aw

* estimated wire loads between the blocks; vr_core's own wiring comes from its extraction
* gate route over the 5000-unit pass array, about 2 mm of Metal2-3
xcwg vg gnd cparasitic C=2p
* core to compensation and buffer, about 150 um, split at the opening
xcwea vea gnd cparasitic C=10f
xcwbuf bufin gnd cparasitic C=5f
* divider tap to the core, about 100 um
xcwfb fb gnd cparasitic C=15f
* pass drain bus to the vout pad
xcwout vout gnd cparasitic C=1p
.ends vr_ldo_open
