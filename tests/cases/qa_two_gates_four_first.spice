* two NMOS stacks of unequal depth in two gates, the four first in the netlist
.SUBCKT two_gates Y4 Y5 I1 I2 I3 I4 I5 VDD VSS
*.PININFO I1:I I2:I I3:I I4:I I5:I Y4:O Y5:O VDD:B VSS:B
MF1 Y4 I1 Y4_n1 VSS sg13_lv_nmos w=0.64u l=0.13u
MF2 Y4_n1 I2 Y4_n2 VSS sg13_lv_nmos w=0.64u l=0.13u
MF3 Y4_n2 I3 Y4_n3 VSS sg13_lv_nmos w=0.64u l=0.13u
MF4 Y4_n3 I4 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MPF1 Y4 I1 VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MPF2 Y4 I2 VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MPF3 Y4 I3 VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MPF4 Y4 I4 VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MG1 Y5 I1 Y5_n1 VSS sg13_lv_nmos w=0.64u l=0.13u
MG2 Y5_n1 I2 Y5_n2 VSS sg13_lv_nmos w=0.64u l=0.13u
MG3 Y5_n2 I3 Y5_n3 VSS sg13_lv_nmos w=0.64u l=0.13u
MG4 Y5_n3 I4 Y5_n4 VSS sg13_lv_nmos w=0.64u l=0.13u
MG5 Y5_n4 I5 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MPG1 Y5 I1 VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MPG2 Y5 I2 VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MPG3 Y5 I3 VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MPG4 Y5 I4 VDD VDD sg13_lv_pmos w=0.72u l=0.13u
MPG5 Y5 I5 VDD VDD sg13_lv_pmos w=0.72u l=0.13u
.ENDS
