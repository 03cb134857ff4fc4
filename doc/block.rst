===========================
tiguard first-release block
===========================

1 Design
========

The first-release block shows that the five central cells abut, route and
time in a real block. PULSEGEN_X1 drives G of a chain of four HLATN_X1, QN
of each stage to D of the next, and the chain's data input is fed through
AOI21_X1, C2_X1 and INV_X1. The structural netlist block/first_release.v
instantiates the cells directly, with no synthesis step. Its ports are
listed below.

====== ========= ==========================================================
port   direction function
====== ========= ==========================================================
CLK    input     clock of PULSEGEN_X1, 10 ns period at half duty in the SDC
A1, A2 input     AOI21_X1 inputs
B      input     AOI21_X1 input; with A1 and A2 low, d0 follows B
E      input     second input of C2_X1, which passes the AOI output when E
                 agrees with it
Q      output    QN of the fourth stage
====== ========= ==========================================================

1.1 Flow
--------

OpenROAD places and routes the block with one Tcl script a step, in the
manner of OpenROAD-flow-scripts, and each step reads the database of the one
before from build/block. ``make block`` runs them. The steps are listed
below.

================= ===================== ======================================
script            writes                step
================= ===================== ======================================
floorplan.tcl     2_1_floorplan.odb     rows and tracks
pdn.tcl           2_2_pdn.odb           Metal1 followpins and TopMetal1 straps
place.tcl         3_place.odb           placement and pins
global_route.tcl  5_1_grt.odb           pin access and global routes
detail_route.tcl  5_2_route.odb         detailed routes
fillcell.tcl      5_3_fillcell.odb      FILL_X1 in every gap
final.tcl         6_final.odb           DEF, netlist, parasitics and figures
================= ===================== ======================================

The block reads the kit's technology LEF from ``PDK_ROOT``, lef/site.lef,
the cells' LEF and the typical Liberty of lib/. The core holds four rows of
TgSite, 62.4 um wide, so the cells sit in both flips. The tracks are made by
the make_tracks.tcl of the ORFS ihp-sg13g2 platform, read where it lies in
``FLOW_HOME``. That script lays Metal1 every 0.48 um and Metal2 every
0.42 um, the other way from the technology LEF's pitches on which the
cells' pin rule stands, so a pin is reached off its own crossing and the
cells meet the tracks at many offsets. The platform's fastroute.tcl sets
the routing layers Metal2 to Metal5.

The power grid is a Metal1 followpin on every rail and TopMetal1 straps of
2.2 um at a 30 um pitch, which are the block's supply pins. The platform's
core ring is left out, because it needs a core of 100 um or more. Global
placement runs at a density of 0.6, detailed placement legalises the cells
and mirrors them for wire length, and FILL_X1 fills every gap after the
detailed route, as the platform's flow does.

Pin access takes at least four access points a pin. With the router's
default count, the router left two Metal2 shorts at G of the HLATN_X1 in
the MX rows, where the access point that it chose lies in a pocket between
D's Metal2 and an inner Metal2 wire of the cell. Four other core offsets
routed clean with four access points. The generator does not yet keep a
Metal2-free escape beside every pin, so a user of the router's defaults can
meet the shorts (row tiguard:cell:pin_access of signoff/pending).

The GDS is written by ORFS's def2stream.py, run where it lies, from the
final DEF with the cells' GDS of build/gds merged, on a KLayout technology
file made from the platform's by its generate_klayout_tech.py.

2 Layout
========

The routed block is shown below, as ``make doc`` draws it with
klayout/picture.py from build/block/6_final.gds.

.. image:: block.png
   :width: 100%

The router must leave no violation and the antenna check of the
technology LEF's rules must find none, and ``python3 -m tiguard.block
route`` fails the build otherwise. It also fails when the block has fewer
than three rows, a gap that no FILL_X1 covers, or cells in one flip only.
Its table is copied into this document by ``make doc``.

.. include:: block_route.rst

signoff's routed check runs on every landing. In the run of ``signoff run
signoff/central.toml --only routed`` on the landing of the block, the kit's
KLayout DRC found no violation in the block's GDS, LVS matched 147 devices,
and every drawn row cell was used as now drawn. The check stays open only
for LATN_X1, which is not drawn yet (row central:routed:LATN_X1).

3 Timing
========

block/sta.tcl times the routed netlist in OpenSTA at each corner with the
corner's Liberty, block/first_release.sdc and the parasitics that OpenROAD
extracts with the platform's rcx_patterns.rules. Those rules hold one
corner, so both corners are timed on the same parasitics. The SDC sets a
propagated clock on CLK, because with an ideal clock OpenSTA takes the
pulse as zero wide and places the hold checks at the CLK edge. The data
inputs arrive 0.5 ns after the rise of CLK, with a 0.0738 ns transition.

``python3 -m tiguard.block timing`` reads both reports. It fails when a
report or a section is missing, when a line cannot be read, when a setup or
hold check of a latch is not launched from the rise of CLK and taken from
the rise of CLK through P's edge (the fall of P for hold), when a pin
breaks its ``max_capacitance`` or ``max_transition`` limit, or when the
SDC clock's high or low phase at CLK of a PULSEGEN_X1 is shorter than the
least width that its Liberty gives at CLK's transition there. OpenSTA makes
no pulse width check at that pin, because it checks one only at the clock
pin of a register or latch, so the script prints CLK's arrivals and its
width checks for this comparison. A negative slack is a figure of the block
and is printed as a finding. The tables below are copied from the run of
``make block`` by ``make doc``.

.. include:: block_timing.rst

The latch-to-latch checks of the chain are met at both corners. The
setup of every latch is met by more than 8.6 ns, because the chain launches
at the rise of P and captures at the fall of P a period later. The hold at
u_l1 from the block's inputs is negative at both corners, -0.049 ns at the
typical corner and -0.327 ns at the slow corner. An input that changes
0.5 ns after the rise of CLK passes AOI21_X1, C2_X1 and INV_X1 and reaches
D before P has fallen, so the latch takes it in the same pulse. The data
path needs a delay cell of at least 0.33 ns at the slow corner, or inputs
launched no earlier than the chain's own stages. The library has no delay
cell yet, so the finding stands as row tiguard:block:hold_inputs.

P carries four HLATN_X1 enables and its routed wire, 63.16 fF at the
typical corner, against its ``max_capacitance`` of 108 fF. The block's
parasitics give 4.58 fF of routed wire on P, so 44.84 fF is left, some
249 um to 309 um of Metal1 and Metal2 at the platform's wire
capacitance of 0.145 fF/um to 0.18 fF/um, well beyond four latches in one
or two rows. The pulse and chain benches load P with the same routed wire
(datasheet sections 2.4 and 2.5). The SDC clock's 5 ns phases clear CLK's
least widths at both corners.

4 Gate-level run
================

The routed netlist runs in iverilog with the Verilog models of verilog/ and
the SDF that OpenSTA writes at the typical corner. The testbench
block/first_release_tb.v drives 16 bits into d0 and prints the QN of every
stage after each pulse, and ``python3 -m tiguard.block gate`` checks that
every stage holds, after pulse n, the inverse of what the stage before it
held after pulse n - 1, so that one bit moves exactly one stage a pulse.
Every cell delay and interconnect delay of the SDF is annotated (iverilog
with -gspecify and -ginterconnect, at the minimum values, because a bit
that runs through two stages is a race that short delays make worse).
iverilog annotates no TIMINGCHECK and runs no timing check, and the models'
own delays stand where they are later than the SDF's, as in PULSEGEN_X1's
pulse. Where the Liberty gives a rise and a fall arc of one pin pair with
their own ``when`` (C2_X1), OpenSTA writes them as two IOPATH entries, and
iverilog keeps the second for both edges. In the run of ``make block`` on
the landing of the block the chain moved one bit one stage a pulse over all
16 pulses, and a unit test on a copy of the HLATN_X1 model without its D
delay sees a rising QN pass two stages in one pulse.
