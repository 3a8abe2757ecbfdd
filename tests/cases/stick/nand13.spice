* NAND13, one diffusion group with thirteen devices per network
.SUBCKT nand13 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 Y VDD VSS
*.PININFO A1:I A2:I A3:I A4:I A5:I A6:I A7:I A8:I A9:I A10:I A11:I A12:I A13:I Y:O VDD:B VSS:B
MP1 Y A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 Y A3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 Y A4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP5 Y A5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP6 Y A6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP7 Y A7 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP8 Y A8 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP9 Y A9 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP10 Y A10 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP11 Y A11 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP12 Y A12 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP13 Y A13 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 A2 n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n2 A3 n3 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 n3 A4 n4 VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 n4 A5 n5 VSS sg13_lv_nmos w=0.74u l=0.13u
MN6 n5 A6 n6 VSS sg13_lv_nmos w=0.74u l=0.13u
MN7 n6 A7 n7 VSS sg13_lv_nmos w=0.74u l=0.13u
MN8 n7 A8 n8 VSS sg13_lv_nmos w=0.74u l=0.13u
MN9 n8 A9 n9 VSS sg13_lv_nmos w=0.74u l=0.13u
MN10 n9 A10 n10 VSS sg13_lv_nmos w=0.74u l=0.13u
MN11 n10 A11 n11 VSS sg13_lv_nmos w=0.74u l=0.13u
MN12 n11 A12 n12 VSS sg13_lv_nmos w=0.74u l=0.13u
MN13 n12 A13 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
