* three-high NMOS stack: a NAND3 written for hiward qa
.SUBCKT nand3 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN1 Y A n1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 n1 B n2 VSS sg13_lv_nmos w=0.64u l=0.13u
MN3 n2 C VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MP3 Y C VDD VDD sg13_lv_pmos w=0.72u l=0.13u
.ENDS
