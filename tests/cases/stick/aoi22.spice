* four-input AOI
.SUBCKT aoi22 A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
* function Y = !(A1 & A2 | B1 & B2)
MP1 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 Y B1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 Y B2 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 Y B1 n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 n2 B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
