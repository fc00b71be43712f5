* start the operating point in regulation, released and with the bias core on
.nodeset v(vout)=2.5 v(xdut.fb)=1.2 v(xdut.xopen.ss)=0 v(xdut.xopen.en_i)={vdd}
+ v(xdut.xopen.xcore.xshb.nb)=0.6 v(xdut.xopen.xcore.xshb.pb)={vdd - 0.9}
+ v(xdut.xopen.xen.a)=0 v(xdut.xopen.xen.a_b)={vdd}
