=========================================
tiguard upset-hardened cells for SG13G2
=========================================

1 Template
==========

Every tiguard cell is drawn in one template, so that any two cells abut in
any flip. The NMOS devices sit in a band above the VSS rail inside a closed
p+ guard ring, and the PMOS devices sit in a band below the VDD rail inside a
closed n+ guard ring. The rings are plain ptap and ntap diffusion (Activ
under pSD in the substrate, and Activ in NWell without pSD). They carry no
nBuLay, no Substrate layer and no tap labels, and they are the only substrate
and well ties of a cell, so a row needs no tap cell.

The ring segments under the rails are contacted at every site centre and
carry the rail's Metal1. The side segments and the two middle segments are
bare Activ, so that Metal1 can cross them. Each ring is centred on the cell
boundary, so abutted cells share their side segments and abutted rows share
their rail segments. Gates are straight GatPoly rectangles. Because the
middle segments lie between the bands, every input has an NMOS gate contact
on Metal1 track 4 and a PMOS gate contact on track 7, joined on Metal1 across
the middle band.

1.1 Numbers
-----------

The numbers below are derived from the kit's rule values in
rules/sg13g2_rules.csv and from the pitches of the kit's technology LEF. The
table is written by ``python -m tiguard.template --rst``, and a unit test
compares it with the template that the generator uses. Lengths are in um and
areas in um\ :sup:`2`.

.. include:: template.rst

1.2 Height
----------

The height is 5.04 um, 12 Metal1 pitches. The stack from the VSS rail to the
VDD rail is fixed by the gate contacts, which sit on Metal1 tracks so that the
router reaches them. The NMOS gate contact is on the first track that clears
an X1 NMOS device of 0.74 um (track 4), and the PMOS gate contact on the first
track that clears the middle n+ segment (track 7). The PMOS band then starts
at 3.23 um, and an X1 PMOS device of 1.12 um needs a height of at least
4.83 um. Eleven pitches (4.62 um) leave a PMOS band of 0.91 um, so 12 pitches
is the least height that holds the X1 devices of the kit's sg13g2_inv_1 in
one finger. The bands hold 0.91 um of NMOS and 1.33 um of PMOS per finger;
wider devices are split into equal fingers.

1.3 Pins and routing
--------------------

Each signal pin holds a crossing of a Metal2 track (x = 0.24 + 0.48 k um)
with a Metal1 track from 2 to 10, with a Via1 landing pad drawn on it. Tracks
1 and 11 lie too close to the 0.44 um rails under M1.b and carry no wire.
Inside a cell the router uses Metal1 first and Metal2 only where Metal1
cannot complete a net. The LEF pin of a net holds all of the net's Metal1
and Metal2, so a pin whose net was completed on Metal2 has Metal2 shapes.
The pins with Metal2 shapes are listed below. The pins of INV_X1 and FILL_X1
are on Metal1 only.

=========== ==============
cell        pins on Metal2
=========== ==============
AOI21_X1    Y
C2_X1       B, Y
HLATN_X1    D, G, QN
PULSEGEN_X1 CLK
=========== ==============

Every Via1 cut in a cell is an obstruction (OBS) in the LEF, including the
cuts on pin nets, because the pins carry metal only. Every Metal1 and Metal2
shape of a net that is not a port is an obstruction too.

Signal pins carry antenna data computed from the drawn shapes, given on
Metal1 in um\ :sup:`2` to four decimals. The gate area (ANTENNAGATEAREA,
with ANTENNAMODEL OXIDE1) is the GatPoly over Activ of every gate on the
pin's net. The diffusion area (ANTENNADIFFAREA) is the device Activ outside
the gates on that net, without the guard rings, and a column shared by two
devices of the net counts once. Note that D of HLATN_X1 is an input with a
diffusion area only, because it reaches the latch through TG1 and TG2 and
drives no gate. Y of C2_X1 carries both areas, because it also gates the
keeper. VDD and VSS carry no antenna data, and a signal pin with neither
area stops the generator.

2 Cells
=======

2.1 INV_X1 and FILL_X1
----------------------

INV_X1 uses the device sizes of the kit's sg13g2_inv_1 (NMOS 0.74 um, PMOS
1.12 um, L 0.13 um). FILL_X1 holds rails, rings and wells and no device; a
row with a gap between two cells would break NW.b.

2.2 AOI21_X1
------------

AOI21_X1 gives Y = !((A1 & A2) | B) with the device sizes of the kit's
sg13g2_a21oi_1 (NMOS 0.74 um, PMOS 1.12 um, L 0.13 um). The generator places
the three gates in one unbroken strip in each band. The NMOS strip runs Y, A1,
the stack node, A2, VSS, B and Y, and the PMOS strip runs the stack node, A1,
VDD, A2, the stack node, B and Y, so both ends of each strip are shared with
the output. The NMOS stack node carries no contact. The width is set by the
four contacted diffusion columns, the uncontacted one and the 0.335 um that
device Activ must keep from each side of the cell.

2.3 C2_X1
---------

C2_X1 is a static C-element. Y follows A and B when they agree and holds its
value while they differ. The inputs drive a stack of two PMOS devices
(1.12 um) and a stack of two NMOS devices (0.74 um) onto the inner node CN,
and an output inverter of X1 size drives Y from CN. The keeper is a second
pair of stacks whose inner devices are gated by Y: a PMOS held by Y low in
series with A and B in parallel, and an NMOS held by Y high in series with A
and B in parallel. The keeper therefore never fights the input stacks, and
the cell needs no ratioed device. The keeper devices are 0.42 um wide. The
cell has twelve devices and takes 11 sites (26.6112 um\ :sup:`2`).

The CDL describes the output by its next state, ``*.NEXT Y =
(A&B)|(Y&(A|B))``, from which the characteriser writes the Liberty. The
Liberty gives a statetable (both inputs low give low, both high give high,
and otherwise the node IQ holds), Y follows IQ, and each input has two
positive-unate arcs to Y. The rising arc holds with the other input high and
the falling arc with the other input low, each with its ``when``. No setup
or hold is given, because a C-element has no data window. The pins are
listed below.

===== ========= =============================================================
pin   direction function
===== ========= =============================================================
A, B  input     data; Y changes only when A and B are equal
Y     output    the value on which A and B last agreed
===== ========= =============================================================

The table below gives the centre entries of the C2_X1 tables (input
transition 0.3294 ns, load 0.0648 pF), the pin capacitance and the mean
leakage, read from lib/ as ``make char`` wrote it on the landing of C2_X1
and PULSEGEN_X1. The energy is the sum of the rise and fall power of the
arc. In the same ``signoff run signoff/central.toml`` C2_X1 passes the
liberty, logic (on its own ``vectors``) and arcs checks at both corners.

========================== ============= ===============
figure                     typ_1p20V_25C slow_1p08V_125C
========================== ============= ===============
A to Y, rise / fall (ps)   353 / 341     527 / 519
B to Y, rise / fall (ps)   363 / 356     536 / 532
Y rise / fall, 20-80% (ps) 279 / 213     432 / 352
energy from A / B (fJ)     20.4 / 21.9   15.9 / 18.1
capacitance A / B (fF)     4.19 / 5.06   4.04 / 4.89
leakage, mean (pW)         157           681
========================== ============= ===============

2.4 PULSEGEN_X1
---------------

PULSEGEN_X1 makes the pulse that opens the hardened latches. Its delay chain
follows HLATN_X1's capture path, so that the pulse follows the latch across
corners, supplies, temperatures and extraction. CLK is inverted into EN and
again into A. A drives B through a TG of the size of HLATN_X1's TG2 (0.84
um, L 0.3 um), gated by CLK and EN as TG2 is by G and EN2, so that it is on
while CLK is high, against a hysteresis pair (0.3 um, L 2.0 um) driven from
CE. The pair is half as strong as the latch's (L 1.0 um). A rises as the TG
opens, whereas the latch's D has settled before G opens TG2, so B meets the
pair later and lingers near the threshold of the C-element, longest at low
supply and 25 C. The weaker pair shortens that stall, so that the pulse
changes little between 25 C and 125 C (section 2.5.3). A TG held on by gates
on the supplies would be simpler, but the generator does not route a gate to
a rail and refuses such a device. A C-element of HLATN_X1's size (six
fingers a side) drives CE from A and B, and a loop inverter drives C from
CE. A NOR of EN and C and two inverters give P = CLK & !C, so P rises after
CLK and falls once the copy has captured, as the latch does. While CLK is
low, EN discharges B through MNR and holds P low, so no pulse is made on the
falling edge. The width is set by MPX3 (0.9 um, L 1.0 um). The output
inverter has four fingers a side (2.96 um and 4.48 um), so that P drives
four HLATN_X1 enables and their routed wire up to the kit's fifth load
index. The cell has 23 devices and takes 55 sites (133.056 um\ :sup:`2`).
Section 2.5 gives how it was chosen.

PULSEGEN_X1 is not hardened. A strike on one of its inner nets, such as C
while CLK is high, can make an extra pulse on P and overwrite every latch
that P drives, at charges far below HLATN_X1's ceiling.

===== ========= =============================================================
pin   direction function
===== ========= =============================================================
CLK   input     clock; the Liberty marks it ``clock : true``
P     output    a high pulse after each rising edge of CLK, low otherwise
===== ========= =============================================================

P carries ``pulse_clock : rise_triggered_high_pulse`` and two timing groups
from CLK. A ``combinational_rise`` group of positive sense gives the rise of
P, and a ``combinational_fall`` group of negative sense gives its fall. Both
follow the rising edge of CLK alone, so OpenSTA carries the clock through P
to every latch behind it and places each latch's setup and hold check at the
fall of P. A ``rising_edge`` group, as the cell had before, makes OpenSTA
time PULSEGEN_X1 as a register and stop the clock at CLK, and a
``non_unate`` combinational group would also carry the fall of CLK and give
every latch a second, false closing edge. A pulse is not a level, and a
large load would swallow it, so the output tables stop at the kit's fifth
load index (0.108 pF) and ``max_capacitance`` is set there. The
characteriser fails a pulse that does not pass 80% of VDD, and at that load
P passes it at every input transition. Four HLATN_X1 enables load P with
58.6 fF at the typical corner, because each G drives TG1 to TG4 and both
inverted enables, so about 49 fF is left for the routed wire, some 270 um to
340 um at the ORFS platform's wire capacitance of 0.145 fF/um to
0.18 fF/um. A block needs one PULSEGEN_X1 for every four latches.

CLK has a least high and a least low width (``min_pulse_width``, section
3.1), set by whether P's edges stay where the Liberty puts them, because
timing tools take both edges of P from the rise of CLK. P = CLK & !C, so a
high phase that ends before P has fallen pulls P down through the NOR's
other input, and a low phase that ends before the delay chain has recovered
leaves C high when CLK rises, so the next pulse starts late and narrow. The
least high width is the least high phase after which P still falls within
2 ps of its fall after an unbroken high phase, and the least low width the
least low phase after which the next P rises and falls within 2 ps of the
edges after a long low phase. At the fastest CLK transition they are
0.859 ns and 0.557 ns at the typical corner and 1.378 ns and 1.112 ns at the
slow corner. The high width is longer than the pulse itself (about 0.69 ns
and 1.09 ns), because the fall of CLK still reaches P through EN and the
NOR after C has ended the pulse, and delays P's fall by more than 2 ps until
CLK stays high almost as long as P's fall delay. The table below gives the
shift of P's fall against the high phase at the typical corner and the
fastest CLK transition, with P loaded by four enables (58.6 fF) and by the
last load of its tables (108 fF). It comes from the stepped deck of the
unit test described in section 3.1, run by hand on the extracted cell of
this landing. Below about 0.72 ns the fall of CLK ends the pulse early, and
from there to about 0.85 ns, with either load, it makes P fall up to 20 ps
late, which narrows the race margin of a latch by as much.

============== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
CLK high (ns)  0.650 0.700 0.725 0.750 0.775 0.800 0.825 0.850 0.875 0.900
58.6 fF (ps)   -45.7 -11.4 +2.8  +13.9 +19.3 +16.1 +7.5  +1.2  -0.5  -0.2
108 fF (ps)    -45.7 -11.3 +3.1  +14.4 +20.2 +17.5 +9.0  +2.4  0.0   -0.3
============== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====

verilog/PULSEGEN_X1.v is a behavioural model. It raises P after the centre
entry of the typical cell_rise table and lowers it after the centre entry of
cell_fall, both counted from the rising edge of CLK, so a gate-level run of a
block shows the pulse. Its specify block checks the high and low widths of
CLK (``$width``) at the table entry for a CLK transition of 0.51636 ns.
The models' delays to QN stand in specify blocks, so a chain of HLATN_X1 on
one P moves one stage a pulse only in a simulator that applies them
(iverilog -gspecify). In one that ignores specify (iverilog's default,
Verilator), a bit passes two stages on one pulse.

The pulse bench (``python3 -m tiguard.pulse``, a signoff bench) drives CLK
with a straight ramp of 0.174 ns (20% to 80%) and loads P with four times the
G capacitance of HLATN_X1 in the Liberty of the same corner and the routed
wire of P in the first-release block. The wire is read from the block's
parasitics (build/block/6_final.spef, the greatest net driven by P of a
PULSEGEN_X1), and where the block has not been routed the bench takes
14 fF, the upper end of four latches placed in two rows, which is more
than the block's. A load past ``max_capacitance`` or the last column of P's
tables stops the bench. It measures the pulse of the extracted cell, and
because signoff's logic and arcs checks cannot see a pulse (section 3), it
also compares its run with the Liberty at that point, with the tolerances
of signoff's arcs check (5% or 2 ps for delays and transitions, a factor of
1.35 for energy, capacitance and leakage), and fails on any disagreement.

It then tries the least high and low widths of CLK at one point of their
tables, a CLK transition of 18.6 ps, in a second run of six copies. Two of
them have long phases alone. In one CLK rises once and stays high, and in
the other it rises, stays high for 3 ns, falls, stays low for 3 ns and
rises again. At each table value the edges that the width holds (the fall
of P for a high phase, both edges of the next P for a low phase) must lie
within 2 ps of those of the copy with long phases, and 30% short of it one
of them must move further or P must be lost. The low-width copies follow a
pulse and a 3 ns high phase, as the characteriser's do. Both copies with
long phases are compared with the Liberty's delays at that transition, with
the tolerance of the arcs check. The table below gives the figures of
``signoff run signoff/central.toml`` on the landing of the hysteresis pair
of L 2.0 um.

========================= ============= ===============
figure                    typ_1p20V_25C slow_1p08V_125C
========================= ============= ===============
load (fF)                 63.16         61.58
routed wire (fF)          4.58          4.58
CLK to P rise (ps)        325           491
CLK to P fall (ps)        1019          1582
pulse.width_ps            694           1091
pulse.height_pct          101.6         101.7
P rise, 20-80% (ps)       79.6          121.5
P fall, 80-20% (ps)       69.6          110.7
CLK rise energy (fJ)      148.4         117.4
CLK fall energy (fJ)      89.1          70.4
CLK capacitance (fF)      5.5           5.4
leakage, CLK low (pW)     1333          4136
leakage, CLK high (pW)    1200          5659
CLK high, table (ps)      859.3         1377.8
P's fall moved (ps)       +0.2          -0.6
CLK high, 30% short (ps)  601.5         964.4
P's fall moved (ps)       -84.1         -121.3
CLK low, table (ps)       556.8         1112.4
P's rise, fall moved (ps) -1.6, -1.8    -1.5, -0.5
CLK low, 30% short (ps)   389.8         778.6
P's rise, fall moved (ps) +42.5, -31.4  -3.6, -11.7
========================= ============= ===============

Every comparison with the Liberty lies within 0.7%, the largest being the
rise of P after a long low phase against the Liberty's rise from rest. The
spec row pulse_height (at least 90% of VDD) holds at both corners. At each
table width the held edges stay within 2 ps, and 30% short of it one moves
by 11.7 ps or more. The copy of the capture path draws about 4.4 times
the energy of the three-inverter chain that it replaced (32.6 fJ and 18.9 fJ
a CLK rise and fall at the typical corner) and about three times its
leakage. In the same run signoff's liberty check passes PULSEGEN_X1 but
notes that it did not check the senses and the completeness of its arcs,
because P has no function. Its logic check and the delays, transitions and
energy of its arcs check cannot judge a pulse and stand open in
signoff/pending. pulse.width_ps is also compared by a unit test with a
second, separately written deck on the schematic netlist at the typical
corner, in which ngspice measures the width itself, and so are the shifts
of P's edges at the stated CLK widths.

2.5 Pulse window
----------------

The pulse must be wide enough for every HLATN_X1 of a chain to capture D
through its filtered path and the C-element, and it must close before the
new QN of one stage has passed the next stage's filtered path, at both
corners and at every crossing of their supplies and temperatures. Both are
judged on the extracted cells by the chain bench (``python3 -m
tiguard.chain``), which runs as the signoff bench chain and gives the spec
rows capture_margin and race_margin, and as the bench shift at the
crossings.

2.5.1 Chain bench
~~~~~~~~~~~~~~~~~

The extracted PULSEGEN_X1 drives G of four extracted HLATN_X1, QN of one
stage to D of the next, in two chains. Each chain's gate net also carries
the routed wire of P, read from the block's parasitics as the pulse bench
reads it (14 fF where the block has not been routed). The last QN of one
chain drives the D pin of a fifth latch that holds, and that of the other
carries 0.3 pF, the largest load of the characteriser's tables. Every stage
holds QN high before the first CLK rise, and D of the first stage follows
the stored bit, so that every stage changes on each of two pulses, QN
falling on the first and rising on the second. Beside every stage sits a
transparent copy of the next one (G held high), whose D follows the stage's
QN through a unity voltage source and so loads nothing. Its CE gives the
time at which the new QN has passed the next stage's filtered path. CLK has
0.174 ns edges, a 2 ns high and a 2 ns low phase, and ngspice runs with one
thread and a step of at most 20 ps. The bench prints these figures:

=================== ========================================================
figure              definition
=================== ========================================================
capture_margin_ps   the least, over stages, pulses and both chains, of the
                    time from the later of C1 and C2 entering 10% of VDD of
                    its new level to the 50% fall of P
race_margin_ps      the least time from the 50% fall of P to the 50% crossing
                    of CE in the copy of the next stage
pulse_ps            the least width of P at 50% of VDD
earliest_ps         the least width of an ideal pulse at which every stage
                    captures with a capture margin of zero or more
latest_ps           the greatest width of an ideal pulse at which every stage
                    switches and the race margin is zero or more
window_ps           latest_ps less earliest_ps
pulse_offset_ps     pulse_ps less the middle of the window
=================== ========================================================

The ideal pulse has the 20% to 80% edges of P and drives the same extracted
latches. A stage that does not end a pulse holding its new bit fails the
bench, with the stage and the pulse named. The window is found by
stretching. Above the capture bound the capture margin grows one for one with
the width, and the copies' CE does not depend on the width, so one run at a
width that works places both bounds. Each bound is then checked by pulses
2 ps either side of it, and the latest width is bisected where a stage loses
its bit before the race margin reaches zero. That happens: near the race
bound the new QN reaches the next stage's B1 through TG1 while G is still
high, and C1 must then pull B1 back through TG3.

The corners fix the range of supply and temperature, so the chain must also
shift at every crossing of them. The bench shift (``python3 -m tiguard.chain
--shift``) runs the chains on PULSEGEN_X1 alone, without the window search,
at both process corners, both supplies (1.08 V and 1.2 V) and both
temperatures (25 C and 125 C). It prints ``shift.errors``, the number of
stages and pulses over both chains that end a pulse without their new bit
or whose new QN passes the next stage's filtered path before P falls (each
counted once, 16 cases in all), and ``shift.capture_margin_ps`` and
``shift.race_margin_ps`` where every stage switched. The spec rows
shift_errors (none), shift_capture_margin and shift_race_margin (1 ps or
more) of signoff/central.toml hold them at each crossing.

A unit test compares one capture margin (stage 2, QN falling) and one race
margin (stage 4 at the maximum load) of a 700 ps ideal pulse at the typical
corner with a separately written deck on the same extracted netlist, in
which ngspice's ``.meas`` takes the crossings. They must agree within 1 ps,
and the rising-QN capture of stage 2 and the race of stage 1 must both lie
further than that from the deck's values, so a swapped edge or stage is
caught.

2.5.2 Margins
~~~~~~~~~~~~~

The table below gives the figures of the chain bench in ``signoff run
signoff/central.toml`` on the landing of the hysteresis pair of L 2.0 um,
with the block's routed wire of 4.58 fF on each gate net.

========================= ============= ===============
figure                    typ_1p20V_25C slow_1p08V_125C
========================= ============= ===============
chain.pulse_ps            692.4         1092.0
chain.capture_margin_ps   103.0         185.1
chain.race_margin_ps      112.4         241.6
chain.earliest_ps         585.1         901.4
chain.latest_ps           790.9         1312.4
chain.window_ps           205.8         410.9
chain.pulse_offset_ps     +4.4          -14.9
========================= ============= ===============

The least capture margin is that of stage 3 with QN falling, and the least
race margin that of stage 4 of the chain with one D pin, with QN rising, at
both corners. The bench ran five ngspice runs at each corner, whose times
add up to 93 s at the typical corner and 87 s at the slow corner, on one
core each, in the same run.

P lies 4 ps above the middle of the window at the typical corner and 15 ps
below it at the slow corner, and the window is 30% (typical) and 38% (slow)
of the pulse width. The pulse slows by 1.58 times from the typical to the
slow corner and the window's middle by 1.61 times.

The table below gives the margins at heavier routed wire, from the chain
bench run by hand on the same extracted cells (``python3 -m tiguard.chain
--corner CORNER --spef FILE``), with no routed block (the stated 14 fF) and
with a copy of the block's parasitics whose wire on P is 49.4 fF, which
brings P to its ``max_capacitance``. A heavier load slows G's edges, so the
latches capture later and the next stage's new QN arrives later. The
capture margin falls by 31 ps (typical) and 42 ps (slow) at the limit, the
race margin grows, and both stay positive up to the library's limit.

============== ============= ============= =============== ===============
wire on P      capture, typ  race, typ     capture, slow   race, slow
============== ============= ============= =============== ===============
4.58 fF        103.0 ps      112.4 ps      185.1 ps        241.6 ps
14 fF          97.7 ps       116.1 ps      176.9 ps        247.7 ps
49.4 fF        72.1 ps       130.8 ps      143.4 ps        271.5 ps
============== ============= ============= =============== ===============

2.5.3 Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the figures of the bench shift in the same run of
``signoff run signoff/central.toml``, at each process corner, supply and
temperature, with the block's routed wire of 4.58 fF on each gate net. The
chain shifts one stage a pulse at every crossing, with at least 103 ps of
capture margin and 112 ps of race margin, both at tt, 1.2 V, 25 C, so the
pulse follows the latch over the whole range that the two corners span.

======= ====== ====== ========== ============ ========= =============
process VDD    temp   pulse (ps) capture (ps) race (ps) shift.errors
======= ====== ====== ========== ============ ========= =============
tt      1.2 V  25 C   692.4      103.0        112.4     0
tt      1.2 V  125 C  703.3      135.1        182.6     0
tt      1.08 V 25 C   903.2      118.8        120.4     0
tt      1.08 V 125 C  868.8      161.2        196.2     0
ss      1.2 V  25 C   852.5      110.6        144.8     0
ss      1.2 V  125 C  854.8      152.0        218.4     0
ss      1.08 V 25 C   1151.3     111.9        164.4     0
ss      1.08 V 125 C  1092.0     185.1        241.6     0
======= ====== ====== ========== ============ ========= =============

The pulse changes by less than 6% between 25 C and 125 C at each process
corner and supply. With 49.4 fF of wire on P, the least capture margin over
the eight crossings is 55 ps, at ss, 1.08 V, 25 C, and the least race margin
131 ps, at tt, 1.2 V, 25 C, from the bench run by hand (``python3 -m
tiguard.chain --shift``, with ``--config`` naming a configuration whose
corners are the eight crossings and ``--spef`` the copy of the block's
parasitics above).

2.5.4 Delay chains tried
~~~~~~~~~~~~~~~~~~~~~~~~

The drawn PULSEGEN_X1 of three inverters gave 530 ps and 857 ps on the
chosen HLATN_X1, short of its capture bound at both corners (doc/strike.rst,
section 3.5), and its width grows by 1.62 times from the typical to the slow
corner where the window's middle grows by 1.61 times. The chains below were
drawn and extracted, and their pulse was measured into four extracted
HLATN_X1 G pins of the earlier sizing. The margins are the width's distance
from the chosen sizing's window (section 2.5.2), except for the rows marked
chain bench, which that bench ran on the landing of each.

============= ================================ ========= ========= ========= =========
chain         delay path                       typ (ps)  typ capt/ slow (ps) slow capt/
                                                         race                race
============= ================================ ========= ========= ========= =========
original      three inverters, NAND of CLK     530       -77/+281  857       -78/+485
              and D3
A2            copy of the capture path, NAND   777       +170/+34  1230      +295/+112
A2p           A2 with a pair list              841       +234/-30  1340      +405/+2
B2            A2, C-element as one inverter    719       +112/+92  1091      +156/+251
D             A2, NMOS stack as one device     855       +248/-44  1371      +436/-29
E             A2, NOR of EN and C              787       +180/+24  1243      +308/+99
E, MPX3 0.4   as E, MPX3 0.4 um                746       +139/+65  1174      +239/+168
E, MPX3 0.6   as E, MPX3 0.6 um                703       +96/+108  1102      +167/+240
E, MPX3 0.7   as E, MPX3 0.7 um                646       +39/+165  1003      +68/+339
E, MPX3 0.8   as E, MPX3 0.8 um                609       +2/+202   948       +13/+394
E, MPX3 1.0   as E, MPX3 1.0 um                646       +39/+165  1004      +69/+338
E, MPX3 0.5   the chain of the first release,  711       +92/+117  1120      +170/+247
              chain bench
F             E with the four-finger output    599       +14/+192  934       +33/+378
              stage
F, L 0.6      F, MPX3 0.5 um, L 0.6 um         773       +188/+18  1206      +305/+106
F, 1.0/0.6    F, MPX3 1.0 um, L 0.6 um         764       +179/+27  1196      +295/+116
F, 0.9/0.6    F, MPX3 0.9 um, L 0.6 um, the    681       +92/+122  1068      +162/+262
              chain of the four-finger stage,
              chain bench
G             F, 0.9/0.6 with the hysteresis   692       +103/+112 1092      +185/+242
              pair at L 2.0 um and MPX3 at
              L 1.0 um, the chosen chain,
              chain bench
============= ================================ ========= ========= ========= =========

The copies of the capture path grow by 1.57 to 1.60 times from the typical
to the slow corner, about as the three-inverter chain does, so these two
corners do not tell them apart. Nor does the copy follow extraction as
closely as hoped: in the same study, extraction widened the copies A2 and
E by 1.18 to 1.22 times, and moved the capture bound of the earlier latch
sizing by 1.45 to 1.48 times, because the latch's pair list spreads the cell
and lengthens the wires on CE, C1 and C2. The copy was kept because it
follows changes of the latch's devices in the right direction and puts the
pulse in the middle of the window at both corners. Chain A2 copies
the path and ends the pulse with a NAND of CLK and the delayed clock. The
chosen chain (E with MPX3 0.5 um) uses a NOR of EN and C instead, which ends
the pulse one gate sooner and lets CLK low hold P low. Its width falls as
MPX3 widens up to 0.8 um; the layouts at 1.0 um were not examined further.
The copy costs area and energy: the cell grows from 19 to 44 sites, and a
clock cycle draws about 4.4 times the energy of the three-inverter chain
(section 2.4).

The rows F were drawn for the four-finger output stage (section 2.4), and
all but F, 0.9/0.6 were measured in a deck of their own into 63 fF, so
their margins are their distance from this landing's window (section
2.5.2). The width depends on the drawn wiring far more than on the output
stage. In schematic simulation the new stage changes the width by 3 ps,
yet the first drawing of F narrowed the extracted pulse from 711 ps to
599 ps at the typical corner, because the generator placed and routed the
cell afresh and the coupling of A, P and CLK to B and CE changed (A to B
fell from about 2.7 fF to 1.3 fF, and P to B and CE rose to 1.3 fF and
1.5 fF). Three drawings of nearly the same netlist gave 599 ps to 773 ps.
MPX3 was therefore sized on each drawing's own extraction and kept where
the drawn cell put P near the middle of the window at both corners. Each
change of PULSEGEN_X1's devices can move the pulse by this much again, so
the chain bench's margins must be read after every redraw. Of the chains
in the table, F, 0.9/0.6 and G were also run at every crossing of the
corners' supplies and temperatures, and only G shifts at all of them
(section 2.5.3).

2.5.5 Schematic capture study
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before HLATN_X1 was sized, the width of the first PULSEGEN_X1 was chosen
from schematic runs of the latch's capture path (benches/capture.sp, run by ``python3
benches/capture.py``). The deck holds the topology of the hardened latch:
D reaches B1 through TG1 and B2 through TG2, the hysteresis pair MP3 and MN3
is a weak inverter (0.3 um, L 0.5 um) from CE onto B2, the C-element drives
CE, X3 and X4 drive C1 and C2 from CE, TG3 and TG4 close the loops in hold,
and QN is buffered from CE by two inverters and loaded with 4 fF. G is an
ideal pulse with 0.1 ns edges. Two sizings are run on one stimulus: x1 with
kit-like devices (C-element 0.74 um and 1.12 um, loop inverters 0.42 um), and
the candidate of the design with slow loop inverters (0.3 um, L 1.0 um) and a
C-element four times as wide.

The figures are defined below. Each takes the worse of the two senses of D.

================= ===========================================================
figure            definition
================= ===========================================================
g_to_ce_ps        G at 50% to CE at 50%, with D settled 1 ns before G rises
g_to_settled_ps   G at 50% to the later of C1 and C2 within 10% of VDD of its
                  new level: the least pulse width that captures D
d_to_ce_ps        D at 50% to CE at 50%, with D moving 0.5 ns after G rises
d_to_settled_ps   D at 50% to C1 and C2 settled, in the same run
g_to_qn_ps        G at 50% to QN at 50%, with D settled before G rises
race_ps           the least sum of g_to_qn_ps of one sense and d_to_ce_ps of
                  the other: the latest that the pulse may close in a chain
================= ===========================================================

The table below gives the figures of ``python3 benches/capture.py`` on the
landing of C2_X1 and PULSEGEN_X1.

================= ========== ========== ========== ==========
figure (ps)       x1, typ    x1, slow   hard, typ  hard, slow
================= ========== ========== ========== ==========
g_to_ce_ps        339        449        383        530
g_to_settled_ps   407        558        773        1162
d_to_ce_ps        300        402        342        477
d_to_settled_ps   368        511        732        1109
g_to_qn_ps        452        628        492        705
race_ps           535        758        590        862
================= ========== ========== ========== ==========

The study set the width of the first PULSEGEN_X1 near the middle of the x1
windows, from 407 ps to 535 ps at the typical corner and 558 ps to 758 ps at
the slow corner. Its ideal D and its schematic latch put both bounds well
before those of the extracted chain.

2.6 HLATN_X1
------------

HLATN_X1 is the hardened pulsed latch. D reaches B1 through TG1 and B2
through TG2, whose longer gate and the hysteresis pair MP3 and MN3 make the
filtered, delayed path. The C-element drives CE only where B1 and B2 agree.
In hold, loop 1 runs from CE through X3 to C1 and through TG3 back to B1, and
loop 2 from CE through X4 to C2 and through TG4 back to B2. QN is driven from
CE by two inverters, so a load on QN never slows the loops. The inverted
enable is made twice, EN1 for TG1 and TG3 and EN2 for TG2 and TG4. The sizing
(cells/HLATN_X1.cdl) was chosen by strikes on the schematic and then changed
by the chain bench on the extracted cells (doc/strike.rst, sections 3.3 and
3.5). X6 has three fingers, so that QN holds the next stage's D near its rail
when that stage opens, and X5 has a 1.0 um NMOS, so that QN rises only after
the next stage has captured.

===== ========= =============================================================
pin   direction function
===== ========= =============================================================
D     input     data
G     input     enable, the pulse P of PULSEGEN_X1; QN = !D while G is high
QN    output    the complement of the stored bit, held while G is low
===== ========= =============================================================

The pair list (cells/HLATN_X1.pairs) keeps every node of {B1, C1, EN1} from
every node of {B2, C2, EN2}, and CE from all six, at 2.0 um between their
source and drain diffusions. QN is buffered from CE and is not listed. The
order step meets the pairs by placing the C-element, the devices of loop 2
and the devices of loop 1 apart along the row. The six C-element columns
gated by B1, which carry no CE diffusion, lie between CE and loop 2, and the
output buffer X6 and X5 lies between loop 2 and loop 1. The place step opens
a gap between two columns for any pair that the order leaves short, but this
order needs none. The spacing deck measures 4.865 um between C1 and EN2, the closest pair
(doc/strike.rst, section 2.6).

The table below gives the cell column by column. It is written by ``make``
(``python -m tiguard --columns``) with the layout. The pitch is the distance
from the previous gate, and the left side of each device is the cell edge, a
diffusion break, a strip shared with the previous column, or a shared strip
that carries a contact. A router gap is room that the generator added next
to a column where the maze router had left congestion.

.. include:: columns_HLATN_X1.rst

The cell is 56 sites wide (26.88 x 5.04 um, 135.4752 um\ :sup:`2`), 4.39
times the area of sg13g2_dlhq_1. The pairs cost no width. The width goes to
the 27 columns as follows:

- 16 columns follow the previous one at the contacted pitch of 0.72 um,
  11.52 um in all. The contacted pitch is 0.51 um of gate, contact and
  Cnt.f, rounded up to the 0.24 um column grid. The twelve columns of the
  C-element span 7.92 um.
- Diffusion breaks on both bands (columns 12, 16, 17 and 21) and on the NMOS
  band (column 23) take 7.44 um, of which 0.96 um is router gap at columns
  12 and 17. Column 13 (X4, with a break on the PMOS band and 0.48 um of
  router gap) takes 1.68 um, and column 24, with a break on the PMOS band
  only, 0.72 um.
- Long gates take 3.36 um: columns 14 and 15, the hysteresis pair at
  L 1.0 um beside TG2 at L 0.3 um, 1.20 um each, and column 20, X5 with its
  1.0 um NMOS, 0.96 um.
- The cell edges take 0.96 um and 1.20 um.

The height gives a further factor of 1.33 against the kit's 3.78 um rows.
A narrower cell needs fewer columns, for example a C-element of wider
fingers, which the band height does not allow, or a finer column grid.

The chain bench (section 2.5) and the strike bench (doc/strike.rst,
section 2.4) judge the extracted cell.

2.6.1 Timing views
~~~~~~~~~~~~~~~~~~

The Liberty describes HLATN_X1 as a latch (``latch (IQ, IQN)``, enable G,
data D), and QN is the inverted node IQN. QN has a combinational arc from D
of negative sense and a ``rising_edge`` arc from G. D has the setup and hold
of both its edges at the fall of G (``setup_falling`` and ``hold_falling``),
and G its least high width, as characterised in section 3.1. The hold is
negative, and about as large as the setup, because a D edge that reaches
the filtered path too late to be captured is held back by it. The table
below compares HLATN_X1 with sg13g2_dlhq_1. The delays are the centre entry
of the 7 by 7 tables (input transition 0.3294 ns, load 0.0648 pF), and the
constraints are the entry at a D and a G transition of 0.51636 ns, the one
that the Verilog model uses. The figures are read from lib/, written by
``make char`` on the netlists that ``signoff extract`` gave for the landing
of the latch views, and from the kit's own Liberty files. The table is
written by ``python3 -m tiguard.compare --latch``, and a unit test compares it
with the committed Liberty.

.. include:: latch_comparison.rst

HLATN_X1 is 1.5 to 2.4 times slower than sg13g2_dlhq_1. At the typical
corner its setup is 2.5 times the kit latch's for a rising D and 13 times
for a falling D, because D must pass the filtered path and flip the
C-element before G falls. For comparison only, the latch paper (Low-Power
Soft Error Hardened Latch, section 5, Table 1) gives its 90 nm hardened
latch at 1.2 V a delay of 120 ps with a setup of 60 ps when clocked by
level, and a setup of -35 ps counted from the clock edge when pulsed. D
carries about 66 fF at the typical corner, because while G is high it drives
both input gates of the wide C-element through TG1 and TG2.

verilog/HLATN_X1.v delays D before the stored state by the typical setup at
the fall of G, from the same table entry (472.7 ps for a rising D and
425.9 ps for a falling D, zero where a setup is negative). A D edge is then
stored exactly when it arrives a setup time before G falls, which is what
timing analysis accepts. Where the specify delays are applied, a new QN
cannot pass a second stage within one pulse (section 2.4). The specify
delay from D is the full Liberty delay and is not reduced by the setup:
iverilog with ``-gspecify`` times a path from the input's own change and
takes the later of that time and the model's internal delay, so a reduced
path would make QN follow D after the setup alone. G to QN keeps
its ``rising_edge`` delays, and ``$setuphold`` and ``$width`` carry the same
table entry. A unit test runs two stages of the models in verilog/ on one
pulse of PULSEGEN_X1.v's width with iverilog and checks that a bit moves one
stage a pulse with ``-gspecify`` and two without it, and another that a D
edge inside the setup window is not captured.

2.7 Area
--------

The table below compares the areas with the kit's cells.

=========== ===== =============== ============ ============== ===========
cell        sites size (um)       area (um2)   kit cell       area ratio
=========== ===== =============== ============ ============== ===========
INV_X1      4     1.92 x 5.04     9.6768       sg13g2_inv_1   1.7778
AOI21_X1    7     3.36 x 5.04     16.9344      sg13g2_a21oi_1 1.8667
C2_X1       11    5.28 x 5.04     26.6112      (none)
PULSEGEN_X1 55    26.40 x 5.04    133.056      (none)
HLATN_X1    56    26.88 x 5.04    135.4752     sg13g2_dlhq_1  4.3922
FILL_X1     1     0.48 x 5.04     2.4192       (none)
=========== ===== =============== ============ ============== ===========

The areas and the ratios are the figures ``INV_X1.area_um2``,
``AOI21_X1.area_um2``, ``FILL_X1.area_um2``, ``inv_area_ratio`` and
``aoi21_area_ratio`` of ``signoff run signoff/central.toml`` on the landing of
AOI21_X1 (2026-12-19), and that of C2_X1 is the figure ``C2_X1.area_um2`` of
the run on its landing. The area of HLATN_X1 and its ratio are the figures ``HLATN_X1.area_um2``
and ``hlatn_area_ratio`` of ``signoff run signoff/central.toml`` on the
landing of the chain bench, and that of PULSEGEN_X1 is the figure
``PULSEGEN_X1.area_um2`` of the run on the landing of its hysteresis pair of
L 2.0 um, in each of which the cell passes the kit's DRC, abutment
in every flip, LVS, extraction, the LEF check and the originality check.
The kit has no C-element and no pulse generator. Of the ratio of 1.78 for INV_X1, the height gives a
factor of 1.33 (5.04 um against the kit's 3.78 um) and the ring edges the
rest. The contacted inverter is 0.81 um of Activ, so with 0.335 um at each
side it needs four sites where the kit's cell needs three. AOI21_X1 needs two
sites more than the kit's five for the same reason.

In the same run INV_X1, AOI21_X1 and FILL_X1 pass the kit's DRC, abutment in
every flip, LVS, extraction, the LEF check and the originality check, and the
project's ring and gate decks give ``rings.open`` = 0 and ``gates.bent`` = 0.
INV_X1 and AOI21_X1 also pass signoff's logic, liberty and arcs checks at both
corners, and the committed Liberty and Verilog equal the ones that the run's
build had just written.

2.8 Timing, capacitance and leakage
-----------------------------------

The table below compares INV_X1 and AOI21_X1 with the kit's cells at both
corners. Delays are the centre entry of the 7 by 7 tables (input transition
0.3294 ns, load 0.0648 pF) for the arc from the named pin to Y, taking the
slowest conditional arc where the kit splits one. The capacitance is that of
the named pin, and the leakage is the cell's mean over its input states. The
tiguard figures are read from lib/, written by ``make char`` (``python3 -m
tiguard.char signoff/central.toml``) on the netlists that ``signoff extract``
gave for the landing of AOI21_X1 (2026-12-19). The kit's figures are read from
its own Liberty files. The table is written by ``python3 -m tiguard.compare``,
and a unit test compares it with the committed Liberty.

.. include:: kit_comparison.rst

At the centre point the tiguard cells are 3% to 12% faster than the kit's,
and their input capacitance is 4% to 22% higher. Their extracted netlists
hold wire capacitance but no wire resistance. The extracted netlist of INV_X1
gives pin A 0.56 fF of wire capacitance to VDD, VSS and Y, about the whole
difference from the kit's cell at the typical corner.

3 Characterisation
==================

Each drawn cell is characterised by ``tiguard.char`` in ngspice on the
netlist that ``signoff extract`` writes, at typ_1p20V_25C (tt, 1.20 V, 25 C)
and slow_1p08V_125C (ss, 1.08 V, 125 C), with the kit's sg13_lv models. The
corners are read from the specification. Delays and transitions are 7 by 7
tables on the kit's index values. The input is a straight ramp whose 20% to
80% time is the table's input transition, delays are taken at 50% of VDD, and
transitions from 20% to 80%, as in the kit's Liberty. The library is
specified for supplies of 1.08 V to 1.2 V and temperatures of 25 C to
125 C, with typical and slow transistors. Operation below 25 C is not
specified.

Every side state that sensitises an arc is simulated. The delay and
transition tables take the slowest state at each point, because a timing
arc without a ``when`` must cover all of them, and the energy tables take
their mean. One ngspice deck serves one input transition of one arc. It
holds one copy of the cell for every side state and every load, each with
its own supply and input source, and each copy sees a rising and a falling
input edge. An output that has not settled to within 2% of its rail before
the next edge doubles the settling time, up to three runs.

The figures below are taken from the same decks.

============== ==============================================================
figure         definition
============== ==============================================================
capacitance    charge from the input source over one edge, divided by VDD,
               at the least load and an input transition of 0.174 ns; the
               mean of the side states, for each edge
internal power energy from the copy's supply over the edge window, less the
               leakage over the window and, on a rising output, the
               load's C VDD\ :sup:`2`
leakage        VDD times the current of the supply and of the sources that
               hold inputs high, for every input state, from an operating
               point; the cell figure is the mean of the states
============== ==============================================================

A held output, given in the CDL by its next state (``*.NEXT``), has arcs
only where an input edge moves the output from a level that the state
keeps. Its side states are found separately for the input rise and the input
fall, and each copy starts from inputs that set the output whatever it held,
moves its side inputs to the state of the rise 0.5 ns before the edge and to
the state of the fall 0.5 ns before that edge. For the leakage such a cell is
run in every input state at each output level that the state keeps, and the
output is steered to that level by a nodeset and read back.

A pulse output (``*.PULSE P = CLK``) has one arc. On the rising edge of CLK
the rise and the fall of P are both timed from CLK at 50%, P must have
returned to its low rail by the end of the window, and after the falling edge
of CLK P must stay below 10% of VDD. The rise power is the energy of the
whole CLK rise, less the load's C VDD\ :sup:`2` once, and the fall power is the
energy of the CLK fall, so that their sum is the energy of one clock cycle.
The pulse output's CDL also names the enables that it drives in use
(``*.LOAD P = 4 HLATN_X1:G``), which must fit below the last load of its
tables (section 3.1).

A held output whose function is a latch, where one input low holds the
output and high lets the other input alone set it, is written as a Liberty
``latch`` group with that enable and data pin. HLATN_X1 is such a cell
(``QN = (G&!D)|(!G&QN)``), and QN is the latch's inverted node IQN. The data
arc is one combinational group from D, simulated with G high. The enable arc
is one ``rising_edge`` group from G. Each of its copies first opens the latch
on the data level opposite to the one it will capture, closes it, moves D
0.5 ns before G rises, and times the rise of QN (D low) or its fall (D high)
from G at 50%. The fall of G must leave QN where it is. A nodeset on QN
cannot set the inner loops of a latch, so for the leakage each state is
reached by a DC sweep whose solution carries from point to point: the latch
opens on the data level that gives the wanted output, the enable falls, and
the data then moves to the state's level. The currents are read at the last
point, where the input sources, in series with each pin, count where the
input is high.

Each ngspice process runs one thread in its own folder under build/char,
and the decks are spread over a process pool with one process per core
that the job may use. The characteriser prints the runs and the ngspice
time of each cell and corner.

3.1 Constraints
---------------

A latch gets the setup and hold of D at the fall of G, for a rising and a
falling D, and the least high width of G. A pulse cell gets the least high
and the least low width of its trigger. The tables use the kit's constraint
index of sg13g2_dlhq_1 (0.0186, 0.51636, 1.263 and 2.5074 ns). Setup and
hold tables are 4 by 4, with a row for each D transition and a column for
each G transition, and the width tables have a column for each transition
of the pin itself. Every edge is a straight ramp whose 20% to 80% time is
the index value, and QN carries 1 fF.

The pass rule is the following. QN must end within 10% of VDD of its
expected level 5 ns after the later of the fall of G and the edge of D. The
expected level is the new data's for a setup or a width trial and the old
data's for a hold trial.

============== ==============================================================
figure         trial
============== ==============================================================
setup          G high from the start holds QN at the old data's level, and
               D moves to the new level a setup time (50% to 50%) before G
               falls; the least setup that passes
hold           as for setup, but D moves a hold time after G falls, and QN
               must keep the old level; negative where D may move before G
               falls, and the sign is kept
G width        G closes on the old data, D moves while G is low, and G
               opens for the width (50% to 50%); both data levels must
               pass, so the width is the greater of the two
CLK high       CLK rises from rest and falls after the width; P, loaded
               with the last load of its tables (0.108 pF), must fall
               within 2 ps of its fall in a copy of the same deck whose
               CLK rises and stays high, both timed from CLK at 50%
CLK low        CLK rises from rest, stays at VDD for 3 ns after its ramp,
               falls, and rises after the width; the pulse after that rise
               must rise and fall within 2 ps of the pulse in a copy whose
               low phase is as long as its high phase
============== ==============================================================

A pulse narrower than its two ramps is a triangle with the same 50% width.
The decks hold the edges to 1.5 ps, 0.5 ps inside the 2 ps of the
definition. Near the least widths an edge moves by only about 1.3 ps for
every 100 ps of phase, and the pulse bench's decks, with their own step
control, read it up to 0.3 ps apart from the characteriser's (a low phase of
495 ps that passed 2 ps in the characteriser moved P's rise by 2.2 ps in the
pulse bench), so the guard keeps the table value inside 2 ps for both. A
trial in which P never rises fails, and a copy with long phases in which P
never rises stops the characterisation with the cell, the pin and the entry
named. The low trials are held to a pulse after a long low phase rather than
to one from rest. After a pulse the stack nodes of the C-element and the NOR
take far longer than a clock cycle to return to rest, and in that time the
next P rises about 1.6 ps early at the fastest CLK transition and more at
the slowest (2 ps to 3 ps after a 16 ns low phase at a 2.5 ns transition),
so a limit against rest would never be met at the slow transitions. A
heavier load widens the range of high phases over which the fall of CLK
moves P (the least high width at the fastest transition is about 846 ps at
58.6 fF and 853 ps at 108 fF at the typical corner, in the stepped deck of
section 2.4), so the widths are tried at the last load of P's tables and
hold at every load below it. The enables named by ``*.LOAD`` must fit below
that load, or the characterisation stops, so the pulse cell's constraint
decks run after the latch's arcs at the same corner.

Each table is bisected entry by entry along its rows. The first entry starts
from a wide bracket, and every later entry from the entry above it plus the
step along its row, with a bracket twice as wide as the previous guess
missed by, between 4 ps and 16 ps either side. One ngspice deck holds two
copies of the cell at two offsets, each with its own sources (four copies
for a G width). The first deck tries the two ends of the bracket, and each
later deck splits the gap between the greatest failing and the least passing
offset into three, or steps out past the side that both copies left, twice
as far each time. An entry is done when that gap is at most 2 ps or 2% of
the value, and the least passing offset is written, so every entry lies on
the side where the cell works. An entry that has not closed after 12 decks
stops the characterisation with the cell, the pin and the entry named. The
latch decks use ngspice's default time-step control and a 50 ps largest
step, which is looser than for the delay decks because only the final level
of QN is read. In a trial on the extracted HLATN_X1 at the typical corner
this moved the setup of a rising D at 0.51636 ns and 0.0186 ns from 414 ps
to 410 ps. The pulse cell's decks time the width of P, which near the least
CLK width grows five to ten times as fast as the CLK width, so they keep a 5
ps largest step. With a 50 ps step, P after a 262 ps low phase of CLK came
out 11 ps wider at the typical corner.

A unit test steps CLK's high phase at the fastest transition in 2 ps steps
down from the typical table value on the extracted PULSEGEN_X1, in a deck
written separately from the characteriser, and reads where P's fall first
moves by more than 2 ps from that after an unbroken high phase. The table
value must lie at that boundary or above it by no more than the guard's
10 ps, 2% and a step, so a width half or twice as long, or one set by the
rise of P, fails.

3.2 Runs and time
-----------------

The table below gives the ngspice runs and the ngspice time of one core for
each cell, as printed by ``make char`` in a run of .ci/run on a clean clone
held to 2 cores (``taskset -c 0,1``) on the landing of PULSEGEN_X1's
hysteresis pair of L 2.0 um. HLATN_X1's figures hold its four setup and hold tables and
its G width table as well as its arcs and leakage, and PULSEGEN_X1's its
two CLK width tables.

=========== ============= ============= =============== ===============
cell        runs, typical time, typical runs, slow      time, slow
=========== ============= ============= =============== ===============
INV_X1      8             6.3 s         8               2.6 s
AOI21_X1    22            41.7 s        22              35.1 s
C2_X1       15            32.5 s        15              23.8 s
PULSEGEN_X1 52            312.0 s       49              357.9 s
HLATN_X1    302           601.9 s       276             567.7 s
=========== ============= ============= =============== ===============

The whole characterisation took 1078 s on 2 cores against the 12 minutes of
its budget (row tiguard:budget:char). PULSEGEN_X1 takes 1.7 to 1.8 times what
it took when its CLK widths were judged by P's width alone (179.5 s and
194.2 s in the same kind of run on the previous landing), because each deck
carries a copy with long phases, the low decks run two long phases, and the
bisection closes on a 1.5 ps edge limit. Of HLATN_X1's 302 runs at the
typical corner, 287 are constraint decks of two or four copies and 14 are
the decks of its 7 by 7 arcs, whose enable decks hold fourteen copies of the
extracted cell. The split of its time between the two was not measured.

4 Cells in preparation
======================

The views and cells below are not built yet. Their design rules that are
already fixed are given here, and each open item stands in signoff/pending.

4.1 LATN_X1
-----------

LATN_X1 (cells/LATN_X1.cdl) is the plain transmission-gate latch with the
kit's widths, from which the ceiling of HLATN_X1 is taken. It is drawn after
the first-release block. Its schematic upsets at 18.7 fC at the typical
corner and 13.2 fC at the slow corner (doc/strike.rst, section 2.1).

Its schematic is listed in cells/undrawn.txt, which keeps it out of the
generator, the characteriser and the layout decks until it is drawn.
