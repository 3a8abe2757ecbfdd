* 1481 nm does not divide into three equal fingers of whole nm
.SUBCKT uneven A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=1.481u l=0.13u
.ENDS
