* TIED_X1 : a transmission gate held on by gates on the supplies
.SUBCKT TIED_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y VDD A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP0 Y VSS A VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ENDS
