* ------------------------------------------------------------------
* CALL_X1.cdl : hierarchical call of another subckt
* ------------------------------------------------------------------
.SUBCKT CALL_X1 D G QN VDD VSS
MN0 NB G D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XI0 NB QN VDD VSS INV_X1
.ENDS
