* PMOS series chain needing no break over an NMOS star needing one
.SUBCKT chain_p_star_n A B C D X Y a b c d VDD VSS
*.PININFO A:I B:I C:I D:I X:B Y:B a:B b:B c:B d:B VDD:B VSS:B
MP1 Y A p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 p1 B p2 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 p2 C p3 VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 p3 D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 X A a VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 X B b VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 X C c VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 X D d VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
