* PULSEGEN_X1 : P pulses high after each rising edge of CLK
* The delay chain follows HLATN_X1's capture path: A drives B through a TG
* of TG2's size against a hysteresis pair driven from CE, a C-element of
* HLATN_X1's size drives CE from A and B, and a loop inverter drives C, so
* the pulse tracks the latch's capture across corners, supply, temperature
* and extraction. A rises as the TG opens, where the latch's D has settled
* before G opens TG2, so B meets the pair later and lingers near the
* C-element's threshold, longest at low supply and 25 C. MN3 and MP3 are
* therefore L 2.0 um, half as strong as the latch's pair, so that the
* pulse changes little with temperature.
* P = CLK & !C. MNR discharges B while CLK is low. MPX3 (W 0.9 um,
* L 1.0 um) sets the width. The output stage drives four enables and
* their routed wire up to the kit's fifth load index (0.108 pF).
.SUBCKT PULSEGEN_X1 CLK P VDD VSS
*.PININFO CLK:I P:O VDD:B VSS:B
*.PULSE P = CLK
*.LOAD P = 4 HLATN_X1:G
MNE EN CLK VSS VSS sg13_lv_nmos w=0.840u l=0.130u ng=1
MPE EN CLK VDD VDD sg13_lv_pmos w=0.840u l=0.130u ng=1
MNA A EN VSS VSS sg13_lv_nmos w=0.840u l=0.130u ng=1
MPA A EN VDD VDD sg13_lv_pmos w=1.680u l=0.130u ng=2
MNT B CLK A VSS sg13_lv_nmos w=0.840u l=0.300u ng=1
MPT B EN A VDD sg13_lv_pmos w=0.840u l=0.300u ng=1
MNR B EN VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
MN3 B CE VSS VSS sg13_lv_nmos w=0.300u l=2.000u ng=1
MP3 B CE VDD VDD sg13_lv_pmos w=0.300u l=2.000u ng=1
MP4 PS A VDD VDD sg13_lv_pmos w=6.720u l=0.130u ng=6
MP5 CE B PS VDD sg13_lv_pmos w=6.720u l=0.130u ng=6
MN4 NS A VSS VSS sg13_lv_nmos w=4.440u l=0.130u ng=6
MN5 CE B NS VSS sg13_lv_nmos w=4.440u l=0.130u ng=6
MNX3 C CE VSS VSS sg13_lv_nmos w=0.300u l=0.300u ng=1
MPX3 C CE VDD VDD sg13_lv_pmos w=0.900u l=1.000u ng=1
MNN1 Q EN VSS VSS sg13_lv_nmos w=0.420u l=0.130u ng=1
MNN2 Q C VSS VSS sg13_lv_nmos w=0.420u l=0.130u ng=1
MPN1 Q C QM VDD sg13_lv_pmos w=0.840u l=0.130u ng=1
MPN2 QM EN VDD VDD sg13_lv_pmos w=0.840u l=0.130u ng=1
MN9 PN Q VSS VSS sg13_lv_nmos w=0.740u l=0.130u ng=1
MP9 PN Q VDD VDD sg13_lv_pmos w=1.120u l=0.130u ng=1
MN10 P PN VSS VSS sg13_lv_nmos w=2.960u l=0.130u ng=4
MP10 P PN VDD VDD sg13_lv_pmos w=4.480u l=0.130u ng=4
.ENDS
