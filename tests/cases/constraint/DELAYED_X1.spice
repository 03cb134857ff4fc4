* DELAYED_X1, constraint case: LATCH_X1 behind a matched lossless line that delays D by 200 ps
.subckt LATCH_X1 D G QN VDD VSS
X0 GN G VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 GN G VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X2 M G D VSS sg13_lv_nmos w=0.5u l=0.13u
X3 M GN D VDD sg13_lv_pmos w=0.8u l=0.13u
X4 QN M VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X5 QN M VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X6 F QN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X7 F QN VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X8 M GN F VSS sg13_lv_nmos w=0.3u l=0.13u
X9 M G F VDD sg13_lv_pmos w=0.45u l=0.13u
.ends LATCH_X1

.subckt DELAYED_X1 D G QN VDD VSS
RS D NEAR 50
T0 NEAR 0 FAR 0 Z0=50 TD=200p
X0 FAR G QN VDD VSS LATCH_X1
.ends DELAYED_X1
