* seven signal nets that all cross the middle column: a transmission-gate chain whose stages
* are driven from both ends
.SUBCKT crossing7 A B C D E F G Y VDD VSS
*.PININFO A:I B:I C:I D:I E:I F:I G:I Y:O VDD:B VSS:B
MP1 m1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 m1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 m2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 m2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 m3 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 m3 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 Y m1 p4 VDD sg13_lv_pmos w=1.12u l=0.13u
MP5 p4 m2 p5 VDD sg13_lv_pmos w=1.12u l=0.13u
MP6 p5 m3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN4 Y m1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 Y m2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN6 Y m3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP7 q1 D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN7 q1 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP8 q2 E VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN8 q2 E VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP9 Y q1 p9 VDD sg13_lv_pmos w=1.12u l=0.13u
MP10 p9 q2 p10 VDD sg13_lv_pmos w=1.12u l=0.13u
MP11 p10 F VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN9 Y q1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN10 Y q2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN11 Y F VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP12 Y G VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN12 Y G n12 VSS sg13_lv_nmos w=0.74u l=0.13u
MN13 n12 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
