* ya_acff_x1 at tt: CK rises at 0.0186 ns into 64.8 fF with D risen long before, and Q rises from the
* 0 that a first clock pulse has loaded. The charge from VDD is taken from the start of the CK ramp
.lib '{mos_library}' mos_tt
.include '{netlist}'
.temp 27
.options method=gear reltol=1e-5
.param load=64.8f
.csparam load={load}
xdut d ck q vdd vss ya_acff_x1
vvdd vdd 0 1.2
vvss vss 0 0
* D, CK and the supplies are ideal because the Liberty tables are defined for straight ramps from
* rail to rail at a fixed VDD; the measured edge takes 0.0186 ns from 20 to 80 percent, 0.031 ns from
* rail to rail, and the loading pulse before it 0.29 ns
vck ck 0 pwl(0 0 0.05n 0 0.34n 1.2 0.6n 1.2 0.89n 0 1.5n 0 1.531n 1.2)
vd d 0 pwl(0 0 0.9n 0 0.931n 1.2)
cload q 0 {load}
.control
* uic because a latch has no single operating point; the first clock pulse sets the state
tran 1p 3.6n 0 5p uic
meas tran charge integ i(vvdd) from=1.5n to=3.5n
meas tran before find v(q) at=1.5n
meas tran final find v(q) at=3.5n
let window = 3.5n - 1.5n
echo "yc charge $&charge"
echo "yc window $&window"
echo "yc before $&before"
echo "yc final $&final"
meas tran last find i(vvdd) at=3.5n
echo "yc last $&last"
echo "yc load $&load"
echo "yc done"
.endc
.end
