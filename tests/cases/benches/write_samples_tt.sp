* ya_acff_x1: master write at tt 1.20 V 27 C from the waveforms' own samples, D from an sg13g2_buf_1 (second simulation of the write bench)
* the model library, the kit's cells and the cell's netlist are inserted by the test
.temp 27
vdd vdd 0 1.2
vbuf vbuf 0 1.2
vss vss 0 0
vck ck 0 0
vin in 0 pwl(0 0 2n 0 2.02n 1.2 6n 1.2 6.02n 0)
xbuf d in vbuf vss sg13g2_buf_1
xdut d ck q vdd vss ya_acff_x1
cq q 0 2f
.ic v(xdut.m)=0 v(xdut.mb)=1.2 v(xdut.s)=0 v(xdut.sb)=1.2
.tran 0.5p 10n 0 0.5p
.control
run
wrdata write.txt v(d) v(xdut.m) v(xdut.mb)
echo yc done
.endc
.end
