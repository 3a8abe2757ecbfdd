* ya_acff_x1 slow falling clock: D turns opposite to Q while CK is high, CK falls at the slowest table slew, and Q holds, both values
vdd vdd 0 {vdd}
vss vss 0 0
xdut d ck q vdd vss ya_acff_x1

* D through a kit buffer on its own supply, which gives the ideal step a real edge
vdrive vdrive 0 {vdd}
vdin din 0 pwl(0 0 2.5n 0 2.52n {vdd} 12.5n {vdd} 12.52n 0)
xdrive d din vdrive vss sg13g2_buf_1

* Q into a kit inverter on its own supply
vload vload 0 {vdd}
xload qb q vload vss sg13g2_inv_1

* CK is an ideal straight ramp because the row proves the slew that the Liberty gives as the max_transition
* of the CK pin, and characterisation defines that slew on such a ramp. The falls take 4.179 ns from rail to
* rail, which is 2.5074 ns from 80 to 20 %, the slowest slew of the kit's TIMING_DELAY_7x7ds1 template.
* 0 stored: CK rises at 1 ns, D rises at 2.5 ns, CK falls from 3.821 to 8 ns
* 1 stored: CK rises at 11 ns, D falls at 12.5 ns, CK falls from 13.821 to 18 ns
vck ck 0 pwl(0 0 1n 0 1.02n {vdd} 3.821n {vdd} 8n 0 11n 0 11.02n {vdd} 13.821n {vdd} 18n 0)

* a 2 ps step stops with a timestep too small where the first fall ends, so the step is 5 ps
.tran 5p 20.5n

.control
run
meas tran supply find v(vdd) at=0.5n
let half = supply / 2

* master where each fall ends
meas tran m0 find v(xdut.m) at=8n
meas tran mb0 find v(xdut.mb) at=8n
meas tran m1 find v(xdut.m) at=18n
meas tran mb1 find v(xdut.mb) at=18n

* Q before each fall, and its extremes from the start of the fall to 2.5 ns after its end
meas tran q0 find v(q) at=3.821n
meas tran q0max max v(q) from=3.821n to=10.5n
meas tran q0min min v(q) from=3.821n to=10.5n
meas tran q1 find v(q) at=13.821n
meas tran q1max max v(q) from=13.821n to=20.5n
meas tran q1min min v(q) from=13.821n to=20.5n
let move0 = max(q0max - q0, q0 - q0min)
let move1 = max(q1max - q1, q1 - q1min)

* no number unless the master took the new D in both falls, since otherwise nothing raced
if (m0 > half) & (mb0 < half) & (m1 < half) & (mb1 > half)
  let slow_fall_q_pct = 100 * max(move0, move1) / supply
end
echo slow_fall_q_pct = $&slow_fall_q_pct
.endc
.end
