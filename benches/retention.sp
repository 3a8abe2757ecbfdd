* ya_acff_x1 retention: CK stopped high and then low for 50 us each, D opposite to the stored value, both values
vdd vdd 0 {vdd}
vss vss 0 0
xdut d ck q vdd vss ya_acff_x1
cq q 0 2f

* 0 stored: CK high 1 to 51 us, low 51 to 101 us; 1 stored: CK high 101 to 151 us, low 151 to 201 us
vck ck 0 pwl(0 {vdd} 51u {vdd} 51.00002u 0 101u 0 101.00002u {vdd} 151u {vdd} 151.00002u 0)
vd d 0 pwl(0 0 1u 0 1.00002u {vdd} 101.5u {vdd} 101.50002u 0)

.ic v(xdut.m)=0 v(xdut.mb)={vdd} v(xdut.s)=0 v(xdut.sb)={vdd} v(q)=0
.options method=gear
.tran 5n 201u 0 5n

.control
run
meas tran supply find v(vdd) at=0.5u
* stored 0, CK high: the master, the slave and Q
meas tran m0 max v(xdut.m) from=1.1u to=51u
meas tran mb0 min v(xdut.mb) from=1.1u to=51u
meas tran s0 max v(xdut.s) from=1.1u to=51u
meas tran sb0 min v(xdut.sb) from=1.1u to=51u
meas tran q0 max v(q) from=1.1u to=51u
* stored 0, CK low: the slave and Q, since the master follows D
meas tran s0l max v(xdut.s) from=51.1u to=101u
meas tran sb0l min v(xdut.sb) from=51.1u to=101u
meas tran q0l max v(q) from=51.1u to=101u
* stored 1, CK high
meas tran m1 min v(xdut.m) from=101.6u to=151u
meas tran mb1 max v(xdut.mb) from=101.6u to=151u
meas tran s1 min v(xdut.s) from=101.6u to=151u
meas tran sb1 max v(xdut.sb) from=101.6u to=151u
meas tran q1 min v(q) from=101.6u to=151u
* stored 1, CK low
meas tran s1l min v(xdut.s) from=151.1u to=201u
meas tran sb1l max v(xdut.sb) from=151.1u to=201u
meas tran q1l min v(q) from=151.1u to=201u
let high = max(max(max(m0, supply - mb0), max(s0, supply - sb0)), q0)
let high = max(high, max(max(max(supply - m1, mb1), max(supply - s1, sb1)), supply - q1))
let low = max(max(s0l, supply - sb0l), q0l)
let low = max(low, max(max(supply - s1l, sb1l), supply - q1l))
let hold_high_pct = 100 * high / supply
let hold_low_pct = 100 * low / supply
echo hold_high_pct = $&hold_high_pct
echo hold_low_pct = $&hold_low_pct
.endc
.end
