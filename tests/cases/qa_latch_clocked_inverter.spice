* latch open while CLK is high, closed by a clocked inverter
.SUBCKT latch_clocked_inverter Q D CLK VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* clock inverter
MN0 clkb CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 clkb CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* input transmission gate
MN1 D CLK s VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 D clkb s VDD sg13_lv_pmos w=0.42u l=0.13u
* storage inverter
MN2 sb s VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 sb s VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* clocked feedback inverter, driving s while CLK is low
MN3 s clkb f1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 f1 sb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 s CLK f2 VDD sg13_lv_pmos w=0.42u l=0.13u
MP4 f2 sb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* output inverter
MN5 Q sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP5 Q sb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
