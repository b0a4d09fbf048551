* an inverter pair built from a subcircuit instance, which hiward qa does not flatten
.SUBCKT inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS
.SUBCKT buf X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
X1 y A VDD VSS inv
MN2 X y VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 X y VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS
