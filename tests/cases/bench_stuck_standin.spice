* stand-in hiward_filter1_1 whose X never leaves VSS, so not even the bench's widest pulse reaches it
.subckt hiward_filter1_1 A X VDD VSS
X0 ab A VSS VSS sg13_lv_nmos w=0.44u l=0.13u
X1 ab A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
X2 X VDD VSS VSS sg13_lv_nmos w=0.44u l=0.13u
.ends
