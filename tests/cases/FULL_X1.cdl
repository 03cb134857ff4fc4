* FULL_X1 : PMOS exactly as wide as the PMOS band, one finger
.SUBCKT FULL_X1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.33u l=0.13u
.ENDS
