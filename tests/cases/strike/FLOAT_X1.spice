* ------------------------------------------------------------------
* FLOAT_X1.spice : undriven QN on a known capacitor
* ------------------------------------------------------------------
* QN holds 20 fF to VSS and the drain of one NMOS whose gate is at
* VSS, so nothing restores QN after a strike.
.subckt FLOAT_X1 D G QN VDD VSS
XMN0 QN VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
C0   QN VSS 20f
.ends FLOAT_X1
