* Netlist with a continuation line that lost its plus sign

.SUBCKT netlist_garbled A X VDD VSS
xnmos X A VSS VSS sg13_lv_nmos w=0.44u l=0.13u
xpmos X A VDD VDD
sg13_lv_pmos w=0.72u l=0.13u
.ENDS
