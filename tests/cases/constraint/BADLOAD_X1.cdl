* BADLOAD_X1 : constraint case, a load line without its pin
.SUBCKT BADLOAD_X1 CLK P VDD VSS
*.PININFO CLK:I P:O VDD:B VSS:B
*.PULSE P = CLK
*.LOAD P = 4 LATCH_X1
.ENDS
