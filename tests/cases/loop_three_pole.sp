* known loop for the gain margin: gain 909, poles at 100 Hz, 100 kHz and 1 MHz
.options method=gear reltol=1e-6
rin bufin 0 10k
eamp a 0 bufin 0 -1000
rp1 a p1 1k
cp1 p1 0 1.5915494u
ebuf b 0 p1 0 1
rp2 b p2 1k
cp2 p2 0 1.5915494n
ebuf2 d 0 p2 0 1
rp3 d p3 1k
cp3 p3 0 159.15494p
eout c 0 p3 0 1
rout c vea 1k
vprobe bufin vea dc 0 ac 0
iprobe 0 vea dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 200 10m 100meg
wrdata loop_v.txt v(vea) v(bufin)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 200 10m 100meg
wrdata loop_i.txt i(vprobe)
.endc
.end
