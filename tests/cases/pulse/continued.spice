* PULSEGEN_X1, ports in another order and continued on a second line
.subckt PULSEGEN_X1 VSS P
+ VDD CLK
XMN5 P CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP5 P CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends PULSEGEN_X1
