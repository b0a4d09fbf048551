* four-high PMOS stack: a NOR4 in the X-line form of ihp-hdl21
.SUBCKT nor4
+ Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
xnmos_a Y A VSS VSS sg13_lv_nmos w='0.44u' l='0.13u' ng='1' m='1'
xnmos_b Y B VSS VSS sg13_lv_nmos w='0.44u' l='0.13u' ng='1' m='1'
xnmos_c Y C VSS VSS sg13_lv_nmos w='0.44u' l='0.13u' ng='1' m='1'
xnmos_d Y D VSS VSS sg13_lv_nmos w='0.44u' l='0.13u' ng='1' m='1'
xpmos_a p1 A VDD VDD
+ sg13_lv_pmos w='1.12u' l='0.13u' ng='1' m='1'
xpmos_b p2 B p1 VDD sg13_lv_pmos w='1.12u' l='0.13u' ng='1' m='1'
xpmos_c p3 C p2 VDD sg13_lv_pmos w='1.12u' l='0.13u' ng='1' m='1'
xpmos_d Y D p3 VDD sg13_lv_pmos w='1.12u' l='0.13u' ng='1' m='1'
.ENDS
