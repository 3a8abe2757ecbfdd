* PMOS star needing one break over an NMOS series chain needing none
.SUBCKT star_p_chain_n A B C D X Y a b c d VDD VSS
*.PININFO A:I B:I C:I D:I X:B Y:B a:B b:B c:B d:B VDD:B VSS:B
MP1 X A a VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 X B b VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 X C c VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 X D d VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n2 C n3 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 n3 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
