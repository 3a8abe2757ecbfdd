* ya_acff_x1 at tt: a high pulse of CK with both edges at 0.3294 ns, 1 fF on Q, captures the D
* that has changed since a first clock pulse loaded the other value. For either value, one
* flip-flop sees a long pulse, one a pulse of the given width and one 2 ps narrower
.lib '{mos_library}' mos_tt
.include '{netlist}'
.temp 27
.options method=gear reltol=1e-5
.param ramp=0.549n
.param width={width}
.param narrow={width - 2p}
xriserelaxed drise ckrelaxed qrise_relaxed vdd vss ya_acff_x1
xrisewidth drise ckwidth qrise_width vdd vss ya_acff_x1
xrisenarrow drise cknarrow qrise_narrow vdd vss ya_acff_x1
xfallrelaxed dfall ckrelaxed qfall_relaxed vdd vss ya_acff_x1
xfallwidth dfall ckwidth qfall_width vdd vss ya_acff_x1
xfallnarrow dfall cknarrow qfall_narrow vdd vss ya_acff_x1
vvdd vdd 0 1.2
vvss vss 0 0
* D, CK and the supplies are ideal because the Liberty tables are defined for straight ramps from
* rail to rail at a fixed VDD; 0.3294 ns from 20 to 80 percent is 0.549 ns from rail to rail
* the pulses under test are narrower than their ramp, so each is a triangle whose ramps meet at
* (ramp + width) / 2, and its rising 50 % crossing stays at 1.5745 ns. The first pulse and D
* take the fastest slew of the axis to keep the run short
vckrelaxed ckrelaxed 0 pwl(0 0 0.05n 0 0.081n 1.2 0.3n 1.2 0.331n 0 1.3n 0 1.849n 1.2 2.5n 1.2 3.049n 0)
vckwidth ckwidth 0 pwl(0 0 0.05n 0 0.081n 1.2 0.3n 1.2 0.331n 0 1.3n 0
+ {1.3n + (ramp + width) / 2} {1.2 * (ramp + width) / (2 * ramp)} {1.3n + ramp + width} 0)
vcknarrow cknarrow 0 pwl(0 0 0.05n 0 0.081n 1.2 0.3n 1.2 0.331n 0 1.3n 0
+ {1.3n + (ramp + narrow) / 2} {1.2 * (ramp + narrow) / (2 * ramp)} {1.3n + ramp + narrow} 0)
vdrise drise 0 pwl(0 0 0.45n 0 0.481n 1.2)
vdfall dfall 0 pwl(0 1.2 0.45n 1.2 0.481n 0)
crise_relaxed qrise_relaxed 0 1f
crise_width qrise_width 0 1f
crise_narrow qrise_narrow 0 1f
cfall_relaxed qfall_relaxed 0 1f
cfall_width qfall_width 0 1f
cfall_narrow qfall_narrow 0 1f
.control
* uic because a latch has no single operating point; the first clock pulse sets the state
* a 2 ps step cap, because 5 ps moves the clock-to-Q of a narrow pulse by 0.3 ps from 0.5 ps,
* enough to turn the result at the published width, and 2 ps moves it by 0.05 ps
tran 1p 3.3n 0 2p uic
foreach shape relaxed width narrow
  meas tran before find v(qrise_$shape) at=1.2n
  meas tran final find v(qrise_$shape) at=3.2n
  echo "yc rise_{$shape}_before $&before"
  echo "yc rise_{$shape}_final $&final"
  * Q that ends at the old value has no clock-to-Q to measure, and the criterion fails it on its level
  if final > 0.6
    meas tran delay trig v(ck$shape) val=0.6 rise=2 targ v(qrise_$shape) val=0.6 rise=last
    echo "yc rise_{$shape}_delay $&delay"
  end
end
foreach shape relaxed width narrow
  meas tran before find v(qfall_$shape) at=1.2n
  meas tran final find v(qfall_$shape) at=3.2n
  echo "yc fall_{$shape}_before $&before"
  echo "yc fall_{$shape}_final $&final"
  if final < 0.6
    meas tran delay trig v(ck$shape) val=0.6 rise=2 targ v(qfall_$shape) val=0.6 fall=last
    echo "yc fall_{$shape}_delay $&delay"
  end
end
echo "yc done"
.endc
.end
