* SPACE_X1 : two NMOS outputs, Y1 drawn as two fingers
.SUBCKT SPACE_X1 A1 A2 Y1 Y2 VSS
MN1 Y1 A1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MN2 Y2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
