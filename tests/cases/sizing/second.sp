* HLATN_X1 capture of a high D and D to CE, second measurement
* ------------------------------------------------------------------
* second.sp : ngspice measure of settling, D to CE and race
* ------------------------------------------------------------------
.include $HEADER
.include $NETLIST

.param edge   = ${EDGE}p
.param width  = ${WIDTH}p
.param first  = 2n
.param second = 5n

* G starts high so the operating point is transparent with D low,
* closes, then opens twice: a 1 is captured, then a 0.
vsupply supply 0 {vdd}
vlow    low    0 0
vg      g      0 pwl(0 {vdd} 0.29n {vdd} 0.31n 0
+                    {first-edge/2} 0 {first+edge/2} {vdd}
+                    {first+width-edge/2} {vdd} {first+width+edge/2} 0
+                    {second-edge/2} 0 {second+edge/2} {vdd}
+                    {second+width-edge/2} {vdd} {second+width+edge/2} 0)
vd      d      0 pulse(0 {vdd} 1n {edge} {edge} 3n)

* latch under test and a transparent copy, each loaded by one D pin
xcapture   $CAPTURE HLATN_X1
xload      $LOAD HLATN_X1
xopen      $OPEN HLATN_X1
xload_open $OPEN_LOAD HLATN_X1

.option method=gear
.tran 1p 6.5n 0 5p

* settling after the first opening, QN after each opening
.meas tran settled_c1 trig v(g) val=$HALF rise=1 targ v(xcapture.c1) val=$HIGH rise=1
.meas tran settled_c2 trig v(g) val=$HALF rise=1 targ v(xcapture.c2) val=$HIGH rise=1
.meas tran qn_fall    trig v(g) val=$HALF rise=1 targ v(qn) val=$HALF fall=1
.meas tran qn_rise    trig v(g) val=$HALF rise=2 targ v(qn) val=$HALF rise=1

* D to CE of the transparent copy
.meas tran ce_fall    trig v(d) val=$HALF rise=1 targ v(xopen.ce) val=$HALF fall=1
.meas tran ce_rise    trig v(d) val=$HALF fall=1 targ v(xopen.ce) val=$HALF rise=1

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(g) v(xcapture.c1) v(xcapture.c2)
quit
.endc
.end
