* HLATN_X1 filtered capture path, schematic
* ------------------------------------------------------------------
* capture.sp : pulse width needed to capture D at X1 and hardened sizes
* ------------------------------------------------------------------
.include header.sp

* ---- capture path of section 5 -----------------------------------
* TG1 is the fast path to B1, TG2 the filtered path to B2, whose
* hysteresis pair MP3/MN3 is a weak inverter from CE. The C-element
* drives CE, the loops hold C1 and C2, and QN is buffered from CE.
.subckt capture D G QN VDD VSS
+ wtg1=0.74u wtg2=0.42u whys=0.3u lhys=0.5u wce=1 wloop=0.42u lloop=0.13u
xen1n EN1 G VSS VSS sg13_lv_nmos w=0.42u l=0.13u
xen1p EN1 G VDD VDD sg13_lv_pmos w=0.42u l=0.13u
xen2n EN2 G VSS VSS sg13_lv_nmos w=0.42u l=0.13u
xen2p EN2 G VDD VDD sg13_lv_pmos w=0.42u l=0.13u
xtg1n B1 G D VSS sg13_lv_nmos w={wtg1} l=0.13u
xtg1p B1 EN1 D VDD sg13_lv_pmos w={wtg1} l=0.13u
xtg2n B2 G D VSS sg13_lv_nmos w={wtg2} l=0.13u
xtg2p B2 EN2 D VDD sg13_lv_pmos w={wtg2} l=0.13u
xmn3 B2 CE VSS VSS sg13_lv_nmos w={whys} l={lhys}
xmp3 B2 CE VDD VDD sg13_lv_pmos w={whys} l={lhys}
xmp4 PS B1 VDD VDD sg13_lv_pmos w={1.12u*wce} l=0.13u
xmp5 CE B2 PS VDD sg13_lv_pmos w={1.12u*wce} l=0.13u
xmn4 NS B1 VSS VSS sg13_lv_nmos w={0.74u*wce} l=0.13u
xmn5 CE B2 NS VSS sg13_lv_nmos w={0.74u*wce} l=0.13u
xx3n C1 CE VSS VSS sg13_lv_nmos w={wloop} l={lloop}
xx3p C1 CE VDD VDD sg13_lv_pmos w={wloop} l={lloop}
xx4n C2 CE VSS VSS sg13_lv_nmos w={wloop} l={lloop}
xx4p C2 CE VDD VDD sg13_lv_pmos w={wloop} l={lloop}
xtg3n B1 EN1 C1 VSS sg13_lv_nmos w=0.42u l=0.13u
xtg3p B1 G C1 VDD sg13_lv_pmos w=0.42u l=0.13u
xtg4n B2 EN2 C2 VSS sg13_lv_nmos w=0.42u l=0.13u
xtg4p B2 G C2 VDD sg13_lv_pmos w=0.42u l=0.13u
xx5n QB CE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
xx5p QB CE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
xx6n QN QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xx6p QN QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

* ---- two sizings on one stimulus ---------------------------------
* x1 has kit-like loop inverters; xh has the section 5 candidate with
* slow loop inverters (W 0.3 um, L 1.0 um) and a four times C-element.
vdd   vdd 0 {vdd}
x1    d g qn1 vdd 0 capture
xh    d g qnh vdd 0 capture wce=4 wloop=0.3u lloop=1.0u
cqn1  qn1 0 4f
cqnh  qnh 0 4f

* G opens at 4 and 9 ns with D already moved, and at 13 and 18 ns with
* D moving 0.5 ns after it opens.
.param ge = 0.1n
vg g 0 pwl(0 {vdd} 2n {vdd} {2n+ge} 0
+ 4n 0 {4n+ge} {vdd} 7n {vdd} {7n+ge} 0
+ 9n 0 {9n+ge} {vdd} 12n {vdd} {12n+ge} 0
+ 13n 0 {13n+ge} {vdd} 16n {vdd} {16n+ge} 0
+ 18n 0 {18n+ge} {vdd} 21n {vdd} {21n+ge} 0)
vd d 0 pwl(0 0 3n 0 {3n+ge} {vdd} 8n {vdd} {8n+ge} 0
+ 13.5n 0 {13.5n+ge} {vdd} 18.5n {vdd} {18.5n+ge} 0)

.option noinit klu method=gear reltol=1e-4
.control
tran 1p 23n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(d) v(g) v(x1.ce) v(x1.c1) v(x1.c2) v(qn1) v(xh.ce) v(xh.c1) v(xh.c2) v(qnh)
let vh = vdd/2
let v90 = 0.9*vdd
let v10 = 0.1*vdd
meas tran g_r1 when v(g)=vh rise=1 td=3.5n
meas tran g_r2 when v(g)=vh rise=1 td=8.5n
meas tran d_r3 when v(d)=vh rise=1 td=13n
meas tran d_r4 when v(d)=vh fall=1 td=18n
* sizing x1
meas tran ce_r1_1 when v(x1.ce)=vh fall=1 td=4n
meas tran c1_r1_1 when v(x1.c1)=v90 rise=1 td=4n
meas tran c2_r1_1 when v(x1.c2)=v90 rise=1 td=4n
meas tran qn_r1_1 when v(qn1)=vh fall=1 td=4n
meas tran ce_r2_1 when v(x1.ce)=vh rise=1 td=9n
meas tran c1_r2_1 when v(x1.c1)=v10 fall=1 td=9n
meas tran c2_r2_1 when v(x1.c2)=v10 fall=1 td=9n
meas tran qn_r2_1 when v(qn1)=vh rise=1 td=9n
meas tran ce_r3_1 when v(x1.ce)=vh fall=1 td=13.5n
meas tran c1_r3_1 when v(x1.c1)=v90 rise=1 td=13.5n
meas tran c2_r3_1 when v(x1.c2)=v90 rise=1 td=13.5n
meas tran ce_r4_1 when v(x1.ce)=vh rise=1 td=18.5n
meas tran c1_r4_1 when v(x1.c1)=v10 fall=1 td=18.5n
meas tran c2_r4_1 when v(x1.c2)=v10 fall=1 td=18.5n
let gce_1 = max(ce_r1_1 - g_r1, ce_r2_1 - g_r2)*1e12
let gset_1 = max(max(c1_r1_1, c2_r1_1) - g_r1, max(c1_r2_1, c2_r2_1) - g_r2)*1e12
let dce_1 = max(ce_r3_1 - d_r3, ce_r4_1 - d_r4)*1e12
let dset_1 = max(max(c1_r3_1, c2_r3_1) - d_r3, max(c1_r4_1, c2_r4_1) - d_r4)*1e12
echo "capture.x1_g_to_ce_ps = $&gce_1"
echo "capture.x1_g_to_settled_ps = $&gset_1"
echo "capture.x1_d_to_ce_ps = $&dce_1"
echo "capture.x1_d_to_settled_ps = $&dset_1"
* QN falls after a captured rise, so the next stage sees D fall
let race_1 = min(qn_r1_1 - g_r1 + ce_r4_1 - d_r4, qn_r2_1 - g_r2 + ce_r3_1 - d_r3)*1e12
let gqn_1 = max(qn_r1_1 - g_r1, qn_r2_1 - g_r2)*1e12
echo "capture.x1_g_to_qn_ps = $&gqn_1"
echo "capture.x1_race_ps = $&race_1"
* sizing xh
meas tran ce_r1_h when v(xh.ce)=vh fall=1 td=4n
meas tran c1_r1_h when v(xh.c1)=v90 rise=1 td=4n
meas tran c2_r1_h when v(xh.c2)=v90 rise=1 td=4n
meas tran qn_r1_h when v(qnh)=vh fall=1 td=4n
meas tran ce_r2_h when v(xh.ce)=vh rise=1 td=9n
meas tran c1_r2_h when v(xh.c1)=v10 fall=1 td=9n
meas tran c2_r2_h when v(xh.c2)=v10 fall=1 td=9n
meas tran qn_r2_h when v(qnh)=vh rise=1 td=9n
meas tran ce_r3_h when v(xh.ce)=vh fall=1 td=13.5n
meas tran c1_r3_h when v(xh.c1)=v90 rise=1 td=13.5n
meas tran c2_r3_h when v(xh.c2)=v90 rise=1 td=13.5n
meas tran ce_r4_h when v(xh.ce)=vh rise=1 td=18.5n
meas tran c1_r4_h when v(xh.c1)=v10 fall=1 td=18.5n
meas tran c2_r4_h when v(xh.c2)=v10 fall=1 td=18.5n
let gce_h = max(ce_r1_h - g_r1, ce_r2_h - g_r2)*1e12
let gset_h = max(max(c1_r1_h, c2_r1_h) - g_r1, max(c1_r2_h, c2_r2_h) - g_r2)*1e12
let dce_h = max(ce_r3_h - d_r3, ce_r4_h - d_r4)*1e12
let dset_h = max(max(c1_r3_h, c2_r3_h) - d_r3, max(c1_r4_h, c2_r4_h) - d_r4)*1e12
echo "capture.hard_g_to_ce_ps = $&gce_h"
echo "capture.hard_g_to_settled_ps = $&gset_h"
echo "capture.hard_d_to_ce_ps = $&dce_h"
echo "capture.hard_d_to_settled_ps = $&dset_h"
* QN falls after a captured rise, so the next stage sees D fall
let race_h = min(qn_r1_h - g_r1 + ce_r4_h - d_r4, qn_r2_h - g_r2 + ce_r3_h - d_r3)*1e12
let gqn_h = max(qn_r1_h - g_r1, qn_r2_h - g_r2)*1e12
echo "capture.hard_g_to_qn_ps = $&gqn_h"
echo "capture.hard_race_ps = $&race_h"
quit
.endc
.end
