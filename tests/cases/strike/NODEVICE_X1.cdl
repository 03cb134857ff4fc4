* ------------------------------------------------------------------
* NODEVICE_X1.cdl : subckt of a capacitor alone
* ------------------------------------------------------------------
.SUBCKT NODEVICE_X1 D G QN VDD VSS
C0 QN VSS 20f
.ENDS
