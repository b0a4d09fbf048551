* two latches whose input transmission gates share the cell input D
.SUBCKT latches_shared_d Q1 Q2 D CLK1 CLK2 VDD VSS
*.PININFO D:I CLK1:I CLK2:I Q1:O Q2:O VDD:B VSS:B
MN10 clkb1 CLK1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP10 clkb1 CLK1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN11 D CLK1 s1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP11 D clkb1 s1 VDD sg13_lv_pmos w=0.42u l=0.13u
MN12 sb1 s1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP12 sb1 s1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN13 s1 clkb1 f11 VSS sg13_lv_nmos w=0.42u l=0.13u
MN14 f11 sb1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP13 s1 CLK1 f12 VDD sg13_lv_pmos w=0.42u l=0.13u
MP14 f12 sb1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN15 Q1 sb1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP15 Q1 sb1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN20 clkb2 CLK2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP20 clkb2 CLK2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN21 D CLK2 s2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP21 D clkb2 s2 VDD sg13_lv_pmos w=0.42u l=0.13u
MN22 sb2 s2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP22 sb2 s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN23 s2 clkb2 f21 VSS sg13_lv_nmos w=0.42u l=0.13u
MN24 f21 sb2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP23 s2 CLK2 f22 VDD sg13_lv_pmos w=0.42u l=0.13u
MP24 f22 sb2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN25 Q2 sb2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP25 Q2 sb2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
