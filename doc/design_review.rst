====================
fuvote design review
====================


1. Review
=========

The plan in fuvote architecture, with its locked limits and pending list,
was reviewed before any design work by reviewers who had no part in it.
They were given only fuvote requirements and the plan. They worked concrete
cases through the plan at the worst corner, recomputed its budgets and
reported only faults that they could show with a failing case. Numbers were
checked with small ngspice runs of hand-written netlists on the kit's
models, because the project's cells did not exist yet. Every finding (R1 to
R12) has been folded into the plan, and no requirement was eased.

A second review of the plan found two more cases (S1 and S2). Both were
found by reading the plan and the specification, and nothing was simulated
for them. A review of their fixes found four more (T1 to T4), and a review
of the changed block plan found four more again (U1 to U4).


2. Findings
===========

The table below gives each finding of the first review with its failing
case, its severity, the fix and the test or run that covers it. A test
marked "not written yet" does not exist in the repository yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - fuv_dmaj3_1 in the block was clocked by CLK. It evaluated the old Q
       values at the rising edge, because the new ones arrive 0.19 to
       0.43 ns later, and a 1 to 0 change of bit 0 held Y at 1 for the
       whole high phase.
     - high
     - The gate is clocked by CLK inverted through fuv_inv_2, so it
       precharges while the flip-flops switch and evaluates while CLK is
       low. Its Verilog model drives x when an input falls during
       evaluation.
     - Gate-level testbench of block/tmr8 with a 1 to 0 change of bit 0
       (not written yet, because neither the block nor the testbench
       exists).
   * - R2
     - A keeper sweep up to K = 0.5 passes the point where the foot and one
       input pair in series can still pull the dynamic node below the
       inverter threshold. At ss the node settles at 0.59 V for K = 0.3 and
       at 0.86 V for K = 0.5, Y never rises, the delay measurement fails
       and fewer than six points remain. A keeper width of 0 also crashes
       ngspice.
     - high
     - K is swept over 0, 0.04, 0.08, 0.12, 0.16 and 0.2, and K = 0
       deletes the keeper device. The keeper is at least 0.15 um wide and
       is weakened by its length. A point that does not evaluate is
       printed as a listed miss and never as a delay.
     - dmaj3_keeper at both corners, row dmaj3_sweep_points (not written
       yet).
   * - R3
     - Removing an inner or side ring segment changes no net, since the
       substrate is one node and the NWell one region, so netgen still
       reports a match. LVS proves the body ties but not a closed ring.
     - medium
     - The plan states that LVS proves only the body ties. The template
       check proves that every nfet and pfet sits inside a closed ring of
       its tap type with a gap of at least 0.33 um.
     - Template check (``tools/template_check.tcl``) with its tests in
       ``tests/test_template_check.tcl``, and fault ring_segment_cut, which
       must fail the template check. Both exist.
   * - R4
     - Datasheets were to be written from ``spec/values.csv``, which only a
       signoff run creates and every run deletes first. On a clean clone
       the datasheet writer fails or writes empty tables.
     - medium
     - Datasheets are written from the cell card, the Liberty files, the
       LEF and the specification's limits, which all exist before the run.
       Measured bench figures stay in the run's ``spec/table.md``, which CI
       prints.
     - Datasheet writer tests and ``make`` on a clean clone (not written
       yet).
   * - R5
     - The locked rows spacing_violations and spacing_pairs had no bench,
       so they could never pass.
     - medium
     - A ``spacing`` command bench on cell fuv_dfrbp_1, with a no_corners
       reason, runs ``tools/spacing.tcl``. It takes the devices on the
       storage nets from the extracted netlist and their geometry from the
       .mag files. Fault spacing_copy_moved must fail
       spec:spacing_violations.
     - Rows spacing_violations and spacing_pairs, fault spacing_copy_moved
       (not written yet).
   * - R6
     - The hold droop was to be checked against leakage current times time
       over capacitance. With the keeper in place the droop is set by a
       static divider (about 1.5 uV at K = 0.1 and ss), while the formula
       gives 20 to 26 V, so the check could never pass.
     - medium
     - At the chosen K the droop is compared with a DC operating point of
       the same extracted netlist. The formula is used only at K = 0 over a
       10 us clock stop, where it predicts about 0.26 V.
     - Own test of dmaj3_hold, row dmaj3_hold_droop (not written yet).
   * - R7
     - The hand formula for Qcrit (node capacitance times switching voltage
       plus restoring current times pulse time) came out 1.5 to 3 times low
       for the kit flip-flop at ss and within a factor of 1.3 at tt, so it
       cannot catch an error of a factor of 2.
     - medium
     - The second source is the charge balance of the double-exponential
       strike against the restoring current Ir, with the total node
       capacitance C from an operating point (I0 tf - Ir tf (1 +
       ln(I0/Ir)) = C Vsw and Q = I0 (tf - tr)). The tolerance is 30 %.
     - Own test of the qcrit bench against the charge balance, row
       qcrit_nodes (not written yet).
   * - R8
     - A single fuv_tfilt_1 fed all three copies of a bit. A 100 fC strike
       on its output stays below VDD/2 for about 470 ps at ss, every copy
       captures it, and the voted output is wrong for one cycle.
     - medium
     - Each copy has its own fuv_tfilt_1 (24 in tmr8), placed in the region
       of that copy. seu_triple also strikes the output of one filter.
     - seu_triple strikes guard, the C-element node of copy A's filter,
       in 8 of its 56 cases, and row seu_single_misses holds no miss at
       tt and ss (doc/hardness.md).
   * - R9
     - fuv_fill is one site wide, so its two 0.15 um side segments leave a
       0.18 um gap in the tap diffusion, below Act.b (0.21 um).
     - medium
     - A cell narrower than two sites paints its tap diffusion solid
       between the outer and inner ring segments.
     - Signoff drc and abutment of fuv_fill, and the routed DRC of tmr8,
       which holds 776 fuv_fill cells beside every other row cell.
   * - R10
     - The fault table had no voter bypass, although the SEU miss count
       relies on one (fuvote architecture, sections 8 and 11).
     - low
     - Fault seu_voter_bypass is in the fault table and must fail
       spec:seu_single_misses.
     - Fault seu_voter_bypass, which fails spec:seu_single_misses in the
       sign-off run.
   * - R11
     - With a 2 ps step cap the strike and Qcrit decks cost 2.7 core-s per
       step, about 60 core-minutes in all, which uses up the CI budget on
       its own. A 20 ps cap cuts this to 0.67 core-s and moves Qcrit by
       0.8 %.
     - medium
     - Strike and Qcrit decks use a maximum time step of 20 ps.
     - The strike decks of seu_triple and seu_double run with a 20 ps
       step, and doc/hardness.md gives their wall times. The Qcrit decks
       are not written yet.
   * - R12
     - The evaluation delay limit was 250 ps at every corner. A
       hand-written footed gate with 1 um evaluation devices and a 10 fF
       load took 280 ps at ss without a keeper and 422 ps at K = 0.1, so
       the limit would have pushed K towards 0 and defeated the keeper
       study.
     - medium
     - The limit is 400 ps at every corner into a stated 5 fF load, at the
       K that the sweep chooses.
     - Row dmaj3_eval_delay at both corners (not written yet).


3. Second review
================

The table below gives the two cases of the second review in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Separate placement regions do not keep the redundant copies of a bit
       5.0 um apart. Where regions A and B meet at a row boundary under a
       shared VDD rail, each PMOS can start 0.32 + 0.33 = 0.65 um from the
       boundary, so two copies of one bit that face each other across the
       rail are about 1.3 um apart. The routed DEF is checked only later,
       and no build step adds that check. The hand-placed triple alone
       gives 4 x 4 x 3 = 48 pairs, which meets spacing_pairs with no
       violations, so every row passes while one particle can upset two
       copies in the routed register.
     - high
     - At least 5.0 um of space free of storage devices is kept between
       regions. The spacing bench also runs on the routed DEF from step 8
       of the build order (fuvote architecture, section 11) and fails
       unless all 384 pairs of the block and the 48 of the triple are
       measured.
     - The spacing bench (benches/spacing.tcl) on block/triple/triple.mag
       and on the routed DEF, rows spacing_violations, spacing_pairs,
       spacing_block_violations and spacing_block_pairs, with the pair
       counts raised to 75 and 600 by T4. It fails when a copy of a bit
       is missing. Fault spacing_copy_moved. tests/test_spacing.tcl:
       def_s1_pairs and def_s1_cross.
   * - S2
     - The domino voter fuv_dmaj3_1 has no input timing checks, so STA
       accepts a wrong vote. When it is clocked by the same rising edge as
       flip-flops whose outputs change from 111 to 000, the gate starts to
       discharge on the old 111. The Q outputs fall one clock-to-Q delay
       later, when the dynamic node is already low, and Y stays at 1 for
       the whole evaluation although the vote is 0. OpenSTA has no check on
       A, B or C and reports nothing, and the delay re-simulation and every
       dmaj3 row still pass.
     - high
     - Setup of falling A, B and C to rising CLK and their hold to falling
       CLK are characterised and written into the Liberty files and the
       specify block of the Verilog model. A test checks that OpenSTA
       reports a late falling input.
     - The setup_rising and hold_falling fall_constraint tables of A, B
       and C in the Liberty of fuv_dmaj3_1 (char/domino.tcl), the $setup
       and $hold lines of its Verilog model, and the OpenSTA test
       tests/test_domino_timing.tcl (demonstrator_short_period and the
       other cases named under T1).


4. Review of the S1 and S2 fixes
================================

One reviewer read the plan as changed for S1 and S2 and found four more
cases (T1 to T4). For T1 OpenSTA was run on a small hand-written library,
and for T2 signoff's arcs code was read. The others were found by reading.
The table below gives each case with its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - OpenSTA passes the S2 case itself. With flip-flops and fuv_dmaj3_1
       on the same edge, a 10 ns period and 0.43 ns clock-to-Q, setup is
       paired with the next rising edge (slack +9.52 ns) and hold with the
       previous falling edge (+5.43 ns), so a fall inside evaluation is
       never checked.
     - high
     - The input checks bound evaluation only when the inputs are launched
       by the edge that starts precharge. The OpenSTA test runs the
       demonstrator arrangement, which must report, and the same-edge
       arrangement with a zero-cycle multicycle exception, which must
       report too. The block's netlist check refuses a domino clocked by
       the flip-flops' own clock.
     - tests/test_domino_timing.tcl runs both arrangements: the
       demonstrator arrangement reports the late fall, and the same-edge
       arrangement reports it with the zero-cycle exception and is the
       listed miss same_edge_plain without it. The generator of tmr8
       refuses a domino clocked on the edge that launches its inputs
       (tmr8::domino_clocks, tests in tests/test_block.tcl).
   * - T2
     - signoff does not simulate the domino's input checks. Under a
       precharge condition its arcs check finds no input sequence that
       shows a falling-input setup and notes the check as not simulated,
       so a wrong value, sign or edge would pass.
     - high
     - One own transient at ss at one grid point is the second source. A
       falling input 30 % inside the setup limit must leave Y at a stale 1,
       and one at the limit must give the correct 0. Hold is tested in the
       same way.
     - tests/test_char_domino.tcl: second_source_setup_inside,
       second_source_setup_limit and second_source_hold_limit. The hold
       30 % inside its limit is the listed miss second_source_hold_inside,
       because the hold of a falling input is the end of the evaluation
       itself, within a few ps of 0.
   * - T3
     - The block spacing rows cannot fail. With the band, every routed pair
       is at least 6.24 um apart, so a DEF reader with a wrong FS
       orientation, DEF unit or instance mapping still reads no violation,
       and the only spacing fault edits the triple layout.
     - medium
     - The S1 case is kept as a DEF in tests/cases with a hand calculation
       of its 1.30 um distance. The fault spacing_block_band removes the
       band, places without routing and must fail the row
       spacing_block_violations.
     - tests/cases/spacing_s1.def with tests/test_spacing.tcl:
       def_s1_transform, def_s1_pairs, def_s1_cross and def_turned. Fault
       spacing_block_band, which leaves 6 pairs below the rule in the
       placed block.
   * - T4
     - Filter nodes are outside the spacing rule. The C-element node of
       fuv_tfilt_1 stores a value (a 100 fC strike on a filter output is
       captured, R8), yet the band kept out only flip-flops and the pair
       counts took four latch nodes. Two filters of bit 3 from copies A
       and B could abut with every pair reported clean.
     - medium
     - Each copy's filters stay in its fenced region, the band holds no
       cell of any copy, and the spacing check takes five nodes a copy:
       75 pairs a triple and 600 in the block.
     - The spacing bench on the triple and on the routed DEF, with guard
       of fuv_tfilt_1 among the five nodes of a copy. In tmr8 every filter
       and buffer is fenced with its copy, and the placement report fails
       the build when one lies outside.


5. Review of the demonstrator block plan
========================================

One reviewer read the changed block plan (fuvote architecture, section 6,
build steps 4 and 5) and broke it with a 9-cell OpenROAD probe, a Magic
DEF-to-GDS merge and the kit's KLayout deck. The probe also showed that
unfilled two-site gaps fail NW.b, NW.a, pSD.a and Act.a, so fuv_fill
belongs in the first routed block. The table below gives each case with
its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The kit's technology LEF declares Metal5 horizontal, so pdngen lays
       Metal5 straps parallel to the Metal1 rails and stops with PDN-0178
       and PDN-0179. Rows 0 and 1 and rows 2 and 3 keep separate VDD
       rails, which the routed LVS sees as a split net.
     - high
     - Metal1 rails along the rows and vertical TopMetal1 straps with via
       stacks down to the rails, as in the kit's own platform.
     - Routed check of tmr8 in every sign-off run: LVS matched 1224
       devices with one VDD and one VSS net over 14 rows.
   * - U2
     - fuv_dfrbp_1 has 12 internal Via1 cuts that its LEF omitted, three
       under RESET_B's Metal1. A flop placed FS at (25.92, 12.60) got a
       router Via1 whose cut overlapped the internal one, and the merged
       cut fails V1.a.
     - high
     - tools/views.tcl adds every internal Via1 cut, as Magic generates
       the cuts for GDS, to the cell's LEF as an obstruction on Via1.
     - tests/test_lef.tcl checks the 12 cuts of fuv_dfrbp_1 against the
       layout, among them the one of the probe; signoff's lef check passes
       every cell; tmr8 places 12 flip-flops in N rows and 12 in FS rows,
       and its routed DRC passes.
   * - U3
     - In the full demonstrator every input of every cell is driven, so
       the generator places no fuv_tie and the routed check fails with "no
       instance of it".
     - medium
     - A constant output ID[1:0] = 2'b10 driven by fuv_tie, read by the
       gate-level test.
     - Not built yet: fuv_tie is not drawn, and the row todo:block:tmr8
       carries this case.
   * - U4
     - Bit 0 holds 1 and copy A's Q is forced to 0 at CLK rising. The
       domino's clock is still in evaluation for one inverter delay, Q_A
       falls in it, and the model drives x although B and C hold the
       vote.
     - low
     - Forces are applied and released in the middle of the CLK high
       phase, and Y0 is compared only in the low phase.
     - block/tmr8/testbench.tcl applies and releases every force in the
       middle of the high phase, and make check runs it on the routed
       tmr8. Y0 is not built yet: fuv_dmaj3_1 is not drawn, and the rows
       todo:block:gate_level_test and todo:cell:fuv_dmaj3_1 carry the
       domino case.


6. Review of the changed budget
===============================

The review of the landed block and strike benches changed the budget of the
characteriser, the strike times and the Qcrit method. One reviewer read the
changed plan with the characteriser's decks, the committed Liberty and the
cells' CDL and recomputed the budgets, and nothing was simulated for these
cases. The table below gives the two cases that concern the characteriser
and the case V3 that concerns the Qcrit bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The two measures first named cannot bring the Liberty build to
       10 minutes on two cores. fuv_dfrbp_1 has 78 bisection decks a
       corner of 12 trials of about 4.4 ns at a 20 ps step, 990 core-s for
       both corners. A longest step of tstop/400 does not help them, and a
       neighbour bracket with a fixed count of halvings saves only its two
       end trials.
     - high
     - The budget counts trials and deck points. The settle time of a
       trial comes from the cell's own clock-to-Q at the corner, and a
       bracket around the neighbouring point saves one or two halvings at
       the same resolution.
     - The characteriser prints the core seconds of each kind of deck and
       the count of trials in every run, and CI prints both. The closing
       note of the issue gives the times on two cores before and after.
   * - V2
     - A bracket around the neighbouring point misses where a table
       changes sign (setup of a falling D at ss: 0.167, 0.030 and
       -0.184 ns along the first row) and over the last slew interval,
       where the width of RESET_B steps by 0.44 ns. A bracket scaled by
       the neighbour's value or sized from the first interval misses,
       and the characteriser then stops.
     - high
     - The bracket is placed in absolute time, at the neighbour's value
       plus or minus the larger of 0.5 ns and 1.5 times the step already
       seen along that line. A point whose end trials do not bracket is
       run again over the whole bracket with a note.
     - tests/test_char_flipflop.tcl: narrow_sign_change,
       narrow_last_interval_step, narrow_step_widens, chain_rerun_whole
       and chain_rerun_failing_end.
   * - V3
     - The C-element node guard of fuv_tfilt_1 cannot be bisected like a
       latch node. With A steady, guard is driven by a series stack and
       recovers from any strike, so it never flips at 1 pC, and in the
       keeper-only window after an edge of A it reaches the new level with
       no strike at all. Eight plain halvings would return 1 pC or 1 fC
       without a warning.
     - high
     - guard is struck with A held steady and counts as flipped when Y
       crosses half the supply. A latch node is struck in its holding
       phase and counts as flipped when the wrong value lasts to the end
       of the run, 3 ns after the strike. Both ends of the range run
       first, and a case that they do not bracket fails the bench.
     - The qcrit bench (benches/qcrit.tcl, figure qcrit.tfilt_least_fC).
       tests/test_qcrit.tcl: filter_flipped, filter_held,
       walk_flips_at_least and walk_held_at_greatest.


7. Later changes
================

Later work that changes the architecture is reviewed in the same way before
design starts, and its findings are added to this document as new rows.
The table below gives the findings of later work in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Hold of a falling D at 96.6 ps, tt: the 3 by 3 tables gave
       -68.6 ps, the cell -62.7 ps.
     - high
     - The flip-flop's check index holds 0.0966 ns (4 by 4).
     - Row dfrbp_checks_stated_point, tests/test_checks_point.tcl.
