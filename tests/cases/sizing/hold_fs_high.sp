* ya_acff_x1: retention at fs 1.08 V 125 C, CK stopped high, 0 stored, D high (second simulation)
* the schematic and the model library are inserted by the test
.temp 125
vdd vdd 0 1.08
vss vss 0 0
vck ck 0 1.08
vd d 0 pwl(0 0 2n 0 2.05n 1.08)
xdut d ck q vdd vss ya_acff_x1
cq q 0 2f
.ic v(xdut.m)=0 v(xdut.mb)=1.08 v(xdut.s)=0 v(xdut.sb)=1.08 v(q)=0
.options method=gear
.tran 1n 50u 0 1n
.control
run
wrdata hold.txt v(xdut.m) v(xdut.mb)
echo yc done
.endc
.end
