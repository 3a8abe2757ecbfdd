* inverting C-element, series-series, no keeper
.SUBCKT cinv2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MPA p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MNB Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MNA n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
