* two sub-blocks, an inverting C-element and a keeper on its output
.SUBCKT cinv A B Y VDD VSS
MPA p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MNB Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNA n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
.SUBCKT keep Q QN VDD VSS
MP1 Q QN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MP2 QN Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MN1 Q QN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MN2 QN Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
.SUBCKT cinv_keep A B Y YN VDD VSS
*.PININFO A:I B:I Y:O YN:O VDD:B VSS:B
XC A B Y VDD VSS cinv
XK Y YN VDD VSS keep
.ENDS
