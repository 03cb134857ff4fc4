* AOI21_X1 : Y = !((A1 & A2) | B), kit a21oi_1 device sizes
.SUBCKT AOI21_X1 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
*.FUNCTION Y = !((A1&A2)|B)
MN0 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 Y A1 N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 N1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 Y B P1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 P1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 P1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
