* two rppd strips in series and a shorted dummy, as Magic extracts them
.subckt vr_core a b gnd
X1 a j gnd rppd l=100u w=0.5u
X2 j b gnd rppd l=100u w=0.5u
X3 gnd gnd gnd rppd l=100u w=0.5u
Cw0 gnd body1 1e-14
Cw1 a body1 3e-17
Cw2 j body1 3e-17
Cw3 gnd body2 1e-14
Cw4 j body2 3e-17
Cw5 b body2 3e-17
Cw6 body1 body2 2e-15
Cw7 gnd body3 1e-14
Cw8 body2 body3 2e-15
Cw9 a b 1e-15
Rfloat0 body1 0 1e15
Rfloat1 body2 0 1e15
Rfloat2 body3 0 1e15
.ends vr_core
