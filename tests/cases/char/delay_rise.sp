* ya_cinv2_x1 at tt: A falls with B low, Y rises from the state left by A = B = 1
.lib '{mos_library}' mos_tt
.include '{netlist}'
.temp 27
.options method=gear reltol=1e-5
xdut a b y vdd vss ya_cinv2_x1
vvdd vdd 0 1.2
vvss vss 0 0
* 0.174 ns from 20 to 80 percent is 0.29 ns from rail to rail
vb b 0 pwl(0 1.2 1n 1.2 1.05n 0)
va a 0 pwl(0 1.2 3n 1.2 3.29n 0)
cload y 0 39f
.control
tran 1p 6n 0 2p
meas tran delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran low when v(y)=0.24 rise=1
meas tran high when v(y)=0.96 rise=1
let slew = high - low
echo "yc delay $&delay"
echo "yc slew $&slew"
echo "yc done"
.endc
.end
