* ya_cinv2_x1 at tt: small-signal capacitance of A with B high and Y held low,
* averaged over the bias of A from rail to rail
.lib '{mos_library}' mos_tt
.include '{netlist}'
.temp 27
xdut a b y vdd vss ya_cinv2_x1
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 dc 0 ac 1
vb b 0 1.2
vy y 0 0
.control
let total = 0
let steps = 24
let step = 0
while step <= steps
  let bias = 1.2 * step / steps
  alter @va[dc] = $&bias
  ac lin 1 1meg 1meg
  let farads = abs(imag(i(va))) / (2 * pi * 1e6)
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
