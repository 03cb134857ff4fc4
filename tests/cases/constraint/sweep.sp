* HLATN_X1 sweep of D arrival against one fall of G
* ------------------------------------------------------------------
* sweep.sp : second simulation of one setup or hold entry
* ------------------------------------------------------------------
* The test fills in the header, the extracted HLATN_X1, the D edge and
* nine arrivals. G is high from the start, so the operating point holds
* QN at the complement of D's first level, and falls through 50% at 3 ns
* with a 20% to 80% time of 18.6 ps. Each copy's D crosses 50% at its own
* time, 4 ps from the next, with a 20% to 80% time of 516.36 ps. QN is read
* 5 ns after the latest edge.
.include {header}
.include {latch}

.param tg    = 3n
.param gramp = 31p

vsupply supply 0 {{vdd}}
vg      g      0 pwl(0 {{vdd}} {{tg-gramp/2}} {{vdd}} {{tg+gramp/2}} 0)
{sources}

x0 d0 g q0 supply 0 HLATN_X1
x1 d1 g q1 supply 0 HLATN_X1
x2 d2 g q2 supply 0 HLATN_X1
x3 d3 g q3 supply 0 HLATN_X1
x4 d4 g q4 supply 0 HLATN_X1
x5 d5 g q5 supply 0 HLATN_X1
x6 d6 g q6 supply 0 HLATN_X1
x7 d7 g q7 supply 0 HLATN_X1
x8 d8 g q8 supply 0 HLATN_X1
c0 q0 0 1f
c1 q1 0 1f
c2 q2 0 1f
c3 q3 0 1f
c4 q4 0 1f
c5 q5 0 1f
c6 q6 0 1f
c7 q7 0 1f
c8 q8 0 1f

.option klu method=gear reltol=1e-3
.control
tran 1p {end}n 0 20p
meas tran q0 find v(q0) at={stop}n
meas tran q1 find v(q1) at={stop}n
meas tran q2 find v(q2) at={stop}n
meas tran q3 find v(q3) at={stop}n
meas tran q4 find v(q4) at={stop}n
meas tran q5 find v(q5) at={stop}n
meas tran q6 find v(q6) at={stop}n
meas tran q7 find v(q7) at={stop}n
meas tran q8 find v(q8) at={stop}n
quit
.endc
.end
