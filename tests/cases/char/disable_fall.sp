* ya_cinv2_x1 at tt: A rises with B low, Y lets go of VDD against a 100 kohm pull to VSS
.lib '{mos_library}' mos_tt
.include '{netlist}'
.temp 27
.options method=gear reltol=1e-5
xdut a b y vdd vss ya_cinv2_x1
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 pwl(0 0 1n 0 1.29n 1.2)
vb b 0 0
cload y 0 1f
rpull y vss 100k
.control
tran 1p 4n 0 2p
meas tran start find v(y) at=0.9n
let mark = start - 0.12
meas tran delay trig v(a) val=0.6 rise=1 targ v(y) val=$&mark fall=1
echo "yc delay $&delay"
echo "yc done"
.endc
.end
