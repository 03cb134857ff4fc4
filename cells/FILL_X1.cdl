* FILL_X1 : rails, rings and wells, no device
.SUBCKT FILL_X1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
