* known operating point out of regulation for benches/start.inc: 3 V over 1 k and 2 k, vout = 2 V
vsupply vsup 0 dc 3
r1 vsup vout 1k
r2 vout 0 2k
c1 vout 0 1n
.control
.include start.inc
op
let vop = v(vout)
echo "$&vop" > op_vout.txt
.endc
.end
