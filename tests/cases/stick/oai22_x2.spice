* four-input OAI at twice the drive, each device in two fingers
.SUBCKT oai22_x2 A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
* function Y = !((A1 | A2) & (B1 | B2))
MP1 p1 A1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u
MP2 Y A2 p1 VDD sg13_lv_pmos w=2.24u l=0.13u
MP3 p2 B1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u
MP4 Y B2 p2 VDD sg13_lv_pmos w=2.24u l=0.13u
MN1 Y A1 n1 VSS sg13_lv_nmos w=1.48u l=0.13u
MN2 Y A2 n1 VSS sg13_lv_nmos w=1.48u l=0.13u
MN3 n1 B1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u
MN4 n1 B2 VSS VSS sg13_lv_nmos w=1.48u l=0.13u
.ENDS
