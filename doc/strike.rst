=====================================
tiguard single-event strike study
=====================================

1 Strike bench
==============

The strike bench (``python3 -m tiguard.strike``) finds the critical charge of
every net of a latch. It reads any netlist of a latch: a CDL schematic, or
the netlist that ``signoff extract`` writes for a drawn cell.
The kit's sg13g2_dlhq_1 is read in place from the kit's CDL under
``$PDK_ROOT``. M devices are turned into calls of the kit's MOS subcircuits,
and every other element of the extraction is kept.

1.1 Strike model
----------------

A strike is a double-exponential current, I(t) = I0 (exp(-t/tf) -
exp(-t/tr)), with tr = 20 ps and tf = 200 ps, after equation 4.1 of the
voltage monitoring thesis. It is ngspice's EXP source with equal delays,
whose charge is I0 (tf - tr), so I0 is the charge over 180 ps. The strike
starts 0.2 ns into the run, while the latch holds.

1.2 Cases
---------

The sense of a strike follows the junction that collects the charge, not
the logic level of the net:

=============================== ==================================
diffusion on the net            strike
=============================== ==================================
n+ only (NMOS drains, sources)  discharged (fall)
p+ only (PMOS drains, sources)  charged (rise)
both                            both, in two cases
=============================== ==================================

Every net with diffusion is struck except the supplies and the D and G
inputs, which are driven from outside the cell, and the output is struck as
well. So the NMOS mid-stack node NS of the C-element is only discharged and
the PMOS mid-stack node PS only charged, whatever their logic level. Each
net and sense is run with the latch holding 0 and 1, each with D equal to
the stored bit and opposite to it. The state is named sSdD, for stored bit S
and D.

The bench strikes latches only. PULSEGEN_X1 is not hardened. A strike on
one of its inner nets, such as C while CLK is high, can make an extra pulse
on P and overwrite every latch that P drives, at charges far below
HLATN_X1's ceiling.

A copy of the cell holds its state by ``.ic`` on its storage nodes and its
output, with G low. Before the strike, every copy is checked to hold the
intended levels within 10% of VDD. The storage nodes are listed in the
bench for each latch:

============== ==================== =========================
cell           storage nodes        output
============== ==================== =========================
LATN_X1        B, BN, C             QN, the complement of B
HLATN_X1       B1, B2, C1, C2, CE   QN, the complement of B1
sg13g2_dlhq_1  qint, qint_b         Q, equal to qint
============== ==================== =========================

1.3 Fail rule
-------------

A run fails when, 5 ns after the strike, the output lies more than VDD/2
from its value before the strike, or any storage node lies more than 10% of
VDD from its value before the strike. The second condition catches a node
that is left floating at a wrong value while the output still holds.

1.4 Bisection and figures
-------------------------

Each case is first run at the bound, 500 fC for LATN_X1 and the kit latch
and 1,000 fC for HLATN_X1. A case that holds the bound is printed at the
bound and noted. Otherwise 12 bisection steps between 0 and the bound give
the least charge found to upset it, within 0.12 fC (LATN_X1) or 0.24 fC
(HLATN_X1). The cases of one net and stored bit (up to four copies) share
one ngspice process, and one process runs at a time in each worker of a
process pool. ngspice runs with one thread, a step of at most 10 ps, and a
folder of its own.

The bench prints its figures in signoff's format, so that it can become a
signoff bench named strike once the cells are extracted:

==================== ========================================================
figure               meaning
==================== ========================================================
CELL_NET_sSdD_fc     critical charge of a net, the lesser of its two senses
latn_min_fc          the least LATN_X1 critical charge at the corner
kit_min_fc           the least sg13g2_dlhq_1 critical charge, for comparison
hlatn_min_fc         the least HLATN_X1 critical charge
ceiling_fc           ten times latn_min_fc, rounded up to the next 10 fC
ceiling_ratio        ceiling_fc over latn_min_fc
hlatn_upsets         HLATN_X1 cases that fail at the ceiling, half of it or a
                     quarter of it
==================== ========================================================

LATN_X1 fails the bench if none of its cases upsets below the bound. The
locked limits hold ceiling_ratio at 10 or more and hlatn_upsets at 0 (spec
rows ceiling_rule and hlatn_holds). The bench also writes strike.csv in its
work folder, one line a case.

1.5 Runs
--------

The schematic figures of section 2 come from one run of the bench on the
schematics, at both corners of signoff/central.limits.toml, on commit 9f36adf:

.. code-block:: sh

   taskset -c 0,1 python3 -m tiguard.strike --cell LATN_X1=cells/LATN_X1.cdl \
       --cell HLATN_X1=cells/HLATN_X1.cdl --cell sg13g2_dlhq_1 \
       --work build/strike --workers 2 --rst doc

It ran 104 groups of cases, 368 cases in all, in 5 min 42 s on 2 cores
(wall time, with the sizing study running on the other cores). The
tables of sections 2.1 to 2.3 are the files doc/strike_CELL.rst that this run
wrote.

The extracted HLATN_X1 of section 2.4 was struck together with the schematic
LATN_X1, which sets the ceiling. That run took 64 groups of cases, 240 cases
in all, in 6 min 25 s on 2 cores (wall time, with other runs on the remaining
cores). One ngspice process of a strike group on the extracted cell, four
copies at the 1,000 fC bound for 5.25 ns, takes 3.9 s at the typical corner
and 4.5 s at the slow corner. These two times and the transient time below
were measured on the extraction of the sizing of section 2.3, whose netlist
is as large.

One transient of the extracted HLATN_X1 takes 1.09 s at the typical corner
and 1.15 s at the slow corner. This is the time of the ngspice process alone,
on one thread, as the median of 3 runs while other runs used the remaining
cores. The deck holds one copy of the cell for 6 ns, with the bench's
options and a step of at most 10 ps. D rises at 1 ns, and a G pulse of 1 ns
from 2 ns captures it. At this rate the constraint characterisation of the
latch, about 1,900 transients of at least 5 ns, needs about 36 min of one
core, or 18 min on 2 cores.

2 Critical charges
==================

2.1 LATN_X1
-----------

LATN_X1 is the plain transmission-gate latch with the kit's widths. TG1
(0.74 um and 1.0 um) writes D into B while G is high. The forward inverter
(0.74 um and 1.12 um) drives BN, the weak feedback inverter (0.42 um) drives
C, and TG2 (0.42 um) closes the loop from C to B while G is low. QN is
driven from B by an inverter of 0.74 um and 1.12 um. The table below gives
its critical charges in fC, with ">" for a case that holds the bound.

.. include:: strike_LATN_X1.rst

The weakest case is B discharged while it holds 1, at 18.7 fC at the typical
corner and 13.2 fC at the slow corner. A strike that pushes a node towards
the rail that it already holds, and every strike on QN, holds 500 fC.

2.2 sg13g2_dlhq_1
-----------------

The kit latch is struck as a reference. Its weakest cases are qint and the
feedback stack node net9 discharged while the latch holds 1, at 16.2 fC
(typical) and 11.2 fC (slow), 13% and 15% below LATN_X1. B of LATN_X1
carries the output inverter as well as the loop, which the kit latch drives
from qint_b.

.. include:: strike_sg13g2_dlhq_1.rst

2.3 HLATN_X1
------------

HLATN_X1 is run at the sizing chosen in section 3. No case upsets below
300 fC at the typical corner or 210 fC at the slow corner. Only CE, the
C-element's node, upsets below the bound, and NS upsets near it (988 fC at
the typical corner). B1, B2, C1, C2, PS, both inverted enables, QB and QN
hold 1,000 fC in every state and with D either way.

.. include:: strike_HLATN_X1.rst

2.4 HLATN_X1, extracted
-----------------------

The drawn HLATN_X1 is struck on the netlist that ``signoff extract`` wrote
for the sizing of section 3.5, the one that the chain bench chose. That
netlist is flat. It calls the kit's MOS subcircuits with the drawn diffusion
areas and perimeters and adds coupling capacitors between nets. The bench
keeps every device line and capacitor as written. The internal nets are
named in lowercase, and the table keeps that spelling.

The ceiling is still taken from the schematic LATN_X1, because LATN_X1 is
drawn only after the first-release block. The result is therefore a study,
and the spec row hlatn_holds stays pending until LATN_X1 is drawn. The table
below was written by this command, run on a copy of
build/extracted/HLATN_X1.spice. The option ``--rst-name`` gives the table a
file of its own beside the schematic table of section 2.3.

.. code-block:: sh

   mkdir -p build/strike_extracted
   cp build/extracted/HLATN_X1.spice build/strike_extracted/
   taskset -c 6,7 python3 -m tiguard.strike --cell LATN_X1=cells/LATN_X1.cdl \
       --cell HLATN_X1=build/strike_extracted/HLATN_X1.spice \
       --work /tmp/strike3/run --workers 2 --rst /tmp/strike3/rst \
       --rst-name HLATN_X1=strike_HLATN_X1_extracted

.. include:: strike_HLATN_X1_extracted.rst

As on the schematic, only CE upsets below the bound. The weakest case is CE
discharged while the latch holds 0 with D at 1, at 328.4 fC at the typical
corner and 239.7 fC at the slow corner. The weakest schematic cases of the
earlier sizing (section 2.3) are 303.5 fC and 211.2 fC. Both corners lie
above 1.5 times the ceiling (285 fC and 210 fC, section 2.5), by 43 fC and
30 fC. The extraction of the earlier sizing, struck in the same way, gave
325.4 fC and 229.7 fC, so the wider loop inverters of section 3.5 cost
nothing that the strikes can see.

The run printed the figures below. Its ceiling figures equal those of
section 2.5, and its LATN_X1 table is identical to the one of section 2.1.

============================ ============== ===============
figure                       typ_1p20V_25C  slow_1p08V_125C
============================ ============== ===============
latn_min_fc                  18.68          13.18
ceiling_fc                   190            140
ceiling_ratio                10.17          10.62
hlatn_min_fc                 328.4          239.7
hlatn_upsets                 0              0
============================ ============== ===============

2.5 Ceiling
-----------

The ceiling is taken from the schematic LATN_X1, and HLATN_X1 is sized to
1.5 times it, so that the extracted cell keeps a margin.

============================ ============== ===============
figure                       typ_1p20V_25C  slow_1p08V_125C
============================ ============== ===============
latn_min_fc                  18.68          13.18
ceiling_fc                   190            140
ceiling_ratio                10.17          10.62
1.5 times the ceiling (fC)   285            210
kit_min_fc                   16.24          11.23
hlatn_min_fc                 303.5          211.2
hlatn_upsets                 0              0
============================ ============== ===============

2.6 Spacing of the listed pairs
-------------------------------

A particle track can deposit charge in two diffusions at once, so the two
nodes of a listed pair must lie apart. The spacing deck (klayout/spacing.drc,
the signoff bench spacing) finds each node's source and drain diffusion by
extracting the layout's nets with KLayout and matching them to the
schematic, and measures the least edge-to-edge distance of each pair. The
tables below set these distances beside the least critical charge of each
node, at the typical and the slow corner: for HLATN_X1 from the extracted
run of section 2.4, and for the kit latch from its schematic run.

The distances of HLATN_X1 are the figures ``spacing.HLATN_X1_NODEA_NODEB_um``
of ``signoff run signoff/central.toml`` on the layout of the sizing of
section 3.5. Every pair is requested at 2.0 um. B1, B2, C1, C2, EN1 and EN2
hold 1,000 fC in every case, so only CE has a critical charge below the
bound.

===== ===== ========== ================ ================
node  node  distance   charge, typ (fC) charge, slow (fC)
            (um)       (first, second)  (first, second)
===== ===== ========== ================ ================
B1    B2    8.625      >1000, >1000     >1000, >1000
B1    C2    8.582      >1000, >1000     >1000, >1000
B1    EN2   6.870      >1000, >1000     >1000, >1000
C1    B2    6.535      >1000, >1000     >1000, >1000
C1    C2    6.065      >1000, >1000     >1000, >1000
C1    EN2   4.865      >1000, >1000     >1000, >1000
EN1   B2    7.810      >1000, >1000     >1000, >1000
EN1   C2    7.340      >1000, >1000     >1000, >1000
EN1   EN2   6.140      >1000, >1000     >1000, >1000
CE    B1    18.620     328.4, >1000     239.7, >1000
CE    C1    16.615     328.4, >1000     239.7, >1000
CE    EN1   17.890     328.4, >1000     239.7, >1000
CE    B2    5.660      328.4, >1000     239.7, >1000
CE    C2    6.130      328.4, >1000     239.7, >1000
CE    EN2   11.410     328.4, >1000     239.7, >1000
===== ===== ========== ================ ================

The kit's sg13g2_dlhq_1 was measured once from the kit's GDS under
``$PDK_ROOT``, with the pair list tests/cases/spacing/sg13g2_dlhq_1.pairs of
its two storage nodes, by

.. code-block:: sh

   python3 klayout/spacing.py --cell sg13g2_dlhq_1 \
       --layout $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
       --schematic $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl \
       --pairs tests/cases/spacing/sg13g2_dlhq_1.pairs

The kit cell has labels on its ports only, so both nodes were found by the
match alone. The unit test test_kit_latch_inner_nodes repeats this run.

======= ======= ========== ================ ================
node    node    distance   charge, typ (fC) charge, slow (fC)
                (um)       (first, second)  (first, second)
======= ======= ========== ================ ================
qint    qint_b  0.795      16.2, 74.5       11.2, 52.9
======= ======= ========== ================ ================

The closest pieces are the two PMOS drains. The kit latch keeps its storage
nodes 0.795 um apart, against 4.8 um and more between any listed pair of
HLATN_X1. LATN_X1 gets a pair list of its storage nodes when it is drawn.

3 Sizing of HLATN_X1
====================

3.1 Figures of a sizing
-----------------------

A strike on CE that lasts longer than the loop inverters and TG3 and TG4 take
to respond flips B1 or B2, and one of them is enough: the C-element's stacks
are in series, so it stops restoring CE. The critical charge of CE grows
with the C-element's restoring current and, almost exponentially, with the
time that the loops take to pass a wrong CE on, because the strike current
decays with tf. A slow loop must still settle C1 and C2 before the pulse
closes, and the pulse must close before the new QN has passed the next
stage's filtered path. Every sizing is judged by these figures together
(``python3 benches/sizing.py``):

==================== ========================================================
figure               meaning
==================== ========================================================
weakest typ, slow    the least critical charge of CE, NS and PS at each
                     corner, with its case
capture (ps)         the least margin between the later of C1 and C2 entering
                     10% of VDD of its new level and the 50% fall of an ideal
                     pulse of 716 ps (20 ps edges), at the slow corner, with D
                     high and low and with QN loaded by one D pin and by
                     0.3 pF, the largest Liberty load
race (ps)            the least time from G rising to QN at 50%, plus the D to
                     CE delay of the next stage for the edge that QN makes,
                     less the pulse width
D to CE (ps)         the greater D to CE delay through the filtered path, G
                     held high, slow corner
area (um2)           the sum of W times L over the devices
==================== ========================================================

The pulse of 716 ps is the schematic PULSEGEN_X1 at the slow corner
(``signoff sim signoff/central.toml pulse --schematic``, datasheet section
2.5). The strikes of the screen are limited to CE, NS and PS, the only nets
that upset below the bound in the full run of the chosen sizing (section
2.3). The other nets of the sizings of the screen were not struck.
Each sizing writes its variant of cells/HLATN_X1.cdl, with the fingers that
the generator would draw, and its ceiling comes from a run of the schematic
LATN_X1 in the same command.

3.2 Sizings tried
-----------------

A sizing is named by its changes from the x1 sizing (ce1_path1, the topology
of HLATN_X1 with kit-like widths): ceN multiplies the
C-element's widths, pathN multiplies TG1, TG2 and the inverted enables,
loopL gives X3 and X4 a length of L um at 0.3 um, gateL does the same for
TG3 and TG4, hystL for the hysteresis pair, and tg2lL lengthens TG2. The
table below is written by the run named at its head, on commit 9f36adf,
which took 37 min 4 s on 6 cores.

.. include:: strike_sizings.rst

3.3 Choice
----------

The sizing chosen is ce6_path2_loop0.3_tg2l0.3, and cells/HLATN_X1.cdl
holds it. It is the only sizing of the table that meets 1.5 times the
ceiling at both corners with both margins positive. The steps that led to
it are these:

- Slow loops alone do not fit the pulse. With X3 and X4 at L 0.5 um to
  1.0 um, C1 and C2 settle 18 ps to 96 ps after a 716 ps pulse has closed,
  and the design's candidate (ce4_path1_loop1) reaches 267 fC and 183 fC,
  below 285 fC and 210 fC.
- Slow feedback gates (gate), with or without a weaker hysteresis pair,
  filter less than slow loops of the same size (168 fC against 267 fC at
  the typical corner), most likely because B2 is then held weakly against
  the hysteresis pair, which CE drives directly.
- A wider C-element loads B1 and B2, so TG1, TG2 and the inverted enables
  are widened with it (path2). That brings the capture back inside the
  pulse, but it shortens the filtered path by some 260 ps and the race
  bound by 320 ps to 380 ps. A TG2 of 0.3 um length (tg2l0.3) restores the
  D to CE delay.
- With the input paths balanced, the window between capture and race is
  75 ps to 85 ps wide at the slow corner for loops of L 0.3 um, 12 ps at
  L 0.4 um, and none at L 0.5 um. A four or five times C-element does not
  reach the target in that window, and a six times one does; seven times
  settles after the pulse has closed.

Its margins are thin: 18 fC over the target at the typical corner, 1 fC at
the slow corner, 58 ps of capture and 28 ps of race at the slow corner. The
neighbour ce6_path1.5_loop0.3_tg2l0.2 holds 305 fC and 214 fC on less gate
area with similar margins at the slow corner, but it fails to capture
through the 460 ps typical pulse (table of section 3.4), so it was not
taken. The extracted cell adds diffusion and wiring capacitance to CE,
which raises its critical charge and slows its capture; the strike and
chain benches on the extracted cell decided both (sections 2.4 and 3.5).

3.4 Filter delay and pulse window
---------------------------------

At the slow corner on the schematic, the chosen sizing has a D to CE delay
through the filtered path of 467 ps, against 415 ps for the x1 sizing. C1
and C2 settle 658 ps after G rises, and the race bound is 744 ps, so a pulse
of 658 ps to 744 ps captures D and closes in time. The same capture deck at
the typical corner, with the schematic pulse of 460 ps, was run by::

    python3 benches/sizing.py ce1_path1 ce6_path2_loop0.3_tg2l0.3 \
        ce6_path1.5_loop0.3_tg2l0.2 --capture-only \
        --capture-corner typ_1p20V_25C --pulse-ps 460 --work build/sizing_typ

on commit 9f36adf. The table below gives both corners; the slow figures are
from the run of section 3.2.

============================== ========= ========= ========= =========
figure (ps)                    x1, typ   x1, slow  chosen,   chosen,
                                                   typ       slow
============================== ========= ========= ========= =========
C1 and C2 settled              385       535       433       658
race bound                     518       742       478       744
D to CE, filtered path         309       415       308       467
schematic PULSEGEN_X1 width    460       716       460       716
capture margin                 75        181       27        58
race margin                    58        26        18        28
============================== ========= ========= ========= =========

ce6_path1.5_loop0.3_tg2l0.2 settles 475 ps after G rises at the typical
corner, 15 ps after the 460 ps pulse closes.

The schematic PULSEGEN_X1 of that time lay inside both windows, and its
extraction (533 ps and 856 ps) lay past the race bound of the chosen
schematic. Section 3.5 gives what the chain bench found on the extracted
cells.

3.5 Sizing after extraction
---------------------------

The chain bench (``python3 -m tiguard.chain``, datasheet section 2.5) runs
the extracted PULSEGEN_X1 into four extracted HLATN_X1, QN of one stage to D
of the next. On the drawn sizing of section 3.3 no stage after the first
captured at either corner, and no ideal pulse captured every stage. When G
opens, the next stage's TG1 and TG2 connect the C-element's gates on B1 and
B2 to the QN of the stage before, whose X6 of 0.74 um and 1.12 um sags to
0.68 V at the typical corner. TG2 must then raise B2 against the hysteresis
pair, and the first stage, whose D is ideal, changes its QN before the
second has captured. The capture study of section 3.4 drives D from an
ideal source and so did not see it.

The sizings below were tried on the chain, with the drawn PULSEGEN_X1 of
three inverters (about 530 ps and 850 ps). Those marked "edited" are the
extracted netlist of the row above them with the devices' W and L changed
in place, so that their diffusion and wiring are those of the earlier
drawing. The figures are the capture margin, the race margin and the window
of the chain bench, in ps, with "-" where a stage never switched or no
ideal pulse worked. Every run took one to four minutes a corner on one
core.

======================================== ====== ============== ==============
sizing (changes from section 3.3)        layout typical        slow
                                                capt/race/win  capt/race/win
======================================== ====== ============== ==============
ce6_path2_loop0.3_tg2l0.3                drawn  - / - / -      - / - / -
X5 0.3/0.5, X6 two times                 edited -744/+269/-    -857/+437/-
X5 0.3/0.5, X6 three times, hyst1        edited -380/+202/-    -132/+340/12
as above, loops W 0.6 um                 edited -67/+216/92    -77/+360/186
as above                                 drawn  -106/+235/113  -118/+394/210
as above, X5 NMOS L 1.0, PMOS L 0.3      edited -111/+336/237  -122/+582/459
as above (the chosen sizing)             drawn  -86/+300/203   -89/+518/407
======================================== ====== ============== ==============

The chosen sizing, ce6_path2_loopw0.6l0.3_hyst1_tg2l0.3_buf1_bufp0.3_drive3
of benches/sizing.py, keeps the C-element, the input paths and TG2 of
section 3.3, and changes these devices:

- X6 has three fingers (2.22 um and 3.36 um), so that QN holds the next
  stage's D near its rail when that stage's gates open.
- X3 and X4 are 0.6 um wide at 0.3 um, and the hysteresis pair is 1.0 um
  long, so that B2 is pulled through TG2 and C1 and C2 settle sooner.
- MNX5 is 1.0 um long and MPX5 0.3 um, so that QN rises late. The next
  stage's B falls through TG1 when QN rises, and the shadow of the chain
  bench shows that rising QN sets the race; a long MPX5 would slow the
  falling QN, which has room to spare.

The window grew from none to 203 ps at the typical corner and 407 ps at the
slow corner. The capture margins of these rows are negative because the
three-inverter PULSEGEN_X1 was shorter than the capture bound of every
sizing; datasheet section 2.5 gives the pulse generator that was built for
the chosen sizing. The extracted cell holds 328 fC and 240 fC (section 2.4).
G to QN is slower than before, which the latch's Liberty will carry.

The sizing study with the drawn cell's capacitors added to each schematic
(``python3 benches/sizing.py --parasitics``, with ``--capture-corner`` given
for both corners) found the same direction: a slow X5, with MPX5 kept
shorter than MNX5, widens the window most, and a longer TG2 moves both
bounds together. It drives D from an ideal source, so it does not see the
sagging QN, and it gave windows 11 ps to 56 ps wider than the extracted
cell's. Its rows are in TRIED of benches/sizing.py, and their table was not
regenerated.

4 Published figures
===================

The latch paper gives these figures for its 90 nm circuit at 1.2 V (Table 1
and section 5). They are printed for comparison and are never used as
limits.

============================================= ===========
figure                                        90 nm paper
============================================= ===========
plain latch upset, node B                     12.6 fC
plain latch upset, node C                     19.8 fC
hardened latch setup time, pulsed             -35 ps
hardened latch delay                          120 ps
hardened latch power                          21.2 uW
widest filtered SET                           130 ps
============================================= ===========

The schematic LATN_X1 upsets at 18.7 fC on B and 33.3 fC on C at the typical
corner of SG13G2, 1.5 and 1.7 times the paper's plain latch.
