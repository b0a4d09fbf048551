* a NAND2 without *.PININFO
.SUBCKT nand2_bare Y A B VDD VSS
MN1 Y A n1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.72u l=0.13u
.ENDS
