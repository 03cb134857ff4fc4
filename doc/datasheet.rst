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

Pins are on Metal1 only. Each signal pin holds a crossing of a Metal2 track
(x = 0.24 + 0.48 k um) with a Metal1 track from 2 to 10, with a Via1 landing
pad drawn on it. Tracks 1 and 11 lie too close to the 0.44 um rails under
M1.b and carry no wire. Inside a cell the router uses Metal1 first and
Metal2 only where Metal1 cannot complete a net.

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

PULSEGEN_X1 makes the pulse that opens the hardened latches. A delay chain
of three inverters delays and inverts CLK into D3, a NAND2 combines CLK and
D3, and an X2 inverter drives P, so P = CLK & D3 and P pulses high once
after each rising edge of CLK. The first chain stage has two series devices
per side and the other two have three, each 0.42 um wide with 0.14 um gates,
which sets the pulse width (section 2.5). On the falling edge of CLK the NAND
is held by CLK low, so no pulse is made. The cell has 22 devices and takes
19 sites (45.9648 um\ :sup:`2`).

===== ========= =============================================================
pin   direction function
===== ========= =============================================================
CLK   input     clock; the Liberty marks it ``clock : true``
P     output    a high pulse after each rising edge of CLK, low otherwise
===== ========= =============================================================

P carries ``pulse_clock : rise_triggered_high_pulse`` and one timing group
from CLK of type ``rising_edge``, which gives both the rise and the fall of
P from the rising edge of CLK, so that timing analysis sees the latches
close at the fall of P. A pulse is not a level, and a large load would
swallow it, so the output tables stop at the kit's fourth load index
(0.0648 pF) and ``max_capacitance`` is set there. At that load the
characterised pulse still passes 80% of VDD at every input transition. Four
latch enables load P with about 9 fF.

verilog/PULSEGEN_X1.v is a behavioural model. It raises P after the centre
entry of the typical cell_rise table and lowers it after the centre entry of
cell_fall, both counted from the rising edge of CLK, so a gate-level run of a
block shows the pulse.

The pulse bench (``python3 -m tiguard.pulse``, a signoff bench) drives CLK
with a straight ramp of 0.174 ns (20% to 80%) and loads P with four times the
GATE capacitance of the kit's sg13g2_dlhq_1 at the same corner, which stands
in for four HLATN_X1 enables until that cell has a Liberty view. It measures
the pulse of the extracted cell, and because signoff's logic and arcs checks
cannot see a pulse (section 3), it also compares its run with the Liberty at
that point, with the tolerances of signoff's arcs check (5% or 2 ps for
delays and transitions, a factor of 1.35 for energy, capacitance and
leakage), and fails on any disagreement. The table below gives the figures
of ``signoff run signoff/central.toml`` on the landing of C2_X1 and
PULSEGEN_X1.

========================= ============= ===============
figure                    typ_1p20V_25C slow_1p08V_125C
========================= ============= ===============
load (fF)                 9.13          8.52
CLK to P rise (ps)        150           207
CLK to P fall (ps)        684           1063
pulse.width_ps            533           856
pulse.height_pct          102.1         102.2
P rise, 20-80% (ps)       38.7          56.1
P fall, 80-20% (ps)       34.7          54.2
CLK rise energy (fJ)      32.6          26.3
CLK fall energy (fJ)      18.9          15.1
CLK capacitance (fF)      6.1           6.0
leakage, CLK low (pW)     295           1209
leakage, CLK high (pW)    289           1262
========================= ============= ===============

Every comparison with the Liberty lies within 2% (delays and transitions)
and within 0.3% (energy, capacitance and leakage). The spec row pulse_height
(at least 90% of VDD) holds at both corners. In the same run signoff's liberty
check passes PULSEGEN_X1 but notes that it did not check the senses and the
completeness of its arcs, because P has no function. Its logic check and
the delays, transitions and energy of its arcs check cannot judge a pulse
and stand open in signoff/pending. pulse.width_ps is also compared
by a unit test with a second, separately written deck on the schematic
netlist at the typical corner, in which ngspice measures the width itself.
The two agree within 0.1%.

2.5 Pulse width
---------------

The pulse must be wide enough for HLATN_X1 to capture D through its filtered
path and the C-element at the slow corner, and in a chain of stages it must
close before the new QN of one stage has passed the next stage's filtered
path. HLATN_X1 is not sized yet, so the width was chosen from schematic runs
of its capture path (benches/capture.sp, run by ``python3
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

With the x1 sizing a pulse must lie between g_to_settled_ps and race_ps, from
407 ps to 535 ps at the typical corner and from 558 ps to 758 ps at the slow
corner. The pulse of a gate chain slows by about 1.56 times from the
typical to the slow corner and the capture path by about 1.4 times, so the
window is narrow at the typical corner, and the width was set near the
middle of both windows. The schematic of PULSEGEN_X1 gives 460 ps at the typical corner and 716 ps
at the slow corner (``signoff sim signoff/central.toml pulse --schematic``),
which leaves 53 ps to capture and 75 ps to the race bound at the typical
corner, and 158 ps and 42 ps at the slow corner. The extracted cell is 16%
and 20% wider (533 ps and 856 ps, section 2.4), because the diffusion and
wiring of the stacked chain nodes add load. At the slow corner that lies
98 ps past the race bound of the schematic latch. The extracted HLATN_X1
moves its window the same way, and the chain bench on the extracted cells
must show both margins.

The candidate with slow loop inverters needs 1162 ps at the slow corner to settle C1
and C2, longer than its race bound of 862 ps (773 ps against 590 ps
at the typical corner), so no pulse width serves
it. The strike sizing of HLATN_X1 (doc/strike.rst, section 3) chose shorter
slow loops and recomputed the window on its schematic: from 658 ps to 744 ps
at the slow corner and from 433 ps to 478 ps at the typical corner. The
schematic PULSEGEN_X1 lies inside both windows, and the extracted one lies
112 ps and 55 ps past the race bound. This stands in signoff/pending as
tiguard:study:pulse_window.

2.6 HLATN_X1
------------

HLATN_X1 is the hardened pulsed latch. D reaches B1 through TG1 and B2
through TG2, whose longer gate and the hysteresis pair MP3 and MN3 make the
filtered, delayed path. The C-element drives CE only where B1 and B2 agree.
In hold, loop 1 runs from CE through X3 to C1 and through TG3 back to B1, and
loop 2 from CE through X4 to C2 and through TG4 back to B2. QN is driven from
CE by two inverters, so a load on QN never slows the loops. The inverted
enable is made twice, EN1 for TG1 and TG3 and EN2 for TG2 and TG4. The sizing
(cells/HLATN_X1.cdl) and its strike figures are given in doc/strike.rst.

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
order step meets the pairs by placing the devices of loop 1, the C-element
and the devices of loop 2 apart along the row. Four of the six C-element
columns gated by B1, which carry no CE diffusion, lie between CE and loop 1,
and the other two with the output buffer X6 and X5 lie between CE and loop 2.
The place step opens a gap between two columns for any pair that the order
leaves short, but this order needs none. The spacing deck measures 4.14 um
between CE and C1, the closest pair (doc/strike.rst, section 2.5).

The table below gives the cell column by column. It is written by ``make``
(``python -m tiguard --columns``) with the layout. The pitch is the distance
from the previous gate, and the left side of each device is the cell edge, a
diffusion break, a strip shared with the previous column, or a shared strip
that carries a contact. A router gap is room that the generator added next
to a column where the maze router had left congestion.

.. include:: columns_HLATN_X1.rst

The cell is 50 sites wide (24.00 x 5.04 um, 120.96 um\ :sup:`2`), 3.92
times the area of sg13g2_dlhq_1. The pairs cost no width. The width goes to
the 25 columns as follows:

- 16 columns follow the previous one at the contacted pitch of 0.72 um,
  11.52 um in all. The contacted pitch is 0.51 um of gate, contact and
  Cnt.f, rounded up to the 0.24 um column grid. The twelve columns of the
  C-element span 7.92 um.
- Four diffusion breaks (columns 4, 18, 20 and 24) take 5.04 um.
- Three columns where the router needed room (2, 6 and 22) take 4.56 um, of
  which 1.44 um is router gap.
- Column 21, X4 beside the hysteresis pair, is 0.96 um from column 20
  because both have long gates.
- The cell edges take 0.96 um on each side.

The height gives a further factor of 1.33 against the kit's 3.78 um rows.
A narrower cell needs fewer columns, for example a C-element of wider
fingers, which the band height does not allow, or a finer column grid.

The Liberty and Verilog of HLATN_X1 come with its constraint tables, so the
Makefile keeps it out of the characteriser (``VIEWLESS``). Its chain bench
and the strike bench on the extracted cell come in the next step.

2.7 Area
--------

The table below compares the areas with the kit's cells.

=========== ===== =============== ============ ============== ===========
cell        sites size (um)       area (um2)   kit cell       area ratio
=========== ===== =============== ============ ============== ===========
INV_X1      4     1.92 x 5.04     9.6768       sg13g2_inv_1   1.7778
AOI21_X1    7     3.36 x 5.04     16.9344      sg13g2_a21oi_1 1.8667
C2_X1       11    5.28 x 5.04     26.6112      (none)
PULSEGEN_X1 19    9.12 x 5.04     45.9648      (none)
HLATN_X1    50    24.00 x 5.04    120.96       sg13g2_dlhq_1  3.9216
FILL_X1     1     0.48 x 5.04     2.4192       (none)
=========== ===== =============== ============ ============== ===========

The areas and the ratios are the figures ``INV_X1.area_um2``,
``AOI21_X1.area_um2``, ``FILL_X1.area_um2``, ``inv_area_ratio`` and
``aoi21_area_ratio`` of ``signoff run signoff/central.toml`` on the landing of
AOI21_X1 (2026-12-19), and those of C2_X1 and PULSEGEN_X1 are the figures
``C2_X1.area_um2`` and ``PULSEGEN_X1.area_um2`` of the run on their landing.
The area of HLATN_X1 and its ratio are the figures ``HLATN_X1.area_um2`` and
``hlatn_area_ratio`` of ``signoff run signoff/central.toml`` on the landing
of HLATN_X1 (2026-12-20), in which HLATN_X1 passes the kit's DRC, abutment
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
transitions from 20% to 80%, as in the kit's Liberty.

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

Each ngspice process runs one thread in its own folder under build/char,
and the decks are spread over a process pool with one process per core
that the job may use. The characteriser prints the runs and the ngspice
time of each cell and corner.

4 Cells in preparation
======================

The views and cells below are not built yet. Their design rules that are
already fixed are given here, and each open item stands in signoff/pending.

4.1 HLATN_X1 views
------------------

HLATN_X1 is drawn (section 2.6), but it has no Liberty or Verilog yet. These
rules apply to them:

- QN is driven from the C-element node CE through two inverters, and both
  feedback loops read CE, not the QN pin. The capture runs of the sizing
  study are made with QN at its Liberty maximum load (0.3 pF) as well as at
  one D pin, so that a heavily loaded QN cannot lose new data when the pulse
  closes.
- verilog/HLATN_X1.v delays D by the characterised filter delay before the
  stored state, and its D to QN delay is reduced by the same amount, so that
  data cannot pass two stages in one pulse at gate level. The block's chain
  is simulated once at gate level.

The chosen sizing has a C-element six times as wide as the kit-like one
(6.72 um PMOS and 4.44 um NMOS, in six fingers), TG1 and TG2 and the
inverted enables twice as wide, TG2 lengthened to 0.3 um, and the loop
inverters X3 and X4 at 0.3 um by 0.3 um. On its schematic it holds 303 fC at
the typical corner and 211 fC at the slow corner on its weakest net, CE.

4.2 LATN_X1
-----------

LATN_X1 (cells/LATN_X1.cdl) is the plain transmission-gate latch with the
kit's widths, from which the ceiling of HLATN_X1 is taken. It is drawn after
the first-release block. Its schematic upsets at 18.7 fC at the typical
corner and 13.2 fC at the slow corner (doc/strike.rst, section 2.1).

Its schematic is listed in cells/undrawn.txt, which keeps it out of the
generator, the characteriser and the layout decks until it is drawn.
