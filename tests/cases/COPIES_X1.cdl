* COPIES_X1 : NMOS given as m=2, drawn as two devices of 0.74 um
.SUBCKT COPIES_X1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=2
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
