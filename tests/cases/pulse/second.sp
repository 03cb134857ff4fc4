* PULSEGEN_X1 pulse width and trial edges by ngspice measure
* ------------------------------------------------------------------
* second.sp : second measurement of the pulse and trial edges
* ------------------------------------------------------------------
.include $HEADER
.include $NETLIST

xdut          $NODES PULSEGEN_X1
vdd           vdd 0 $VDD
vclk          clk 0 pulse(0 $VDD 0.2n ${RAMP}n ${RAMP}n 3n 20n)
cload         p 0 ${LOAD}f

* CLK high for the least high width at 50%, on the trial's ramp
xhigh         $HIGH_NODES PULSEGEN_X1
vhigh         clk_high 0 pulse(0 $VDD 0.2n ${TRIAL_RAMP}n ${TRIAL_RAMP}n ${TRIAL_FLAT}n 20n)
chigh         p_high 0 ${LOAD}f

* reference of the high trials, CLK high past the end of the run
xunbroken     $UNBROKEN_NODES PULSEGEN_X1
vunbroken     clk_unbroken 0 pulse(0 $VDD 0.2n ${TRIAL_RAMP}n ${TRIAL_RAMP}n 20n 40n)
cunbroken     p_unbroken 0 ${LOAD}f

* CLK high 3 ns, then low for the least low width at 50%, judged on the second rise
xlow          $LOW_NODES PULSEGEN_X1
vlow          clk_low 0 pulse(0 $VDD 0.2n ${TRIAL_RAMP}n ${TRIAL_RAMP}n 3n ${LOW_PERIOD}n)
clow          p_low 0 ${LOAD}f

* reference of the low trials, 3 ns high and 3 ns low after the ramps
xunbroken_low $UNBROKEN_LOW_NODES PULSEGEN_X1
vunbroken_low clk_unbroken_low 0 pulse(0 $VDD 0.2n ${TRIAL_RAMP}n ${TRIAL_RAMP}n 3n ${REST_PERIOD}n)
cunbroken_low p_unbroken_low 0 ${LOAD}f

.tran 1p 8n 0 1p
.meas tran width             trig v(p) val=$HALF rise=1 targ v(p) val=$HALF fall=1
.meas tran high_fall         trig v(clk_high) val=$HALF rise=1 targ v(p_high) val=$HALF fall=1
.meas tran unbroken_rise     trig v(clk_unbroken) val=$HALF rise=1 targ v(p_unbroken) val=$HALF rise=1
.meas tran unbroken_fall     trig v(clk_unbroken) val=$HALF rise=1 targ v(p_unbroken) val=$HALF fall=1
.meas tran low_rise          trig v(clk_low) val=$HALF rise=2 targ v(p_low) val=$HALF rise=2
.meas tran low_fall          trig v(clk_low) val=$HALF rise=2 targ v(p_low) val=$HALF fall=2
.meas tran unbroken_low_rise trig v(clk_unbroken_low) val=$HALF rise=2 targ v(p_unbroken_low) val=$HALF rise=2
.meas tran unbroken_low_fall trig v(clk_unbroken_low) val=$HALF rise=2 targ v(p_unbroken_low) val=$HALF fall=2
.end
