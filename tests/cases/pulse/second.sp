* PULSEGEN_X1 pulse widths by ngspice measure
* ------------------------------------------------------------------
* second.sp : second measurement of the pulse and trial widths
* ------------------------------------------------------------------
.include $HEADER
.include $NETLIST

xdut    $NODES PULSEGEN_X1
vdd     vdd 0 $VDD
vclk    clk 0 pulse(0 $VDD 0.2n ${RAMP}n ${RAMP}n 3n 20n)
cload   p 0 ${LOAD}f

* CLK high for the least high width at 50%, on the trial's ramp
xhigh   $HIGH_NODES PULSEGEN_X1
vhigh   clk_high 0 pulse(0 $VDD 0.2n ${TRIAL_RAMP}n ${TRIAL_RAMP}n ${TRIAL_FLAT}n 20n)
chigh   p_high 0 ${LOAD}f

.tran 1p 6n 0 1p
.meas tran width trig v(p) val=$HALF rise=1 targ v(p) val=$HALF fall=1
.meas tran high trig v(p_high) val=$HALF rise=1 targ v(p_high) val=$HALF fall=1
.end
