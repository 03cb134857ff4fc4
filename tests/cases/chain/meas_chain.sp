* HLATN_X1 chain, second simulation of one capture and one race margin
* ------------------------------------------------------------------
* meas_chain.sp : the max-load chain measured by .meas
* ------------------------------------------------------------------
* The test fills in the header and the extracted HLATN_X1. G is an ideal
* pulse of 700 ps at 50%, with 50 ps ramps, rising at 0.745 ns. Every
* stage holds B = 0 (QN high) and D of the first stage is high, so every
* QN falls on this pulse. xs4 is a transparent copy of a fifth stage fed
* from QN of the fourth through a unity VCVS.
.include {header}
.include {latch}

vsupply supply 0 {{vdd}}
vhigh   high   0 {{vdd}}
vdata   data   0 {{vdd}}
vg      g      0 pwl(0 0 0.72n 0 0.77n {{vdd}} 1.42n {{vdd}} 1.47n 0)

x1 data g q1 supply 0 HLATN_X1
x2 q1   g q2 supply 0 HLATN_X1
x3 q2   g q3 supply 0 HLATN_X1
x4 q3   g q4 supply 0 HLATN_X1
cload q4 0 0.3p
e4  sd4 0 q4 0 1
xs4 sd4 high sq4 supply 0 HLATN_X1

.ic v(x1.b1)=0 v(x1.b2)=0 v(x1.c1)=0 v(x1.c2)=0 v(x1.ce)={{vdd}} v(x1.qb)=0 v(q1)={{vdd}}
.ic v(x2.b1)=0 v(x2.b2)=0 v(x2.c1)=0 v(x2.c2)=0 v(x2.ce)={{vdd}} v(x2.qb)=0 v(q2)={{vdd}}
.ic v(x3.b1)=0 v(x3.b2)=0 v(x3.c1)=0 v(x3.c2)=0 v(x3.ce)={{vdd}} v(x3.qb)=0 v(q3)={{vdd}}
.ic v(x4.b1)=0 v(x4.b2)=0 v(x4.c1)=0 v(x4.c2)=0 v(x4.ce)={{vdd}} v(x4.qb)=0 v(q4)={{vdd}}

* stage 2 captures a 1: C1 and C2 rise into 90% of VDD, G closes at 50%
.meas tran tclose when v(g)={{0.5*vdd}} fall=1
.meas tran tc1    when v(x2.c1)={{0.9*vdd}} rise=last
.meas tran tc2    when v(x2.c2)={{0.9*vdd}} rise=last
.meas tran capture param='(tclose - max(tc1, tc2)) * 1e12'

* QN of stage 4 falls, so the fifth stage's CE rises through 50%
.meas tran tce    when v(xs4.ce)={{0.5*vdd}} rise=1
.meas tran race   param='(tce - tclose) * 1e12'

.option noinit klu method=gear reltol=1e-3
.tran 0.002n 3.5n 0 0.02n
.end
