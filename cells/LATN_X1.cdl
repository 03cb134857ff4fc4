* LATN_X1 : transmission-gate latch, QN = !D while G is high, held while G is low
* B is the storage node; BN and C close the loop through TG2 in hold.
.SUBCKT LATN_X1 D G QN VDD VSS
*.PININFO D:I G:I QN:O VDD:B VSS:B
*.NEXT QN = (G&!D)|(!G&QN)
MNE EN G VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPE EN G VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MNT1 B G D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPT1 B EN D VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MN1 BN B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 BN B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 C BN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP2 C BN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MNT2 B EN C VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MPT2 B G C VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN3 QN B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP3 QN B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
