* NOFINGER_X1 : NMOS given with ng=0
.SUBCKT NOFINGER_X1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=0
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
