* PULSEGEN_X1, no CLK port
.subckt PULSEGEN_X1 A P VDD VSS
XMN5 P A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP5 P A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends PULSEGEN_X1
