* ------------------------------------------------------------------
* stub.sp : capture path as sources with set edge times
* ------------------------------------------------------------------
* Replaces the capture subckt of capture.sp. CE and QN cross 50% of
* VDD at their times, C1 and C2 cross 90% rising and 10% falling, so
* every figure of the deck is known from the parameters alone.
.subckt capture D G QN VDD VSS
+ wce=1 wloop=0.42u lloop=0.13u
+ ce1=4.35n  ca1=4.41n  cb1=4.43n  q1=4.47n
+ ce2=9.25n  ca2=9.3n   cb2=9.29n  q2=9.36n
+ ce3=13.81n ca3=13.88n cb3=13.87n q3=13.9n
+ ce4=18.65n ca4=18.76n cb4=18.77n q4=18.81n
vce CE VSS pwl(0 {vdd} {ce1-10p} {vdd} {ce1+10p} 0 {ce2-10p} 0 {ce2+10p} {vdd}
+ {ce3-10p} {vdd} {ce3+10p} 0 {ce4-10p} 0 {ce4+10p} {vdd})
vqn QN VSS pwl(0 {vdd} {q1-10p} {vdd} {q1+10p} 0 {q2-10p} 0 {q2+10p} {vdd}
+ {q3-10p} {vdd} {q3+10p} 0 {q4-10p} 0 {q4+10p} {vdd})
vc1 C1 VSS pwl(0 0 {ca1-18p} 0 {ca1+2p} {vdd} {ca2-18p} {vdd} {ca2+2p} 0
+ {ca3-18p} 0 {ca3+2p} {vdd} {ca4-18p} {vdd} {ca4+2p} 0)
vc2 C2 VSS pwl(0 0 {cb1-18p} 0 {cb1+2p} {vdd} {cb2-18p} {vdd} {cb2+2p} 0
+ {cb3-18p} 0 {cb3+2p} {vdd} {cb4-18p} {vdd} {cb4+2p} 0)
.ends
