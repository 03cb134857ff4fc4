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

2.3 Area
--------

The table below compares the areas with the kit's cells.

=========== ===== =============== ============ ============== ===========
cell        sites size (um)       area (um2)   kit cell       area ratio
=========== ===== =============== ============ ============== ===========
INV_X1      4     1.92 x 5.04     9.6768       sg13g2_inv_1   1.7778
AOI21_X1    7     3.36 x 5.04     16.9344      sg13g2_a21oi_1 1.8667
FILL_X1     1     0.48 x 5.04     2.4192       (none)
=========== ===== =============== ============ ============== ===========

The areas and the ratios are the figures ``INV_X1.area_um2``,
``AOI21_X1.area_um2``, ``FILL_X1.area_um2``, ``inv_area_ratio`` and
``aoi21_area_ratio`` of ``signoff run signoff/central.toml`` on the landing of
AOI21_X1 (2026-12-19). Of the ratio of 1.78 for INV_X1, the height gives a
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

2.4 Timing, capacitance and leakage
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

Each ngspice process runs one thread in its own folder under build/char,
and the decks are spread over a process pool with one process per core
that the job may use. The characteriser prints the runs and the ngspice
time of each cell and corner.

4 Cells in preparation
======================

The cells below are not drawn yet. Their design rules that are already fixed
are given here, and each open item stands in signoff/pending.

4.1 HLATN_X1
------------

HLATN_X1 is sized by schematic strikes on QN and every internal net before it
is drawn. These rules apply to it:

- QN is driven from the C-element node through two inverters, and both
  feedback loops read the inner node, not the QN pin. A capture run is made
  with QN at its Liberty maximum load as well as at the chain bench's load,
  so that a heavily loaded QN cannot lose new data when the pulse closes.
- The pair list keeps every node of {B1, C1, first inverted enable} from
  every node of {B2, C2, second inverted enable}, and QN from all six, at
  2.0 um each.
- verilog/HLATN_X1.v delays D by the characterised filter delay before the
  stored state, and its D to QN delay is reduced by the same amount, so that
  data cannot pass two stages in one pulse at gate level. The block's chain
  is simulated once at gate level.

4.2 PULSEGEN_X1
---------------

P is given rise and fall arcs, both from the rising edge of CLK, and the
attribute ``pulse_clock : rise_triggered_high_pulse``, so that timing analysis
sees the latches close at the fall of P. OpenSTA must show setup and hold
checks at the fall of P on the block's latches.
