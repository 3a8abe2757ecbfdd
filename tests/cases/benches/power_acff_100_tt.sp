* ya_acff_x1: power of eight at tt 1.20 V 27 C and 100 % data activity, every supply of the group in one, from its current's samples (second simulation of the power bench)
* the model library, the kit's cells and the cell's netlist are inserted by the test
.temp 27
vgroup group 0 1.2
vss vss 0 0
vclock clock_in 0 pulse(0 1.2 0.95n 50p 50p 0.95n 2n)
vdata data_in 0 pulse(0 1.2 2n 50p 50p 1.95n 4n)
xclock clock clock_in group vss sg13g2_buf_2
xdata0 d0 data_in group vss sg13g2_buf_1
xff0 d0 clock q0 group vss ya_acff_x1
cload0 q0 0 5f
xdata1 d1 data_in group vss sg13g2_buf_1
xff1 d1 clock q1 group vss ya_acff_x1
cload1 q1 0 5f
xdata2 d2 data_in group vss sg13g2_buf_1
xff2 d2 clock q2 group vss ya_acff_x1
cload2 q2 0 5f
xdata3 d3 data_in group vss sg13g2_buf_1
xff3 d3 clock q3 group vss ya_acff_x1
cload3 q3 0 5f
xdata4 d4 data_in group vss sg13g2_buf_1
xff4 d4 clock q4 group vss ya_acff_x1
cload4 q4 0 5f
xdata5 d5 data_in group vss sg13g2_buf_1
xff5 d5 clock q5 group vss ya_acff_x1
cload5 q5 0 5f
xdata6 d6 data_in group vss sg13g2_buf_1
xff6 d6 clock q6 group vss ya_acff_x1
cload6 q6 0 5f
xdata7 d7 data_in group vss sg13g2_buf_1
xff7 d7 clock q7 group vss ya_acff_x1
cload7 q7 0 5f
* every master and slave starts low, which spares ngspice a gmin search for the operating point
.ic v(xff0.m)=0 v(xff0.mb)=1.2 v(xff0.s)=0 v(xff0.sb)=1.2
.ic v(xff1.m)=0 v(xff1.mb)=1.2 v(xff1.s)=0 v(xff1.sb)=1.2
.ic v(xff2.m)=0 v(xff2.mb)=1.2 v(xff2.s)=0 v(xff2.sb)=1.2
.ic v(xff3.m)=0 v(xff3.mb)=1.2 v(xff3.s)=0 v(xff3.sb)=1.2
.ic v(xff4.m)=0 v(xff4.mb)=1.2 v(xff4.s)=0 v(xff4.sb)=1.2
.ic v(xff5.m)=0 v(xff5.mb)=1.2 v(xff5.s)=0 v(xff5.sb)=1.2
.ic v(xff6.m)=0 v(xff6.mb)=1.2 v(xff6.s)=0 v(xff6.sb)=1.2
.ic v(xff7.m)=0 v(xff7.mb)=1.2 v(xff7.s)=0 v(xff7.sb)=1.2
.tran 10p 48n
.control
run
wrdata power.txt i(vgroup)
echo yc done
.endc
.end
