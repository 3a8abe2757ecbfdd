* ya_cinv2_x1 at tt: small-signal capacitance of Y with A high and B low, so that Y floats,
* averaged over the bias of Y from rail to rail
.lib '{mos_library}' mos_tt
.include '{netlist}'
.temp 27
xdut a b y vdd vss ya_cinv2_x1
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 1.2
vb b 0 0
vy y 0 dc 0 ac 1
.control
let total = 0
let steps = 24
let step = 0
while step <= steps
  let bias = 1.2 * step / steps
  alter @vy[dc] = $&bias
  ac lin 1 1meg 1meg
  let farads = abs(imag(i(vy))) / (2 * pi * 1e6)
  if step = 0 or step = steps
    let total = total + farads / 2
  else
    let total = total + farads
  end
  setplot const
  destroy all
  let step = step + 1
end
let average = total / steps
echo "yc capacitance $&average"
echo "yc done"
.endc
.end
