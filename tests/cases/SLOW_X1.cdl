* SLOW_X1 : a slow inverter of 0.5 um gates beside a plain one
.SUBCKT SLOW_X1 A Z VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.50u
MP0 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.50u
MN1 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Z Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
