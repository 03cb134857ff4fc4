* LATCH_X1 : constraint case, a plain latch, QN = !D while G is high
.SUBCKT LATCH_X1 D G QN VDD VSS
*.PININFO D:I G:I QN:O VDD:B VSS:B
*.NEXT QN = (G&!D)|(!G&QN)
.ENDS
