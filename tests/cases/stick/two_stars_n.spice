* two separate NMOS stars, four odd leaves each
.SUBCKT two_stars_n A B C D E F G H X Z a b c d e f g h VSS
*.PININFO A:I B:I C:I D:I E:I F:I G:I H:I X:B Z:B a:B b:B c:B d:B e:B f:B g:B h:B VSS:B
MN1 X A a VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 X B b VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 X C c VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 X D d VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 Z E e VSS sg13_lv_nmos w=0.74u l=0.13u
MN6 Z F f VSS sg13_lv_nmos w=0.74u l=0.13u
MN7 Z G g VSS sg13_lv_nmos w=0.74u l=0.13u
MN8 Z H h VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
