* NEXT_X1, ports only
.subckt NEXT_X1 A B Y VDD VSS
.ends NEXT_X1
