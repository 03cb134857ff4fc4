* INVPAIR_X1 : two inverters whose outputs are a listed pair
.SUBCKT INVPAIR_X1 A1 A2 Y1 Y2 VDD VSS
*.PININFO A1:I A2:I Y1:O Y2:O VDD:B VSS:B
MN1 Y1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 Y1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 Y2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 Y2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
