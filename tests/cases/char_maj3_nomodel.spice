* hiward_maj3_1 stand-in whose output NMOS names a model the kit does not have
.subckt hiward_maj3_1 A B C X VDD VSS
* pull-down stacks AB, BC, CA
XN1 Y A NAB VSS sg13_lv_nmos w=0.44u l=0.13u
XN2 NAB B VSS VSS sg13_lv_nmos w=0.44u l=0.13u
XN3 Y B NBC VSS sg13_lv_nmos w=0.44u l=0.13u
XN4 NBC C VSS VSS sg13_lv_nmos w=0.44u l=0.13u
XN5 Y C NCA VSS sg13_lv_nmos w=0.44u l=0.13u
XN6 NCA A VSS VSS sg13_lv_nmos w=0.44u l=0.13u
* pull-up stacks AB, BC, CA
XP1 Y A PAB VDD sg13_lv_pmos w=0.72u l=0.13u
XP2 PAB B VDD VDD sg13_lv_pmos w=0.72u l=0.13u
XP3 Y B PBC VDD sg13_lv_pmos w=0.72u l=0.13u
XP4 PBC C VDD VDD sg13_lv_pmos w=0.72u l=0.13u
XP5 Y C PCA VDD sg13_lv_pmos w=0.72u l=0.13u
XP6 PCA A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
* output inverter
XN7 X Y VSS VSS sg13_nokit_nmos w=0.44u l=0.13u
XP7 X Y VDD VDD sg13_lv_pmos w=0.72u l=0.13u
.ends hiward_maj3_1
