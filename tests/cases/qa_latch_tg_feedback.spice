* latch open while CLK is high, closed by a transmission gate from a feedback inverter
.SUBCKT latch_tg_feedback Q D CLK VDD VSS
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
* feedback inverter and its transmission gate, closed while CLK is low
MN3 fb sb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 fb sb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 fb clkb s VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 fb CLK s VDD sg13_lv_pmos w=0.42u l=0.13u
* output inverter
MN5 Q sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP5 Q sb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
