* ya_acff_x1 at tt: D rises at 0.3294 ns around CK rising at 0.0186 ns, 1 fF on Q, in three
* flip-flops that hold the 1 loaded by a first clock pulse and then see D fall. D stays low in the
* first, and rises at the given hold time and at 2 ps less in the other two
.lib '{mos_library}' mos_tt
.include '{netlist}'
.temp 27
.options method=gear reltol=1e-5
.param hold={hold}
.param early={hold - 2p}
xrelaxed drelaxed ck qrelaxed vdd vss ya_acff_x1
xhold dhold ck qhold vdd vss ya_acff_x1
xearly dearly ck qearly vdd vss ya_acff_x1
vvdd vdd 0 1.2
vvss vss 0 0
* D, CK and the supplies are ideal because the Liberty tables are defined for straight ramps from
* rail to rail at a fixed VDD; 0.0186 ns from 20 to 80 percent is 0.031 ns from rail to rail and
* 0.3294 ns is 0.549 ns, so CK crosses 50 % at 1.6155 ns and D starts 0.2745 ns before its own 50 %
vck ck 0 pwl(0 0 0.05n 0 0.081n 1.2 0.3n 1.2 0.331n 0 1.6n 0 1.631n 1.2)
vdrelaxed drelaxed 0 pwl(0 1.2 0.4n 1.2 0.949n 0)
vdhold dhold 0 pwl(0 1.2 0.4n 1.2 0.949n 0 {1.341n + hold} 0 {1.89n + hold} 1.2)
vdearly dearly 0 pwl(0 1.2 0.4n 1.2 0.949n 0 {1.341n + early} 0 {1.89n + early} 1.2)
crelaxed qrelaxed 0 1f
chold qhold 0 1f
cearly qearly 0 1f
.control
* uic because a latch has no single operating point; the first clock pulse sets the state
* a 1 ps step cap, because 5 ps moves the clock-to-Q figures by up to 0.6 ps from 0.5 ps, enough
* to turn the result at the published hold time, and 1 ps moves them by less than 0.03 ps
tran 1p 2.5n 0 1p uic
meas tran relaxed trig v(ck) val=0.6 rise=2 targ v(qrelaxed) val=0.6 fall=last
echo "yc relaxed $&relaxed"
foreach name hold early
  meas tran before find v(q$name) at=1.5n
  meas tran final find v(q$name) at=2.4n
  echo "yc {$name}_before $&before"
  echo "yc {$name}_final $&final"
  * Q that ends high has no clock-to-Q to measure, and the criterion fails it on its level
  if final < 0.6
    meas tran delay trig v(ck) val=0.6 rise=2 targ v(q$name) val=0.6 fall=last
    echo "yc {$name}_delay $&delay"
  end
end
echo "yc done"
.endc
.end
