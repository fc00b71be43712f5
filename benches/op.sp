* plain operating point of vr_ldo, and a DC sweep of the load
.include plain.inc
.param iload=0 tight=0 sweep=0

.csparam tight = {tight}
.csparam sweep = {sweep}

.control
* the second tolerance set, which the kit's MOS needs in transients
if tight > 0
  option method=gear reltol=1e-4
end

save v(vout)
op
let vop = v(vout)
echo "vout $&vop" > op_vout.txt
echo "sweep $&sweep" >> op_vout.txt

* load from 0 to 50 mA in 0.5 mA steps
if sweep > 0
  set wr_singlescale
  set wr_vecnames
  dc iload 0 50m 0.5m
  wrdata op_sweep.txt v(vout)
end
.endc
.end
