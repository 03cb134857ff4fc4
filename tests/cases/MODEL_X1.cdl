* MODEL_X1 : a thick-oxide device the template does not draw
.SUBCKT MODEL_X1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
