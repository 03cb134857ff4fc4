* SPLIT_X1 : NMOS of 0.7333 um given as m=3, off the 1 nm grid for each copy
.SUBCKT SPLIT_X1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.7333u l=0.13u m=3
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
