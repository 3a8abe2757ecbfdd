* eight ya_acff_x1 and eight sg13g2_dfrbpq_1, each eight clocked through an sg13g2_buf_2 at 500 MHz with every D from an sg13g2_buf_1, at 10 % and 100 % data activity

.subckt acff8 clk a0 a1 a2 a3 a4 a5 a6 a7 vff vck vdata vss
xbuf ck clk vck vss sg13g2_buf_2
xd0 d0 a0 vdata vss sg13g2_buf_1
xd1 d1 a1 vdata vss sg13g2_buf_1
xd2 d2 a2 vdata vss sg13g2_buf_1
xd3 d3 a3 vdata vss sg13g2_buf_1
xd4 d4 a4 vdata vss sg13g2_buf_1
xd5 d5 a5 vdata vss sg13g2_buf_1
xd6 d6 a6 vdata vss sg13g2_buf_1
xd7 d7 a7 vdata vss sg13g2_buf_1
x0 d0 ck q0 vff vss ya_acff_x1
x1 d1 ck q1 vff vss ya_acff_x1
x2 d2 ck q2 vff vss ya_acff_x1
x3 d3 ck q3 vff vss ya_acff_x1
x4 d4 ck q4 vff vss ya_acff_x1
x5 d5 ck q5 vff vss ya_acff_x1
x6 d6 ck q6 vff vss ya_acff_x1
x7 d7 ck q7 vff vss ya_acff_x1
cq0 q0 vss 5f
cq1 q1 vss 5f
cq2 q2 vss 5f
cq3 q3 vss 5f
cq4 q4 vss 5f
cq5 q5 vss 5f
cq6 q6 vss 5f
cq7 q7 vss 5f
.ends

* the kit's flip-flop with its reset held off
.subckt kit8 clk a0 a1 a2 a3 a4 a5 a6 a7 vff vck vdata vss
xbuf ck clk vck vss sg13g2_buf_2
xd0 d0 a0 vdata vss sg13g2_buf_1
xd1 d1 a1 vdata vss sg13g2_buf_1
xd2 d2 a2 vdata vss sg13g2_buf_1
xd3 d3 a3 vdata vss sg13g2_buf_1
xd4 d4 a4 vdata vss sg13g2_buf_1
xd5 d5 a5 vdata vss sg13g2_buf_1
xd6 d6 a6 vdata vss sg13g2_buf_1
xd7 d7 a7 vdata vss sg13g2_buf_1
x0 q0 ck d0 vff vff vss sg13g2_dfrbpq_1
x1 q1 ck d1 vff vff vss sg13g2_dfrbpq_1
x2 q2 ck d2 vff vff vss sg13g2_dfrbpq_1
x3 q3 ck d3 vff vff vss sg13g2_dfrbpq_1
x4 q4 ck d4 vff vff vss sg13g2_dfrbpq_1
x5 q5 ck d5 vff vff vss sg13g2_dfrbpq_1
x6 q6 ck d6 vff vff vss sg13g2_dfrbpq_1
x7 q7 ck d7 vff vff vss sg13g2_dfrbpq_1
cq0 q0 vss 5f
cq1 q1 vss 5f
cq2 q2 vss 5f
cq3 q3 vss 5f
cq4 q4 vss 5f
cq5 q5 vss 5f
cq6 q6 vss 5f
cq7 q7 vss 5f
.ends

vss vss 0 0

* clock into the buffers, rising at 1 ns + k 2 ns
vclk clk 0 pulse(0 {vdd} 0.95n 50p 50p 0.95n 2n)

* data into the drivers changes at the falling clock edges: at 10 % each D toggles once in ten cycles,
* staggered, and at 100 % in every cycle
va0 a0 0 pulse(0 {vdd} 2n 50p 50p 19.95n 40n)
va1 a1 0 pulse(0 {vdd} 4n 50p 50p 19.95n 40n)
va2 a2 0 pulse(0 {vdd} 6n 50p 50p 19.95n 40n)
va3 a3 0 pulse(0 {vdd} 8n 50p 50p 19.95n 40n)
va4 a4 0 pulse(0 {vdd} 10n 50p 50p 19.95n 40n)
va5 a5 0 pulse(0 {vdd} 12n 50p 50p 19.95n 40n)
va6 a6 0 pulse(0 {vdd} 14n 50p 50p 19.95n 40n)
va7 a7 0 pulse(0 {vdd} 16n 50p 50p 19.95n 40n)
vfull full 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* each group has a supply for its flip-flops, one for its clock buffer and one for its data drivers
vff_a10 vff_a10 0 {vdd}
vck_a10 vck_a10 0 {vdd}
vdata_a10 vdata_a10 0 {vdd}
vff_k10 vff_k10 0 {vdd}
vck_k10 vck_k10 0 {vdd}
vdata_k10 vdata_k10 0 {vdd}
vff_a100 vff_a100 0 {vdd}
vck_a100 vck_a100 0 {vdd}
vdata_a100 vdata_a100 0 {vdd}
vff_k100 vff_k100 0 {vdd}
vck_k100 vck_k100 0 {vdd}
vdata_k100 vdata_k100 0 {vdd}

xa10 clk a0 a1 a2 a3 a4 a5 a6 a7 vff_a10 vck_a10 vdata_a10 vss acff8
xk10 clk a0 a1 a2 a3 a4 a5 a6 a7 vff_k10 vck_k10 vdata_k10 vss kit8
xa100 clk full full full full full full full full vff_a100 vck_a100 vdata_a100 vss acff8
xk100 clk full full full full full full full full vff_k100 vck_k100 vdata_k100 vss kit8

* one clock pin of each, driven alone by its own sg13g2_buf_2 through a 0 V source that counts its charge
vpin vpin 0 {vdd}
xpin_clock_a pin_clock_a clk vpin vss sg13g2_buf_2
xpin_clock_k pin_clock_k clk vpin vss sg13g2_buf_2
vmeter_a pin_clock_a pin_a 0
vmeter_k pin_clock_k pin_k 0
xpin_data dpin vss vpin vss sg13g2_buf_1
xpin_a dpin pin_a qpin_a vpin vss ya_acff_x1
xpin_k qpin_k pin_k dpin vpin vpin vss sg13g2_dfrbpq_1
cpin_a qpin_a vss 5f
cpin_k qpin_k vss 5f

.tran 10p 48n

.control
run
meas tran supply find v(vff_a10) at=1n

* 20 cycles from 8 ns, one whole period of the 10 % pattern
meas tran iff_a10 avg i(vff_a10) from=8n to=48n
meas tran ick_a10 avg i(vck_a10) from=8n to=48n
meas tran idata_a10 avg i(vdata_a10) from=8n to=48n
meas tran iff_k10 avg i(vff_k10) from=8n to=48n
meas tran ick_k10 avg i(vck_k10) from=8n to=48n
meas tran idata_k10 avg i(vdata_k10) from=8n to=48n
meas tran iff_a100 avg i(vff_a100) from=8n to=48n
meas tran ick_a100 avg i(vck_a100) from=8n to=48n
meas tran idata_a100 avg i(vdata_a100) from=8n to=48n
meas tran iff_k100 avg i(vff_k100) from=8n to=48n
meas tran ick_k100 avg i(vck_k100) from=8n to=48n
meas tran idata_k100 avg i(vdata_k100) from=8n to=48n

* charge into each clock pin over the rising edge of the buffer's input at 9 ns
meas tran qpin_a integ i(vmeter_a) from=8.9n to=9.9n
meas tran qpin_k integ i(vmeter_k) from=8.9n to=9.9n

let power_acff_10_uw = -1e6 * supply * (iff_a10 + ick_a10 + idata_a10)
let power_kit_10_uw = -1e6 * supply * (iff_k10 + ick_k10 + idata_k10)
let ratio_10 = power_acff_10_uw / power_kit_10_uw
let power_acff_100_uw = -1e6 * supply * (iff_a100 + ick_a100 + idata_a100)
let power_kit_100_uw = -1e6 * supply * (iff_k100 + ick_k100 + idata_k100)
let ratio_100 = power_acff_100_uw / power_kit_100_uw
let clock_acff_uw = -1e6 * supply * ick_a10
let clock_kit_uw = -1e6 * supply * ick_k10
let data_acff_100_uw = -1e6 * supply * idata_a100
let data_kit_100_uw = -1e6 * supply * idata_k100
let ck_pin_ff = 1e15 * qpin_a / supply
let clk_pin_kit_ff = 1e15 * qpin_k / supply
echo power_acff_10_uw = $&power_acff_10_uw
echo power_kit_10_uw = $&power_kit_10_uw
echo ratio_10 = $&ratio_10
echo power_acff_100_uw = $&power_acff_100_uw
echo power_kit_100_uw = $&power_kit_100_uw
echo ratio_100 = $&ratio_100
echo clock_acff_uw = $&clock_acff_uw
echo clock_kit_uw = $&clock_kit_uw
echo data_acff_100_uw = $&data_acff_100_uw
echo data_kit_100_uw = $&data_kit_100_uw
echo ck_pin_ff = $&ck_pin_ff
echo clk_pin_kit_ff = $&clk_pin_kit_ff
.endc
.end
