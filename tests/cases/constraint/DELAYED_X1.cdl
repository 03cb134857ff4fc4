* DELAYED_X1 : constraint case, LATCH_X1 behind an ideal 200 ps delay on D
.SUBCKT DELAYED_X1 D G QN VDD VSS
*.PININFO D:I G:I QN:O VDD:B VSS:B
*.NEXT QN = (G&!D)|(!G&QN)
.ENDS
