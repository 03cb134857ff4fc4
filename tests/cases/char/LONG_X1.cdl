* LONG_X1 : characteriser input case, ports continued on a second line
.SUBCKT LONG_X1 A B
+ Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
*.FUNCTION Y = !(A&B)
MN0 Y A N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 N1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
