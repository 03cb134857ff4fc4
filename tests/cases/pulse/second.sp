* PULSEGEN_X1 pulse width by ngspice measure
* ------------------------------------------------------------------
* second.sp : second measurement of the pulse width
* ------------------------------------------------------------------
.include $HEADER
.include $NETLIST

xdut    $NODES PULSEGEN_X1
vdd     vdd 0 $VDD
vclk    clk 0 pulse(0 $VDD 0.2n ${RAMP}n ${RAMP}n 3n 20n)
cload   p 0 ${LOAD}f

.tran 1p 6n 0 1p
.meas tran width trig v(p) val=$HALF rise=1 targ v(p) val=$HALF fall=1
.end
