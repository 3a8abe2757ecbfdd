* ya_acff_x1 at tt: CK rises at 0.174 ns into 39 fF with D risen long before, Q rises from the 0
* that a first clock pulse has loaded
.lib '{mos_library}' mos_tt
.include '{netlist}'
.temp 27
.options method=gear reltol=1e-5
xdut d ck q vdd vss ya_acff_x1
vvdd vdd 0 1.2
vvss vss 0 0
* D, CK and the supplies are ideal because the Liberty tables are defined for straight ramps from
* rail to rail at a fixed VDD; 0.174 ns from 20 to 80 percent is 0.29 ns from rail to rail
vck ck 0 pwl(0 0 1n 0 1.29n 1.2 2n 1.2 2.29n 0 5n 0 5.29n 1.2)
vd d 0 pwl(0 0 3n 0 3.29n 1.2)
cload q 0 39f
.control
* uic because a latch has no single operating point; the first clock pulse sets the state
tran 1p 8n 0 2p uic
meas tran delay trig v(ck) val=0.6 rise=2 targ v(q) val=0.6 rise=1 td=4.9n
meas tran low when v(q)=0.24 rise=1 td=4.9n
meas tran high when v(q)=0.96 rise=1 td=4.9n
let slew = high - low
echo "yc delay $&delay"
echo "yc slew $&slew"
echo "yc done"
.endc
.end
