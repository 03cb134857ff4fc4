* NOTOUT_X1 : characteriser input case, input A described as well as Y
.SUBCKT NOTOUT_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
*.NEXT Y = (A&B)|(Y&(A|B))
*.FUNCTION A = !B
MN0 NS A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 CN B NS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 NK A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN3 NK B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN4 CN Y NK VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN5 Y CN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 PS A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 CN B PS VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 PK A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP3 PK B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP4 CN Y PK VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP5 Y CN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
