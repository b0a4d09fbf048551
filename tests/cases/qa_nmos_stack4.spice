* four-high NMOS stack: a NAND4 written for hiward qa
.SUBCKT nand4 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MN1 Y A n1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 n1 B n2 VSS sg13_lv_nmos w=0.64u l=0.13u
MN3 n2 C n3 VSS sg13_lv_nmos w=0.64u l=0.13u
MN4 n3 D VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MP3 Y C VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MP4 Y D VDD VDD sg13_lv_pmos w=0.72u l=0.13u
.ENDS
