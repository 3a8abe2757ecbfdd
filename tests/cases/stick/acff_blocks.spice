* the ACFF of cells/ya_acff.py with the master and the slave as sub-blocks, as a routing case
.SUBCKT acff_master D DN CK m mb VDD VSS
xppm m CK D VDD sg13_lv_pmos w=0.45u l=0.13u
xppmb mb CK DN VDD sg13_lv_pmos w=0.45u l=0.13u
xplm m mb VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xnlm m mb xm VSS sg13_lv_nmos w=0.8u l=0.13u
xnacm xm DN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xnhm xm CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xplmb mb m VDD VDD sg13_lv_pmos w=1.0u l=0.13u
xnlmb mb m xmb VSS sg13_lv_nmos w=0.8u l=0.13u
xnacmb xmb D VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xnhmb xmb CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ENDS
.SUBCKT acff_slave m mb CK Q VDD VSS
xnps s CK m VSS sg13_lv_nmos w=0.5u l=0.13u
xnpsb sb CK mb VSS sg13_lv_nmos w=0.5u l=0.13u
xpls s sb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xnls s sb VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xplsb sb s VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xnlsb sb s VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xpq Q sb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xnq Q sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
.SUBCKT acff_blocks D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
* function Q = IQ
* flip_flop IQ clocked_on CK next_state D
xpdi dn D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xndi dn D VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xmaster D dn CK m mb VDD VSS acff_master
xslave m mb CK Q VDD VSS acff_slave
.ENDS
