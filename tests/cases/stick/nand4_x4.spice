* four PMOS and eight NMOS fingers per input at the test limits
.SUBCKT nand4_x4 A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
MP2 Y B VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
MP3 Y C VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
MP4 Y D VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
MN1 Y A n1 VSS sg13_lv_nmos w=5.92u l=0.13u
MN2 n1 B n2 VSS sg13_lv_nmos w=5.92u l=0.13u
MN3 n2 C n3 VSS sg13_lv_nmos w=5.92u l=0.13u
MN4 n3 D VSS VSS sg13_lv_nmos w=5.92u l=0.13u
.ENDS
