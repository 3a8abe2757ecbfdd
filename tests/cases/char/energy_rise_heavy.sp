* ya_cinv2_x1 at ss, 1.08 V, 125 C: A falls with B low into 300 fF, Y rises from the state
* left by A = B = 1; the window runs until Y has settled, and the load's charge is taken from
* where Y starts, which B's falling edge has pushed a little below VSS
.lib '{mos_library}' mos_ss
.include '{netlist}'
.temp 125
.options method=gear reltol=1e-5
xdut a b y vdd vss ya_cinv2_x1
vvdd vdd 0 1.08
vvss vss 0 0
vb b 0 pwl(0 1.08 1n 1.08 1.05n 0)
va a 0 pwl(0 1.08 3n 1.08 3.29n 0)
cload y 0 300f
.control
tran 1p 60n 0 10p
meas tran charge integ i(vvdd) from=2.9n to=60n
meas tran start find v(y) at=2.9n
meas tran final find v(y) at=59.9n
let energy = -1.08 * charge - 300e-15 * 1.08 * (final - start)
echo "yc energy $&energy"
echo "yc final $&final"
echo "yc done"
.endc
.end
