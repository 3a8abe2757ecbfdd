* transmission gate between D and M, driven by complementary clocks
.SUBCKT transmission D M CK CKN VDD VSS
*.PININFO D:I M:O CK:I CKN:I VDD:B VSS:B
MP1 M CKN D VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 M CK D VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
