* ya_cinv2_x1 at tt: A rises with B high, Y falls; charge drawn from VDD
.lib '{mos_library}' mos_tt
.include '{netlist}'
.temp 27
.options method=gear reltol=1e-5
xdut a b y vdd vss ya_cinv2_x1
vvdd vdd 0 1.2
vvss vss 0 0
* Y is first driven high by A = B = 0, then left floating by B rising
va a 0 pwl(0 0 3n 0 3.29n 1.2)
vb b 0 pwl(0 0 1n 0 1.05n 1.2)
cload y 0 39f
.control
tran 1p 6n 0 2p
meas tran charge integ i(vvdd) from=2.9n to=6n
let energy = -1.2 * charge
echo "yc energy $&energy"
echo "yc done"
.endc
.end
