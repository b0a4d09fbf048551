* one NMOS stack with a two-high and a four-high branch, the deep first in the netlist
.SUBCKT branches Y A B C D E VDD VSS
*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B
MZ Y A n1 VSS sg13_lv_nmos w=0.64u l=0.13u
MB n1 C n2 VSS sg13_lv_nmos w=0.64u l=0.13u
MC n2 D n3 VSS sg13_lv_nmos w=0.64u l=0.13u
MD n3 E VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MA n1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MP2 Y B p1 VDD sg13_lv_pmos w=0.72u l=0.13u
MP3 p1 C VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MP4 p1 D VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MP5 p1 E VDD VDD sg13_lv_pmos w=0.72u l=0.13u
.ENDS
