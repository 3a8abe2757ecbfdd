* ya_acff_x1: a strike on the master node m holding 0, CK high, D high, at tt 1.20 V 27 C (second simulation of the critical charge)
* the schematic with the pulse source, the model library and the charge in fC are inserted by the test
.temp 27
.param charge = {charge}
vdd vdd 0 1.2
vss vss 0 0
vck ck 0 1.2
vd d 0 1.2
xdut d ck q vdd vss ya_acff_x1
cq q 0 2f
.ic v(xdut.m)=0 v(xdut.mb)=1.2 v(xdut.s)=0 v(xdut.sb)=1.2 v(q)=0
.tran 2p 8n 0 2p
.control
run
meas tran final find v(xdut.m) at=7.9n
meas tran q_final find v(q) at=7.9n
echo yc final $&final $&q_final
echo yc done
.endc
.end
