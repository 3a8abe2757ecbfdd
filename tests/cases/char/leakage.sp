* ya_cinv2_x1 at ss, 1.08 V, 125 C: power drawn with A and B high
.lib '{mos_library}' mos_ss
.include '{netlist}'
.temp 125
xdut a b y vdd vss ya_cinv2_x1
vvdd vdd 0 1.08
vvss vss 0 0
va a 0 1.08
vb b 0 1.08
.control
op
let power = -1.08 * (i(vvdd) + i(va) + i(vb))
echo "yc power $&power"
echo "yc done"
.endc
.end
