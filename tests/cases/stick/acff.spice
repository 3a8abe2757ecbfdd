* the ACFF of cells/ya_acff.py, flat, as a routing case

.SUBCKT acff
+ D CK Q VDD VSS 
*.PININFO D:I CK:I Q:O VDD:B VSS:B
* function Q = IQ
* critical m mb
* critical s sb
* flip_flop IQ clocked_on CK next_state D
* No parameters

xpdi
+ dn D VDD VDD 
+ sg13_lv_pmos
+ w='0.6u' l='0.13u' ng='1' m='1' 

xndi
+ dn D VSS VSS 
+ sg13_lv_nmos
+ w='0.4u' l='0.13u' ng='1' m='1' 

xppm
+ m CK D VDD 
+ sg13_lv_pmos
+ w='0.45u' l='0.13u' ng='1' m='1' 

xppmb
+ mb CK dn VDD 
+ sg13_lv_pmos
+ w='0.45u' l='0.13u' ng='1' m='1' 

xplm
+ m mb VDD VDD 
+ sg13_lv_pmos
+ w='1u' l='0.13u' ng='1' m='1' 

xnlm
+ m mb xm VSS 
+ sg13_lv_nmos
+ w='0.8u' l='0.13u' ng='1' m='1' 

xnacm
+ xm dn VSS VSS 
+ sg13_lv_nmos
+ w='0.8u' l='0.13u' ng='1' m='1' 

xnhm
+ xm CK VSS VSS 
+ sg13_lv_nmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xplmb
+ mb m VDD VDD 
+ sg13_lv_pmos
+ w='1u' l='0.13u' ng='1' m='1' 

xnlmb
+ mb m xmb VSS 
+ sg13_lv_nmos
+ w='0.8u' l='0.13u' ng='1' m='1' 

xnacmb
+ xmb D VSS VSS 
+ sg13_lv_nmos
+ w='0.8u' l='0.13u' ng='1' m='1' 

xnhmb
+ xmb CK VSS VSS 
+ sg13_lv_nmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xnps
+ s CK m VSS 
+ sg13_lv_nmos
+ w='0.5u' l='0.13u' ng='1' m='1' 

xnpsb
+ sb CK mb VSS 
+ sg13_lv_nmos
+ w='0.5u' l='0.13u' ng='1' m='1' 

xpls
+ s sb VDD VDD 
+ sg13_lv_pmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xnls
+ s sb VSS VSS 
+ sg13_lv_nmos
+ w='0.4u' l='0.13u' ng='1' m='1' 

xplsb
+ sb s VDD VDD 
+ sg13_lv_pmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xnlsb
+ sb s VSS VSS 
+ sg13_lv_nmos
+ w='0.4u' l='0.13u' ng='1' m='1' 

xpq
+ Q sb VDD VDD 
+ sg13_lv_pmos
+ w='1.12u' l='0.13u' ng='1' m='1' 

xnq
+ Q sb VSS VSS 
+ sg13_lv_nmos
+ w='0.74u' l='0.13u' ng='1' m='1' 

.ENDS

