* known operating point in regulation for the probe of benches/start.inc: 3 V over 1 k and 5 k, vout = 2.5 V
vsupply vsup 0 dc 3
r1 vsup vout 1k
r2 vout 0 5k
c1 vout 0 1n
.control
.include start.inc
op
let vop = v(vout)
echo "$&vop" > op_vout.txt
.endc
.end
