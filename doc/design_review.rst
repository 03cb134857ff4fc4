=====================
tiguard design review
=====================

1 Findings
==========

The table below holds one row for every finding of the design review of the
architecture (sections 1 to 12 of that review), for findings 13 to 23 of
its second review and of the review of the revised plan, for findings 24
and 25 of the review of the latch after extraction, for findings 26 to
29 of the review of the library after the first release, and for rows T1,
the chain across supply and temperature, and T2, limits the datasheet left
unsaid, with its failing case, its severity, the fix taken, and the test or
run that covers it. Where the part is not built yet, the last column names
the step that will cover it, and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - HLATN_X1 with kit-like C-element widths upsets on a QN strike near
       26 fC to 37 fC, far below a ceiling of about 120 fC.
     - serious
     - HLATN_X1 is sized by schematic strikes on QN and every internal net
       against a schematic LATN_X1 ceiling before it is drawn.
     - The strike bench on the schematics (doc/strike.rst, section 2): QN
       holds 1,000 fC in every case, and the strike sizing holds 303 fC
       (typical) and 211 fC (slow) against 1.5 times the LATN_X1 ceiling,
       285 fC and 210 fC. On the extracted cell of the sizing that the
       chain bench chose (section 2.4), QN holds 1,000 fC and the weakest
       case, CE, 328 fC and 240 fC. The ceiling still comes from the
       schematic LATN_X1, so spec row hlatn_holds stays open until
       LATN_X1 is drawn.
   * - 2
     - A strike on the single inverted enable opens TG1 and TG2 together and
       writes D into both paths.
     - serious
     - Two inverted enables, one for TG1 and TG3 and one for TG2 and TG4;
       every internal net and the output are struck, with D equal and
       opposite.
     - cells/HLATN_X1.cdl has EN1 and EN2. The strike bench strikes both in
       both senses, states and D, and both hold 1,000 fC at both corners
       (doc/strike.rst, section 2.3); strike.hlatn_upsets is 0 on the
       schematic.
   * - 3
     - Rings drawn as the kit's ntap1 PCell bring nBuLay and need a cell
       about 5.85 um tall.
     - serious
     - The rings are plain ptap and ntap diffusion with no nBuLay, Substrate
       layer or tap labels.
     - rings.drc as the signoff bench rings (spec row rings_closed, 0 on
       INV_X1 and FILL_X1) and its unit test with nBuLay; the kit DRC of
       signoff's drc check passes on both cells at 5.04 um.
   * - 4
     - C2_X1 described as a latch cannot pass the liberty and arcs checks.
     - serious
     - A statetable with positive-unate A to Y and B to Y arcs and a
       ``vectors`` sequence, tried with ``signoff run --only
       liberty,arcs,logic`` before the cell is drawn.
     - The Liberty form was first tried on the schematic netlists of C2_X1
       and PULSEGEN_X1 (``signoff run --only liberty,arcs,logic`` on a
       trial configuration): the liberty check passed, and the logic and
       arcs checks refused a netlist that is not an extraction. On the drawn
       and extracted C2_X1, ``signoff run signoff/central.toml`` passes
       liberty, logic (on its ``vectors``) and arcs (every delay, slew,
       capacitance, leakage and energy item) at both corners.
   * - 5
     - one_loop removing X4 and TG4 deletes C2, so the fault is caught only
       by a crash.
     - serious
     - one_loop removes TG4 only, so B2 floats in hold.
     - Not built yet. The faults check with the strike bench (row
       tiguard:fault:one_loop).
   * - 6
     - Planted layout faults ran their decks on the clean GDS.
     - serious
     - Each fault's build redraws what its patch touches.
     - The open_ring and close_pair faults build with ``make cells`` and
       are caught by the spec rows rings_closed and pairs_apart in the
       faults check of ``signoff run signoff/central.toml``.
   * - 7
     - A measured ceiling could not be written into the locked limits.
     - serious
     - The rule is locked (ceiling ratio at least 10, no upsets), not the
       number.
     - The locked spec rows ceiling_rule and hlatn_holds. The strike bench
       bisects LATN_X1 to a fixed 500 fC and prints the ceiling and its
       ratio (10.17 and 10.62 on the schematics); it runs under signoff once
       the cells are extracted.
   * - 8
     - A label-based spacing deck passed a node that it could not find.
     - serious
     - Nets are found by extraction matched to the schematic, and
       spacing.missing is held at 0.
     - The spacing deck (signoff bench spacing, spec rows pairs_apart and
       pairs_found) matches the extracted nets to the schematic. Unit tests:
       a pair naming a net that the schematic or the layout lacks counts
       as missing, and the kit's sg13g2_dlhq_1, labelled on its ports
       only, gives both storage nodes (test_spacing). The generator stops
       on a pair that names a net the cell lacks (test_generator, case
       PAIR_X1).
   * - 9
     - Characterisation was budgeted at a quarter of its cost.
     - serious
     - One ngspice process serves many points, constraint tables are 4 by
       4, and the characteriser prints runs and time per cell.
     - The CI log of the C2_X1 and PULSEGEN_X1 landing gives the
       characterisation of INV_X1, AOI21_X1, C2_X1 and PULSEGEN_X1 at both
       corners as 106 ngspice runs in 82 s on 2 cores, with the runs and
       time of each cell. Constraint tables and their bisection are not
       built yet; they come with HLATN_X1.
   * - 10
     - The strike study ran three times.
     - serious
     - Studies run only as signoff benches, with copies of a cell in one
       ngspice process.
     - The Makefile has no strike target, and CI runs no strike. The strike
       bench puts the cases of one net and stored bit into one ngspice
       process; on the schematics it runs outside CI, for the sizing study.
   * - 11
     - The order of work forced HLATN_X1 to be redrawn, and the first step
       was too large.
     - serious
     - Schematic LATN_X1 and strike sizing come before HLATN_X1 is drawn,
       and the first step is split.
     - The order of the project's issues.
   * - 12a
     - Metal1 tracks 1 and 11 lie 0.12 um from the 0.44 um rails, under
       M1.b.
     - minor
     - Pins and routes keep to tracks 2 to 10.
     - The template (``pin_track_low`` and ``pin_track_high``), its unit
       test, and signoff's drc and lef checks on INV_X1.
   * - 12b
     - PULSEGEN_X1's Verilog from a Liberty with no function never pulses.
     - moderate
     - A behavioural pulse model and a ``vectors`` sequence.
     - verilog/PULSEGEN_X1.v raises P after the typical cell_rise and lowers
       it after cell_fall, and a unit test simulates the model of a case
       Liberty with iverilog. signoff's logic check samples P only at the
       ends of its vectors and never sees it high, so that item stands in
       signoff/pending as a 'tool:' row, and the pulse bench checks the
       pulse of the extracted cell.
   * - 12c
     - The plan put the area cost of the template on the duplicated gate
       contacts.
     - minor
     - INV_X1 takes four sites, 1.78 times sg13g2_inv_1, of which the height
       is 1.33.
     - ``inv_area_ratio`` = 1.7778 in ``signoff run signoff/central.toml`` on
       the landing of the template.

   * - 13
     - Both loops read the QN pin, so with 200 fF on QN the new bit is lost
       when the pulse closes.
     - serious
     - The C-element drives an inner node CE, both loops read CE, and QN is
       driven from CE by two inverters. The capture margin is taken at QN's
       Liberty maximum load as well as with one D pin.
     - cells/HLATN_X1.cdl buffers QN from CE through QB. The chain bench
       (``python3 -m tiguard.chain``, the signoff bench chain) runs the
       extracted cells with the last QN at one D pin and at 0.3 pF, and
       takes the least capture margin of both chains: 103.0 ps (typical)
       and 185.1 ps (slow) in the run of datasheet section 2.5.2 (spec row
       capture_margin). The chain also showed that the QN of one stage
       sags when the next stage opens, so X6 now has three fingers.
   * - 14
     - PULSEGEN_X1 had only a rising CLK to P arc, so no tool checked when
       the latches close, and a D 1 ns after the CLK edge passed timing
       while the latch kept the old bit.
     - serious
     - P carries ``pulse_clock : rise_triggered_high_pulse`` and a rise and
       a fall arc from the rising edge of CLK (of the kind of finding 21),
       and OpenSTA is run to show the latches' checks at the fall of P.
     - signoff's liberty check passes PULSEGEN_X1 at both corners in the run
       of the latch views step. tests/sta/pulse_clock.tcl times a
       PULSEGEN_X1 driving G of two HLATN_X1 with a propagated clock, and
       its unit test finds each latch's setup and hold at the fall of P,
       launched from the rise of CLK (datasheet section 2.4). block/sta.tcl
       times the routed first-release block at both corners with OpenROAD's
       parasitics, and ``python3 -m tiguard.block timing`` finds the setup
       and hold of all four HLATN_X1 taken at the fall of P through the
       CLK rise to P fall arc (doc/block.rst, section 3).
   * - 15
     - The inverted enables and the output were not listed pairs, so one
       particle could discharge both enables.
     - serious
     - Every pair between {B1, C1, EN1} and {B2, C2, EN2}, and CE against all
       six, at 2.0 um. QN is buffered from CE and not listed.
     - cells/HLATN_X1.pairs holds the 15 pairs, and the drawn HLATN_X1
       keeps each at 4.1 um or more (spacing deck, spec rows pairs_apart
       and pairs_found; doc/strike.rst, section 2.6). The close_pair fault,
       which loses pairs in the generator, is caught by pairs_apart.
   * - 16
     - A Verilog latch of the Liberty function and specify delays lets a new
       bit pass two stages in one pulse, where the filter in silicon holds
       it until the pulse has closed.
     - serious
     - verilog/HLATN_X1.v delays D before the stored state by the typical
       setup at the fall of G (finding 20), and the block's chain is
       simulated at gate level once.
     - A unit test with iverilog runs two stages on one pulse, on a case
       model with the finding's numbers (150 ps G to QN, 200 ps pulse,
       100 ps setup) and on the committed HLATN_X1 and PULSEGEN_X1 models:
       the bit moves one stage a pulse. The routed first-release block runs
       in iverilog with OpenSTA's SDF, and its four stages move one bit one
       stage a pulse over 16 pulses in ``make block``; a unit test on a
       copy of the model without the D delay sees a bit pass two stages
       (doc/block.rst, section 4).
   * - 17
     - A C-element wide enough for CE on its own does not fit the area goal.
     - serious
     - Slow loop inverters are tried first, and each sizing is judged by its
       weakest strike, its capture margin at the slow corner and its device
       area together.
     - The sizing study of doc/strike.rst, section 3, on 43 sizings. Slow
       loops alone (L 0.5 um to 1.0 um) settle C1 and C2 after a 716 ps
       pulse has closed. The strike sizing pairs short slow loops (L 0.3 um)
       with a six times C-element, wider input gates and a longer TG2:
       303 fC and 211 fC on the schematic. The chain bench on the extracted
       cells then widened the loops to 0.6 um, lengthened the hysteresis
       pair and X5's NMOS and tripled X6 (section 3.5); the extracted cell
       holds 328 fC and 240 fC. The drawn cell is 56 sites, 4.39 times the
       area of sg13g2_dlhq_1 (goal hlatn_area_ratio, datasheet section
       2.6), so the area goal of twice the kit latch is not met.
   * - 18
     - With an ideal clock OpenSTA takes the pulse as zero wide and checks
       hold at the CLK edge, which hides a race as wide as the pulse.
     - moderate
     - The block's SDC sets a propagated clock, and the run shows that each
       hold check goes through the CLK rise to P fall arc.
     - block/first_release.sdc sets ``set_propagated_clock``. In the run of
       ``make block`` on the landing of the first-release block, every hold
       check of the four HLATN_X1 is taken at the fall of P through that
       arc at both corners, and ``python3 -m tiguard.block timing`` fails
       when one is not (unit test with P's fall turned into a rise). The
       latch-to-latch holds have 0.174 ns (typical) and 0.326 ns (slow) of
       slack. The hold from the block's inputs to u_l1 is negative, which is
       row tiguard:block:hold_inputs.
   * - 19
     - A rule that charges a node at 0 never strikes the C-element's NMOS
       mid-stack node the way a particle does.
     - serious
     - The sense follows the diffusion: n+ only is discharged, p+ only is
       charged, mixed nets are struck both ways, in every stored state.
     - tiguard.strike and its unit tests, which check the senses of a case
       cell, of NS, PS and CE of HLATN_X1 and of the kit latch's stack
       nodes. In the schematic run NS, discharged, upsets at 988 fC
       (typical) in HLATN_X1, and the kit latch's n+ stack node net9 at
       16.2 fC. On the extracted HLATN_X1 (doc/strike.rst, section 2.4) NS
       and PS are struck in their diffusion's sense and hold 1,000 fC at
       both corners.
   * - 20
     - A characterised filter delay is no Liberty figure, so the Verilog
       model's D delay had no source in the views.
     - minor
     - The model delays D by the typical setup at the fall of G from the
       Liberty, zero where it is negative, so it captures exactly what
       timing analysis accepts. The specify delay from D stays the full
       Liberty delay, because iverilog with ``-gspecify`` times a specify
       path from the input's own change and would otherwise show QN a
       setup after D (0.13 ns against 0.23 ns and 0.25 ns on a case
       model).
     - verilog/HLATN_X1.v takes 472.7 ps and 425.9 ps from the entry at
       0.51636 ns of the typical setup tables (datasheet section 2.6.1). A
       unit test with iverilog checks that a D edge 10 ps inside the setup
       is not captured and one 10 ps before it is, with unequal rise and
       fall setups, so that a swapped pair fails.
   * - 21
     - Once P's arcs stop being ``rising_edge``, the Verilog writer, which
       demanded one such group, stops ``make``, the pulse bench finds no
       arc, and a ``non_unate`` combinational arc would carry the fall of
       CLK to every G.
     - serious
     - P has a ``combinational_rise`` arc of positive sense and a
       ``combinational_fall`` arc of negative sense from CLK, which carry
       the rise of CLK alone. The Liberty writer, the Verilog writer and
       the pulse bench read and write that form and refuse the old one.
     - The unit tests of the characteriser, the Verilog writer and the
       pulse bench. The OpenSTA test finds every latch check launched from
       the rise of CLK; on a case Liberty it shows that a ``non_unate``
       arc gives checks from the fall of CLK and a ``rising_edge`` arc
       gives the latches no check.
   * - 22
     - With a 1.4 ns clock, 1.0 ns high and 0.4 ns low, the delay chain has
       not recovered when CLK rises, so P starts late and is too narrow;
       a least high width alone passes it.
     - serious
     - CLK has a least low width as well as a least high width. Since
       finding 28 both are set by whether P's edges hold within 2 ps.
     - PULSEGEN_X1's Liberty gives both as ``min_pulse_width`` tables
       (datasheet sections 2.4 and 3.1). At a CLK transition of 18.6 ps
       they are 963 ps high and 495 ps low at the typical corner and
       1526 ps and 964 ps at the slow corner.
   * - 23
     - PULSEGEN_X1 runs its own vectors, so signoff simulates none of its
       constraints, and a CLK width wrong by a factor of 2 passes.
     - serious
     - The pulse bench tries each CLK width at one point, at the table
       value, where the edges of P that the width holds must stay within
       2 ps of those after an unbroken high phase, and 30% short of it,
       where one of them must move further or P must be lost.
     - The pulse bench in signoff at both corners (datasheet section 2.4),
       with unit tests of each edge 1 ps either side of the 2 ps limit.
       The item stays open as row tiguard:tool:clk_widths, which names the
       pulse bench as the stand-in.
   * - 24
     - The ORFS ihp-sg13g2 tracks run the other way from the tech LEF's
       pitches, so a pin is reached off its own crossing, and a router on
       them dropped a Via1 onto a cut that the LEF did not declare.
     - serious
     - The LEF declares every Via1 cut and every inner Metal1 and Metal2
       shape as an obstruction, and the block is routed on the platform's
       tracks in several rows, so that cells sit at many offsets and in
       both flips.
     - The generator writes the obstructions and the antenna areas, with
       unit tests against the drawn cuts and a hand sum of the areas. The
       first-release block (four rows, cells in R0, MX and R180) routes on
       the platform's make_tracks.tcl to zero violations and passes
       signoff's routed check (DRC and LVS). With the router's default
       count of access points a pin it left two shorts at G of HLATN_X1 in
       the MX rows, so block/ asks for four (row tiguard:cell:pin_access).
   * - 25
     - Setup and hold of both D edges and the G width, 4 by 4 at two
       corners, are some 1,900 transients of the hardened latch, 8 to 18
       minutes on 2 cores against 12 minutes for the whole library.
     - serious
     - Each bisection starts from its neighbouring table entry with a
       narrow bracket, and one transient of the extracted HLATN_X1 is timed
       so that the latch views step can be budgeted.
     - One transient of the extracted HLATN_X1, one copy for 6 ns, takes
       1.09 s (typical) and 1.15 s (slow) of one core (doc/strike.rst,
       section 1.5). The constraint tables bisect two staggered copies a
       deck from the neighbouring entry (datasheet section 3.1) and close an
       entry in about four decks. The characteriser prints the runs and
       time of each cell. In a run of .ci/run held to 2 cores before the
       landing of the latch views the whole characterisation took 803 s,
       of which HLATN_X1 took 592 s and 552 s of one core at the two
       corners (datasheet section 3.2), 1.4 minutes over the budget (row
       tiguard:budget:char).
   * - 26
     - From the rates of the latch views' landing, the strike bench on three
       extracted latches, one_loop, LATN_X1's tables, eight more cells and
       the block, and the SET, setup and energy benches bring CI on 2 cores
       to 59 to 62 minutes.
     - serious
     - The strike bench is counted twice and one_loop's catch may run it at
       the slow corner alone, HLATN_X1's bisections stop at the resolution
       its figures are read to, and each step measures its additions.
     - The CI time on 2 cores of each landing, in its closing note, against
       the 45-minute trigger. The strike bench and one_loop come with the
       LATN_X1 step (rows tiguard:cell:LATN_X1 and tiguard:fault:one_loop).
   * - 27
     - A strike of LATN_X1's least charge on an INV_X1 output moves it by
       75 mV to 84 mV, with no 50% crossing, so the SET filter would be
       compared with nothing.
     - serious
     - The reference is a strike at the ceiling on an INV_X1 driving one
       INV_X1 input, run by the strike bench and printed as
       strike.inv_set_ps; no 50% crossing fails the bench.
     - The strike bench of the LATN_X1 step and the SET bench of the
       SETFILT_X1 step (rows tiguard:cell:LATN_X1 and tiguard:bench:set).
   * - 28
     - A CLK high phase shorter than the delay chain cuts P at the fall of
       CLK, so a 1 ns clock at half duty passes the old least high width
       (272.8 ps) and the ``$width`` checks, yet closes every latch about
       200 ps before the edge that OpenSTA uses.
     - serious
     - CLK's least high width is the least high phase at which P still
       falls within 2 ps of its fall after an unbroken high phase, and its
       least low width the least low phase after which the next P rises
       and falls within 2 ps of those edges. The tables, the Verilog
       ``$width`` checks and the pulse bench's trials follow them, and the
       block's STA compares the SDC clock's phases with the tables.
     - The constraint decks of ``make char`` (datasheet section 3.1), a unit
       test that steps the high phase in 2 ps from the typical table value
       on the extracted cell, the pulse bench's width trials in signoff at
       both corners, and the block's timing check (doc/block.rst, section
       3). OpenSTA makes no check at CLK (row tiguard:tool:sta_clk_width).
   * - 29
     - P's ``max_capacitance`` of 64.8 fF leaves 6.2 fF beside four
       HLATN_X1 enables (58.6 fF), 34 um to 43 um of routed wire, so an
       ordinary placement breaks the library's limit and P's edges are
       extrapolated. The chain and pulse benches load P with bare G pins.
     - serious
     - P's output stage has four fingers a side and its tables run to the
       kit's fifth load index (0.108 pF), its ``max_capacitance``. The
       pulse and chain benches add the routed wire of P from the block's
       parasitics, and the block's STA fails on any ``max_capacitance`` or
       ``max_transition`` violation.
     - The characteriser's 80% height check at every load and transition,
       the pulse and chain benches in signoff at both corners (datasheet
       sections 2.4 and 2.5), and the block's timing check, which gives P's
       routed load and its headroom (doc/block.rst, section 3).
   * - T1
     - PULSEGEN_X1's hysteresis pair stalled B at low supply and 25 C, so P
       reached 2.2 ns at ss, 1.08 V and the chain raced.
     - serious
     - Pair at L 2.0 um, MPX3 at L 1.0 um.
     - Rows shift_* at every crossing.
   * - T2
     - The datasheet named no operating range, nor PULSEGEN_X1 as
       unhardened, nor the Verilog chain's need for specify delays.
     - moderate
     - Sentences in datasheet sections 2.4, 2.6.1 and 3, and strike study
       section 1.2.
     - A chain unit test without specify.

2 Cases of the second review
============================

The cases below came from a second reading of the plan and the
specification. Each held for the plan. Cases 1 and 3 are findings 13 and 15
of section 1 and are held by the schematic of HLATN_X1 and its pair list.
Cases 2 and 4 are findings 14 and 16 and are held by the views of
PULSEGEN_X1 and HLATN_X1 and by the runs on the first-release block.

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 26

   * - case
     - failing case
     - rule taken
     - covered by
   * - 1
     - Both loops read the QN pin, so a heavily loaded QN is still above the
       thresholds of X3 and X4 when P falls, and TG3 and TG4 pull B1 and B2
       back.
     - QN is driven from the C-element node through two inverters, and the
       loops read the inner node; the capture run is repeated at QN's
       Liberty maximum load.
     - Finding 13 of section 1: the schematic and the sizing study's capture
       run at 0.3 pF hold it.
   * - 2
     - PULSEGEN_X1 has only a CLK to P rising arc, so timing analysis sees no
       closing edge at G.
     - Rise and fall arcs from rising CLK, and ``pulse_clock :
       rise_triggered_high_pulse``; OpenSTA must show setup and hold at the
       fall of P.
     - Finding 14 of section 1. The OpenSTA run on the routed block shows
       setup and hold of every HLATN_X1 at the fall of P (doc/block.rst).
   * - 3
     - The two inverted enables and QN are not listed pairs, so diffusion
       sharing may put them side by side.
     - Every pair between {B1, C1, EN1} and {B2, C2, EN2}, and CE against
       all six, at 2.0 um; QN is buffered from CE and not listed.
     - Finding 15 of section 1: cells/HLATN_X1.pairs holds the pairs, and
       the spacing deck measures them on the drawn cell.
   * - 4
     - The Verilog latch model lets data pass two stages in one pulse.
     - The model delays D by the filter delay before the stored state, and
       the block's chain is simulated at gate level once.
     - Findings 16 and 20 of section 1. The gate-level run of the routed
       block moves one bit one stage a pulse (doc/block.rst).
