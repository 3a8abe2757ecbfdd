* ya_acff_x1 at tt: D rises at 0.3294 ns against CK rising at 0.3294 ns, 1 fF on Q, in three
* flip-flops that hold the 0 loaded by a first clock pulse; D rises long before the edge, at the
* given setup time and at 2 ps less
.lib '{mos_library}' mos_tt
.include '{netlist}'
.temp 27
.options method=gear reltol=1e-5
.param setup={setup}
.param early={setup - 2p}
xrelaxed drelaxed ck qrelaxed vdd vss ya_acff_x1
xsetup dsetup ck qsetup vdd vss ya_acff_x1
xearly dearly ck qearly vdd vss ya_acff_x1
vvdd vdd 0 1.2
vvss vss 0 0
* D, CK and the supplies are ideal because the Liberty tables are defined for straight ramps from
* rail to rail at a fixed VDD; 0.3294 ns from 20 to 80 percent is 0.549 ns from rail to rail, and
* CK crosses 50 % at 3.7745 ns
vck ck 0 pwl(0 0 0.2n 0 0.749n 1.2 1.5n 1.2 2.049n 0 3.5n 0 4.049n 1.2)
vdrelaxed drelaxed 0 pwl(0 0 2.2n 0 2.749n 1.2)
vdsetup dsetup 0 pwl(0 0 {3.5n - setup} 0 {4.049n - setup} 1.2)
vdearly dearly 0 pwl(0 0 {3.5n - early} 0 {4.049n - early} 1.2)
crelaxed qrelaxed 0 1f
csetup qsetup 0 1f
cearly qearly 0 1f
.control
* uic because a latch has no single operating point; the first clock pulse sets the state
* a 5 ps step cap moves these clock-to-Q figures by less than 1 ps from 0.5 ps with reltol 1e-6,
* and at 2 ps ngspice stops with a timestep too small at the D and CK breakpoints
tran 1p 5.5n 0 5p uic
meas tran relaxed trig v(ck) val=0.6 rise=2 targ v(qrelaxed) val=0.6 rise=last
echo "yc relaxed $&relaxed"
foreach name setup early
  meas tran before find v(q$name) at=3.5n
  meas tran final find v(q$name) at=5.5n
  echo "yc {$name}_before $&before"
  echo "yc {$name}_final $&final"
  * Q that ends low has no crossing to measure, and the criterion fails it on its level
  if final > 0.6
    meas tran delay trig v(ck) val=0.6 rise=2 targ v(q$name) val=0.6 rise=last
    echo "yc {$name}_delay $&delay"
  end
end
echo "yc done"
.endc
.end
