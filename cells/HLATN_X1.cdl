* HLATN_X1 : hardened pulsed latch, QN = !D while G is high, held while G is low
* TG1 feeds B1 directly and TG2 feeds B2 through the hysteresis pair MP3/MN3.
* The C-element drives CE only where B1 and B2 agree; X3/TG3 and X4/TG4 close
* the two loops from CE in hold, and X5/X6 buffer QN from CE.
* The sizing starts from ce6_path2_loop0.3_tg2l0.3 of benches/sizing.py: a
* C-element six times as wide, slow loop inverters (L 0.3 um) and TG2
* lengthened to 0.3 um. The chain bench on the extracted cells then set the
* loop inverters to W 0.6 um, the hysteresis pair to L 1.0 um and X6 to
* three fingers, so that QN drives the next stage's D firmly, and gave X5 a
* long NMOS (L 1.0 um), so that QN rises, and the next stage's B falls, only
* after that stage has captured.
.SUBCKT HLATN_X1 D G QN VDD VSS
*.PININFO D:I G:I QN:O VDD:B VSS:B
*.NEXT QN = (G&!D)|(!G&QN)
MNE1 EN1 G VSS VSS sg13_lv_nmos w=0.840u l=0.130u ng=1
MPE1 EN1 G VDD VDD sg13_lv_pmos w=0.840u l=0.130u ng=1
MNE2 EN2 G VSS VSS sg13_lv_nmos w=0.840u l=0.130u ng=1
MPE2 EN2 G VDD VDD sg13_lv_pmos w=0.840u l=0.130u ng=1
MNT1 B1 G D VSS sg13_lv_nmos w=1.480u l=0.130u ng=2
MPT1 B1 EN1 D VDD sg13_lv_pmos w=1.480u l=0.130u ng=2
MNT2 B2 G D VSS sg13_lv_nmos w=0.840u l=0.300u ng=1
MPT2 B2 EN2 D VDD sg13_lv_pmos w=0.840u l=0.300u ng=1
MN3 B2 CE VSS VSS sg13_lv_nmos w=0.300u l=1.000u ng=1
MP3 B2 CE VDD VDD sg13_lv_pmos w=0.300u l=1.000u ng=1
MP4 PS B1 VDD VDD sg13_lv_pmos w=6.720u l=0.130u ng=6
MP5 CE B2 PS VDD sg13_lv_pmos w=6.720u l=0.130u ng=6
MN4 NS B1 VSS VSS sg13_lv_nmos w=4.440u l=0.130u ng=6
MN5 CE B2 NS VSS sg13_lv_nmos w=4.440u l=0.130u ng=6
MNX3 C1 CE VSS VSS sg13_lv_nmos w=0.600u l=0.300u ng=1
MPX3 C1 CE VDD VDD sg13_lv_pmos w=0.600u l=0.300u ng=1
MNX4 C2 CE VSS VSS sg13_lv_nmos w=0.600u l=0.300u ng=1
MPX4 C2 CE VDD VDD sg13_lv_pmos w=0.600u l=0.300u ng=1
MNT3 B1 EN1 C1 VSS sg13_lv_nmos w=0.420u l=0.130u ng=1
MPT3 B1 G C1 VDD sg13_lv_pmos w=0.420u l=0.130u ng=1
MNT4 B2 EN2 C2 VSS sg13_lv_nmos w=0.420u l=0.130u ng=1
MPT4 B2 G C2 VDD sg13_lv_pmos w=0.420u l=0.130u ng=1
MNX5 QB CE VSS VSS sg13_lv_nmos w=0.300u l=1.000u ng=1
MPX5 QB CE VDD VDD sg13_lv_pmos w=0.300u l=0.300u ng=1
MNX6 QN QB VSS VSS sg13_lv_nmos w=2.220u l=0.130u ng=3
MPX6 QN QB VDD VDD sg13_lv_pmos w=3.360u l=0.130u ng=3
.ENDS
