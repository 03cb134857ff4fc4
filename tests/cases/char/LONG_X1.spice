* LONG_X1, ports continued on a second line
.subckt LONG_X1 A B
+ Y VDD VSS
.ends LONG_X1
