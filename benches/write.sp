* ya_acff_x1 master write: with CK low, D from a kit buffer rises and then falls, and both master nodes follow
vdd vdd 0 {vdd}
vss vss 0 0
xdut d ck q vdd vss ya_acff_x1

* D through a kit buffer on its own supply, which gives the ideal step a real edge
vdrive vdrive 0 {vdd}
vdin din 0 pwl(0 0 2n 0 2.02n {vdd} 6n {vdd} 6.02n 0)
xdrive d din vdrive vss sg13g2_buf_1

* CK is tied low by a source because it makes no edge in this run
vck ck 0 0

* Q into a kit inverter on its own supply
vload vload 0 {vdd}
xload qb q vload vss sg13g2_inv_1

* master and slave start low, as D does
.ic v(xdut.m)=0 v(xdut.mb)={vdd} v(xdut.s)=0 v(xdut.sb)={vdd}
.tran 1p 10n

.control
run
meas tran supply find v(vdd) at=1n
let half = supply / 2

* each crossing at half the supply, the master nodes' after the crossing of D
meas tran d_rise when v(d)=$&half rise=1
meas tran m_rise when v(xdut.m)=$&half rise=1 td=$&d_rise
meas tran mb_fall when v(xdut.mb)=$&half fall=1 td=$&d_rise
meas tran d_fall when v(d)=$&half fall=1
meas tran m_fall when v(xdut.m)=$&half fall=1 td=$&d_fall
meas tran mb_rise when v(xdut.mb)=$&half rise=1 td=$&d_fall

* the write ends when the later of m and mb crosses, and a node that never crosses leaves no number
let write_rise_ps = 1e12 * (max(m_rise, mb_fall) - d_rise)
let write_fall_ps = 1e12 * (max(m_fall, mb_rise) - d_fall)
echo write_rise_ps = $&write_rise_ps
echo write_fall_ps = $&write_fall_ps
.endc
.end
