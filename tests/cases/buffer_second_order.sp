* known steps for the buffer measurement: series RLC at 5 MHz, zeta 0.4 and 0.6
.options method=gear reltol=1e-6
vhold hold 0 2.6
vstep_released in_released hold pwl(0 0 5u 0 5.002u 0.5m 10u 0.5m 10.002u 0)
rdamp_released in_released mid_released 25.298
lres_released mid_released vg_released 1u
cres_released vg_released 0 1n
vstep_armed in_armed hold pwl(0 0 5u 0 5.002u 0.5m 10u 0.5m 10.002u 0)
rdamp_armed in_armed mid_armed 37.947
lres_armed mid_armed vg_armed 1u
cres_armed vg_armed 0 1n
.control
op
echo "released_ipass 0.0100" > buffer_op.txt
echo "armed_ipass 0.0101" >> buffer_op.txt
echo "iload 0.01" >> buffer_op.txt
set wr_singlescale
set wr_vecnames
tran 1n 15u 0 1n
let released_in = v(in_released) - v(hold)
let released_vg = v(vg_released)
let armed_in = v(in_armed) - v(hold)
let armed_vg = v(vg_armed)
wrdata buffer.txt released_in released_vg armed_in armed_vg
.endc
.end
