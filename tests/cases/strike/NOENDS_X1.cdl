* ------------------------------------------------------------------
* NOENDS_X1.cdl : subckt cut off before its .ENDS
* ------------------------------------------------------------------
.SUBCKT NOENDS_X1 D G QN VDD VSS
MN0 QN D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 QN D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
