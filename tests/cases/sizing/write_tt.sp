* ya_acff_x1: master write at tt 1.20 V 27 C from D at the pin to the later master node, measured by ngspice itself (second simulation)
* the schematic, the model library and the kit's cells are inserted by the test
.temp 27
vdd vdd 0 1.2
vss vss 0 0
vck ck 0 0
vbuf vbuf 0 1.2
vsource source 0 pwl(0 0 3n 0 3.03n 1.2 8n 1.2 8.03n 0)
xbuf d source vbuf vss sg13g2_buf_1
xdut d ck q vdd vss ya_acff_x1
cq q 0 2f
.ic v(xdut.m)=0 v(xdut.mb)=1.2
.tran 0.5p 12n
.control
run
meas tran rise_m trig v(d) val=0.6 rise=1 targ v(xdut.m) val=0.6 rise=1
meas tran rise_mb trig v(d) val=0.6 rise=1 targ v(xdut.mb) val=0.6 fall=1
meas tran fall_m trig v(d) val=0.6 fall=1 targ v(xdut.m) val=0.6 fall=1
meas tran fall_mb trig v(d) val=0.6 fall=1 targ v(xdut.mb) val=0.6 rise=1
echo yc write $&rise_m $&rise_mb $&fall_m $&fall_mb
echo yc done
.endc
.end
