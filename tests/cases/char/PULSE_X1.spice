* PULSE_X1, ports only
.subckt PULSE_X1 CLK P VDD VSS
.ends PULSE_X1
