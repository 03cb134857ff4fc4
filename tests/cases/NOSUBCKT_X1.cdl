* NOSUBCKT_X1 : devices without the cell's subcircuit line
.SUBCKT OTHER_X1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
