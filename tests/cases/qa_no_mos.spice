* a decoupling capacitor with no MOS
.SUBCKT decap VDD VSS
*.PININFO VDD:B VSS:B
C1 VDD VSS 10f
.ENDS
