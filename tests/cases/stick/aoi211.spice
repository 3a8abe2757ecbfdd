* four-input AOI with one AND pair
.SUBCKT aoi211 A1 A2 B C Y VDD VSS
*.PININFO A1:I A2:I B:I C:I Y:O VDD:B VSS:B
* function Y = !(A1 & A2 | B | C)
MP1 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 p2 B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 Y C p2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
