* ya_acff_x1 master write: with CK low, D rises and falls, and the master node m follows
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 0
vd d 0 pwl(0 0 2n 0 2.02n {vdd} 6n {vdd} 6.02n 0)
xdut d ck q vdd vss ya_acff_x1
cq q 0 2f

* master and slave start low, opposite to the first data value
.ic v(xdut.m)=0 v(xdut.mb)={vdd} v(xdut.s)=0 v(xdut.sb)={vdd}
.tran 1p 10n

.control
run
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran rise trig v(d) val=$&half rise=1 targ v(xdut.m) val=$&half rise=1
meas tran fall trig v(d) val=$&half fall=1 targ v(xdut.m) val=$&half fall=1
let write_rise_ps = rise * 1e12
let write_fall_ps = fall * 1e12
echo write_rise_ps = $&write_rise_ps
echo write_fall_ps = $&write_fall_ps
.endc
.end
