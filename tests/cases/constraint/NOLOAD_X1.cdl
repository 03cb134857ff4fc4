* NOLOAD_X1 : constraint case, a pulse output with no load named
.SUBCKT NOLOAD_X1 CLK P VDD VSS
*.PININFO CLK:I P:O VDD:B VSS:B
*.PULSE P = CLK
.ENDS
