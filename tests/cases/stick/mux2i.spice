* inverting 2:1 multiplexer with its own select inverter
.SUBCKT mux2i A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
* function Y = !(A0 & !S | A1 & S)
MPS SN S VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MNS SN S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP1 p1 A0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y S p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 p2 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 Y SN p2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 n1 A0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y SN n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n2 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 Y S n2 VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
