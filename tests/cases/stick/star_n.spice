* NMOS star, centre X with four odd leaves, no PMOS
.SUBCKT star_n A B C D X a b c d VSS
*.PININFO A:I B:I C:I D:I X:B a:B b:B c:B d:B VSS:B
MN1 X A a VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 X B b VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 X C c VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 X D d VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
