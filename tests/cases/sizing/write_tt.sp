* ya_acff_x1: master write at tt 1.20 V 27 C, measured by ngspice itself (second simulation)
* the schematic and the model library are inserted by the test
.temp 27
vdd vdd 0 1.2
vss vss 0 0
vck ck 0 0
vd d 0 pwl(0 0 3n 0 3.03n 1.2 8n 1.2 8.03n 0)
xdut d ck q vdd vss ya_acff_x1
cq q 0 2f
.ic v(xdut.m)=0 v(xdut.mb)=1.2
.tran 0.5p 12n
.control
run
meas tran rise trig v(d) val=0.6 rise=1 targ v(xdut.m) val=0.6 rise=1
meas tran fall trig v(d) val=0.6 fall=1 targ v(xdut.m) val=0.6 fall=1
echo yc write $&rise $&fall
echo yc done
.endc
.end
