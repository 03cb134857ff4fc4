* GAP_X1 : three inverters whose outputs are listed as pairs
.SUBCKT GAP_X1 A B C Y1 Y2 Y3 VDD VSS
MN1 Y1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 Y2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 Y3 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 Y3 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
