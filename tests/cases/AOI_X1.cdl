* AOI_X1 : Y = !((A1 & A2) | B), for the order tests
.SUBCKT AOI_X1 A1 A2 B Y VDD VSS
MN0 Y A1 N1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 N1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 P1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 P1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y B P1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
