* two-input OAI
.SUBCKT oai21 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
* function Y = !((A1 | A2) & B)
MP1 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y A2 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y A2 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
