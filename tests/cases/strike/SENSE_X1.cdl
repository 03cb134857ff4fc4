* ------------------------------------------------------------------
* SENSE_X1.cdl : nets of n+, p+ and both diffusions
* ------------------------------------------------------------------
* NA and NS have n+ only, PS has p+ only and QN has both. D reaches
* the diffusion of MNT but is an input, so it is never struck.
.SUBCKT SENSE_X1 D G QN
+ VDD VSS
*.PININFO D:I G:I QN:O VDD:B VSS:B
MNT NA G D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN1 QN NA NS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 NS G VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 QN NA PS VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 PS G VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u ng=1
.ENDS
