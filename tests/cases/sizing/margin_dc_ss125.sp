* ya_acff_x1: master margin at ss 1.08 V 125 C, CK high, D at the stored 0, by a DC sweep of the current into m
* (second simulation of the margin search); the test inserts the model library and the schematic with m as a port
.temp 125
vdd vdd 0 1.08
vss vss 0 0
vck ck 0 1.08
vd d 0 0
xdut d ck q vdd vss m ya_acff_x1
iinj 0 m dc 0
.nodeset v(m)=0 v(xdut.mb)=1.08 v(q)=0
.dc iinj 0 200u 0.1u
.control
run
set wr_singlescale
wrdata margin.txt v(m)
echo yc done
.endc
.end
