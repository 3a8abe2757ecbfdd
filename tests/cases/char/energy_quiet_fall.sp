* ya_cinv2_x1 at ss, 1.08 V, 125 C: B falls at 0.3294 ns with A high and 1 fF on Y, so Y lets go of
* VSS and no output moves between rails; VDD's charge over the window less the leakage of A & !B
.lib '{mos_library}' mos_ss
.include '{netlist}'
.temp 125
* reltol 1e-4 and the 5 ps step of the characteriser, because the leakage term is under 0.1 percent
* of this energy and a finer step alone moves the energy by 0.05 percent
.options method=gear reltol=1e-4
xdut a b y vdd vss ya_cinv2_x1
vvdd vdd 0 1.08
vvss vss 0 0
* Y is driven low by A = B = 1 from the start; 0.3294 ns from 20 to 80 percent is 0.549 ns in all
va a 0 1.08
vb b 0 pwl(0 1.08 1n 1.08 1.549n 0)
cload y 0 1f
* a copy held in the final state, for its leakage from VDD at the operating point
xlater a low ylater vddlater vss ya_cinv2_x1
vvddlater vddlater 0 1.08
vlow low 0 0
.control
op
let leakage = -1.08 * i(vvddlater)
echo "yc leakage $&leakage"
tran 1p 3n 0 5p
* the ramp, 1 ns, and 30 ns/pF times 1 fF
let window = 0.549n + 1n + 0.03n
meas tran charge integ i(vvdd) from=1n to=2.579n
meas tran before find v(y) at=1n
meas tran after find v(y) at=2.579n
let energy = -1.08 * charge - op1.leakage * window
echo "yc window $&window"
echo "yc before $&before"
echo "yc after $&after"
echo "yc energy $&energy"
echo "yc done"
.endc
.end
