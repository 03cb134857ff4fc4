* ------------------------------------------------------------------
* TRUNCATED_X1.cdl : device line cut after its gate
* ------------------------------------------------------------------
.SUBCKT TRUNCATED_X1 D G QN VDD VSS
MN0 QN D
MP0 QN D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
