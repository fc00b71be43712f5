* no operating point for benches/start.inc: two sources of 3 V and 2 V in parallel
vsupply vsup 0 dc 3
vclash vsup 0 dc 2
r1 vsup vout 1k
r2 vout 0 5k
.control
.include start.inc
op
let vop = v(vout)
echo "$&vop" > op_vout.txt
.endc
.end
