* PULSE_X1 : characteriser input case, P a pulse after each rising CLK
.SUBCKT PULSE_X1 CLK P VDD VSS
*.PININFO CLK:I P:O VDD:B VSS:B
*.PULSE P = CLK
*.LOAD P = 4 LATCH_X1:G
MN0 D1 CLK N1A VSS sg13_lv_nmos w=0.42u l=0.14u ng=1
MN1 N1A CLK VSS VSS sg13_lv_nmos w=0.42u l=0.14u ng=1
MP0 D1 CLK P1A VDD sg13_lv_pmos w=0.42u l=0.14u ng=1
MP1 P1A CLK VDD VDD sg13_lv_pmos w=0.42u l=0.14u ng=1
MN2 D2 D1 N2A VSS sg13_lv_nmos w=0.42u l=0.14u ng=1
MN3 N2A D1 N2B VSS sg13_lv_nmos w=0.42u l=0.14u ng=1
MN4 N2B D1 VSS VSS sg13_lv_nmos w=0.42u l=0.14u ng=1
MP2 D2 D1 P2A VDD sg13_lv_pmos w=0.42u l=0.14u ng=1
MP3 P2A D1 P2B VDD sg13_lv_pmos w=0.42u l=0.14u ng=1
MP4 P2B D1 VDD VDD sg13_lv_pmos w=0.42u l=0.14u ng=1
MN5 D3 D2 N3A VSS sg13_lv_nmos w=0.42u l=0.14u ng=1
MN6 N3A D2 N3B VSS sg13_lv_nmos w=0.42u l=0.14u ng=1
MN7 N3B D2 VSS VSS sg13_lv_nmos w=0.42u l=0.14u ng=1
MP5 D3 D2 P3A VDD sg13_lv_pmos w=0.42u l=0.14u ng=1
MP6 P3A D2 P3B VDD sg13_lv_pmos w=0.42u l=0.14u ng=1
MP7 P3B D2 VDD VDD sg13_lv_pmos w=0.42u l=0.14u ng=1
MN8 PN CLK NM VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN9 NM D3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP8 PN CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MP9 PN D3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MN10 P PN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP10 P PN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS
