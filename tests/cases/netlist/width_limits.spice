* widths exactly at both limits
.SUBCKT ya_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* function Y = !A
xp Y A VDD VDD sg13_lv_pmos w='100u' l='0.13u' ng='1' m='1'
xn Y A VSS VSS sg13_lv_nmos w='0.1u' l='0.13u' ng='1' m='1'
.ENDS
