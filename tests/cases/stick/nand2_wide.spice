* every device four times the fold limits used by the tests
.SUBCKT nand2_wide A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=4.48u l=0.13u
MN1 Y A n1 VSS sg13_lv_nmos w=2.96u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=2.96u l=0.13u
.ENDS
