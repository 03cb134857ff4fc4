* NAND2_X1 : two-input NAND, for the order and router tests
.SUBCKT NAND2_X1 A B Y VDD VSS
MN0 Y A N1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 N1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
