* PULSEGEN_X1 fall of P against the CLK high phase, in 2 ps steps
* ------------------------------------------------------------------
* clk_high_steps.sp : least CLK high phase by stepping
* ------------------------------------------------------------------
.include {header}
.include {netlist}
.param ramp = {ramp}n
.param load = {load}f

* CLK crosses 50% at 0.2 ns + ramp/2 and again high later; a copy whose
* high phase is longer than the run keeps CLK high
.subckt trial p supply high=1n
vclk clk 0 pwl(0 0 0.2n 0 {{0.2n + ramp}} {{vdd}} {{0.2n + high}} {{vdd}} {{0.2n + high + ramp}} 0)
xpulse {ports} PULSEGEN_X1
cload p 0 {{load}}
.ends

vsupply supply 0 {{vdd}}
{copies}

.option noinit klu method=gear reltol=1e-4 abstol=1e-12
.tran 1p {stop}n
{measures}
.end
