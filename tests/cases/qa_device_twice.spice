* a NAND2 whose second NMOS repeats the first one's name
.SUBCKT nand2_twice Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A n1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.72u l=0.13u
.ENDS
