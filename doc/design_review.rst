Design review
=============

The design review of the plan (Dulvar architecture) took place once, before design work, independently of the plan's writing. Its input was the requirements, the plan, the sign-off manual and the reference document (CMOS VLSI Design, Sequential Circuits) alone. Each finding was checked against the plan and the tools before the plan was changed. The table keeps the result, and the full failing cases stand in the design review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 27 18 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - high
     - A WD flop-to-latch path reaches the storage latch at 0.37 ns, with Tc = 2 ns and the latch opening at about 1.15 ns. OpenSTA reports 0.78 ns of slack against the opening edge, while the lecture's flop bound ("Max-Delay: Flip-Flops") gives a 1.68 ns margin to the closing edge. The two differ by the maximum borrow and never agree within 2 ps. A borrowing latch-to-latch path shows slack 0 and the borrowed time. The WA path ends on the clock gate's GATE pin, a half-cycle check.
     - The hand calculation reports opening-edge slack, actual borrow, maximum borrow and the lecture's closing-edge margin, and compares that margin with slack + max borrow - actual borrow. Only the WD path is treated as flop to latch. The WA path is timed on its own.
     - Tests with arrivals 1 ps either side of the opening edge and 1 ps past the maximum borrow. The block timing run, comparing both paths within 2 ps at every corner.
     - Not in the project yet. Waits for the block timing part.
   * - R2
     - high
     - signoff's ``routed`` check needs a block as soon as any row cell exists, and requires every row cell in it. The plan built no block until its fifth step, and the register file alone never places tie, inv_2, buf_4, every fill width, the datapath latch or the mux latch.
     - The routed block exists from the second part on, with a cell sampler holding one instance of every row cell that the register file does not use. A product check before routing fails on any missing row cell.
     - A test that drops one cell from the sampler, where the master check must fail. signoff ``routed`` at every landing.
     - Covered. The block's flow checks its masters against ``[library] cells`` before routing. ``tests/block.test`` runs that check on copies of the sampler, each without every instance of one of its cells (block-10 and block-11), and each must fail naming that cell, while the whole sampler passes (block-12). ``make check`` runs ``signoff run signoff/dulvar.toml``, whose ``routed`` check passes on the block.
   * - R3
     - high
     - Setup of ``dulvar_latch_1`` at the falling GATE edge. With ample margin Q follows D before the edge, so there is no clock-to-Q edge to measure and neither end of the bracket shows a Q edge. The bisection errors or converges on the capture cliff and gives an optimistic setup. Hold has the same gap.
     - Latch constraints have their own rule. A setup point passes when Q settles within 10% of swing, holds after GATE falls, and D-to-Q stays within 10% of its ample-margin value. A hold point passes when the late D edge moves Q by less than 10% of swing. A bracket that passes or fails at both ends is an error.
     - A brute-force sweep against the bisected latch setup at one point. A test where a non-bracketing start must fail.
     - Covered. The characteriser applies the latch rule for setup, hold and GATE pulse width (``doc/characterisation.rst``). Tests char-2 to char-4 (brackets that pass at both ends, fail at both ends or are reversed), char-38 and char-39 (a model latch that never captures, and one that holds even 2 ns early) must fail. The brute-force sweep at one point is in ``doc/characterisation.rst``, and signoff's ``arcs`` check finds the latch working at each sampled setup, hold and pulse width and disturbed 30% short of it, at every corner.
   * - R4
     - high
     - ``dulvar_tbufn_1`` with A = 1 and TE_B rising. Z was driven high and nothing moves it once the driver turns off, so Z never crosses 50% and the disable arc cannot be measured. signoff fails a three-state output with no disable arc, and does not re-simulate disable tables.
     - Z is held through a stated resistor toward the opposite rail. Disable runs from TE_B at 50% until Z has moved 10% of swing.
     - A test where a disable bench without the resistor must fail. One disable point compared with the time at which the driver current falls to 10% of its on value.
     - Replaced by R21 and R26. The resistor of this fix made the figure follow the bench (R21). The disable delay now runs until the driver lets go of Z, held by a source 10% of the swing off its driven level, less a run held at the rail (Characterisation, Disable delay). Test char-90 runs ngspice on the kit's ``ebufn_1``: its disable delays at a 1.5 ns enable lie between -0.5 and 0.5 ns, and the same bench without the hold stops with "the driver carries 0 A into the hold before the edge". The driver's current is compared with the enable devices' own channel currents under Disable delay.
   * - R5
     - medium
     - Kit calibration on about eleven kit cells at two corners costs 11 to 14 min on two cores, against a 6 min line shared with Verilog and datasheets. The kitref sign-off run had no line. CI exceeded 60 min.
     - Models are loaded once per worker and corner, not once per cell. Calibration uses four kit cells with tables and one constraint point each. Kit characterisation and the kitref run have their own budget lines.
     - CI timed on two cores (``taskset -c 0,1``) on a clean clone, stage by stage, in the landing that adds each stage.
     - Partly covered. Each ngspice process loads one corner's models once and runs every job of one cell at that corner that it takes, so models are loaded once per worker, cell and corner. A bench that held every cell made every transient simulate all of them, and with four characterised cells ``make lib`` took 54 of the 58 min of a ``.ci/run`` on two cores (commit 5998b71). CI on two cores is timed with the characterisation stage in it. The kit calibration lines wait for the calibration.
   * - R6
     - medium
     - The sizing loop wrote ``sizing/chosen.tcl`` while the library reads widths from the CDL. An edited CDL width would ship untested while the acceptance check re-scored ``chosen.tcl`` and passed.
     - The loop writes its choice into the CDL, the one record of widths, and records every candidate in ``sizing/scores.csv``. CI re-scores the shipped cells against the scores recorded for exactly those widths.
     - A test that moves one CDL width by one grid step and must fail. The CI re-scoring run, within 5%.
     - Not in the project yet. Waits for the sizing loop. The CDL is already the one record of widths, and the layout scripts read widths from it by device instance name.
   * - R7
     - medium
     - Sixteen row cells give 528 side-by-side junctions, and an ordinary abutment run lays at most 500, so some junctions go unjudged in CI.
     - Past 500 junctions CI adds ``signoff run signoff/dulvar.toml --release --only abutment``, which lays up to 5,000.
     - The release-size abutment run in CI.
     - Not in the project yet. Waits until there are more than 500 junctions. The eleven row cells of the landing that adds the second inverter, the buffer, the tie and the wider fills give 253 (``signoff run signoff/dulvar.toml``, 2026-12-20).
   * - R8
     - medium
     - A schematic-level probe of a latch with swapped feedback phases held Q within 3 mV for 20 us at ss and 100 C for GATE pulses of 0.3 ns or more. It lost the state only in a window of about 0.06 ns near the minimum pulse. A margin on the pulse would let the planted fault through.
     - The locked ``latch_write`` row runs at 25 C and 100 C at each corner, and the bench writes at the slow corner's minimum pulse width. At tt and 100 C the swapped latch loses its state within 20 us at every pulse width, while the correct latch holds.
     - The ``feedback_phase_swap`` fault in ``signoff run``, which must fail ``lvs`` and ``spec:latch_write``.
     - Covered. The patch ``tests/faults/feedback_phase_swap.patch`` is caught by both ``lvs`` and ``spec:latch_write`` in ``signoff run``. The row runs at -40 C, 25 C and 100 C at each corner since R15. With the swap, ``q_droop_v`` is 1.60 V to 1.80 V at all six points, against at most 2.5 mV for the correct latch (``doc/characterisation.rst``).
   * - R9
     - checked, no fault
     - An nfet between 0.36 and 0.42 um extracts as ``special_nfet_01v8`` while the CDL names ``nfet_01v8``, which was thought to fail LVS and simulation.
     - None needed. signoff's LVS compares ``special_nfet_01v8`` as ``nfet_01v8``, and both models have bins from 0.36 um. The plan states this under Row template.
     - The ``low`` width set, which takes every nfet to 0.36 um and passes ``lvs``.
     - Covered. No shipped nfet is narrower than 0.42 um.

The review also noted that a 9-site latch fits only with one local clock inverter and with hvt confined to one diffusion island, because the hvtp spacing to svt pfets costs a site at the 0.48 um pitch. This is a design constraint rather than a fault, and the plan records it. At its shipped widths the latch is 9 sites wide (4.32 um by 3.33 um, 14.39 um2, against 15.01 um2 for ``sky130_fd_sc_hd__dlxtp_1``). It has one local clock inverter, no hvt device and two internal met1 wires. The transmission gate and the tristate's clocked devices take opposite clock phases in the pfet and nfet strips, so gate_n joins their halves through a poly jog between the two GATE contacts and GATE joins the other two halves through li1. Both clock nets reach the clock inverter, beyond the xb and q contact columns, on met1. The output inverter (pfet 0.65 um, nfet 0.42 um) is smaller than the kit's (pfet 1.0 um hvt, nfet 0.65 um), and its drive is left to the sizing loop.

Cells that follow their widths
------------------------------

The generator rules were added to the plan after a width probe of the first cells. Their design review took place once, independently of their writing, and its input was the requirements, the plan and the landed generator.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 27 18 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R10
     - high
     - The first latch kept neighbouring gates at equal widths. Width sets that move every device the same way (``up``, ``low``, ``high``) keep them equal, so none draws a stepped diffusion, a wider frame or a moved pin, which is what the sizing loop draws.
     - Two more sets, ``odd`` and ``even``, move neighbouring groups along each run in opposite directions.
     - ``make widths`` in CI, all six sets through ``drc``, ``lvs`` and ``lef``.
     - Covered. ``odd`` and ``even`` step every diffusion of the latch and widen it to 10 sites.
   * - R11
     - high
     - From the first latch every legal single step cost a whole site, while a joint move of a run's five nfets stayed at 9 sites. Coordinate descent over single devices never reaches a 9-site improvement.
     - Coordinates are the width groups of the cell's ``.widths`` file, and each pass also tries one joint move per diffusion run.
     - A sizing test in which only a joint move improves, which the loop must find.
     - Not in the project yet. Waits for the sizing loop. The ``.widths`` files already name the groups and the order of each run.
   * - R12
     - high
     - ``down`` takes the five first-run pfets of the latch to 0.41 um, under the 0.42 um minimum, and the build stops on a correct library. A quiet clamp would leave those devices unproved without saying so.
     - ``down`` and ``up`` stop at the end of each range, and each set's report lists the groups held back.
     - Tests widths-28 (a pfet at 0.42 um gets no ``down`` step and is reported) and widths-6 (a range from 0.41 um fails).
     - Covered.
   * - R13
     - high
     - A read driver's stacked pull-up of 1.30 um, past the 1.25 um strip, drawn as two fingers in one diffusion has two internal nodes where the schematic has one, so LVS fails. At 0.62 um one finger breaks the poly contact spacing and two fingers of 0.31 um are under the minimum.
     - A stacked device is fingered only as parallel branches with strapped internal nodes, or its range stops at its strip limit. Widths between the strip limit and two minimum fingers are refused.
     - Test layout-23 (a stacked nfet whose range runs 0.01 um past its strip fails), widths-7 and widths-8 (a range into the refused gap fails, ranges ending at the strip and starting at two minimum fingers pass).
     - Partly covered. No device in a stack is fingered yet, so every stacked range stops at its strip limit. A ``high`` set holding a fingered stack waits for ``dulvar_tbufn_1``.
   * - R14
     - low
     - Range tops taken from the inverter (0.965 um n, 1.25 um p) make a ``high`` latch that cannot be drawn, because W(MNT) + W(MPC) must stay under 1.395 um in the band between the strips.
     - The ranges form a box that draws clean in every combination, or the ``.widths`` file states the joint limit.
     - The ``high`` set, the box's top corner, in CI.
     - Covered by the planned test. Every range is a box and no joint limit is used. The latch's shared band holds MPT, MPC and MPD to 0.60 um and MPF to 0.65 um. CI judges the box at its two extreme corners and around the shipped widths, not at its mixed corners.

The cold slow corner and the sizing cost
----------------------------------------

Characterisation found R15, and the plan then gained the cold slow corner and a stated sizing cost. Their design review took place once, independently of that work, and its input was the requirements, the plan, the earlier findings and the landed characteriser.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 27 18 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R15
     - high
     - The ``latch_write`` bench wrote at the minimum GATE pulse of ``ss_100C_1v60`` (0.246 ns), and the row also runs at 25 C. At 1.60 V the ss devices are slower cold than hot, and the write of 0 needs 0.266 ns at 25 C, so Q stayed at 1.611 V against the 0.15 V limit and the fault's ``spec:latch_write`` entry could not be judged. A wider write path (MPI 0.95 um, MPT 0.60 um, MNF 0.65 um) kept the cold pulse 7% longer, so sizing does not remove it.
     - The library gains the corner ``ss_n40C_1v60``. The bench writes at the greater ``min_pulse_width`` of the two slow Liberty files at their fastest GATE slew, and the row runs at -40 C, 25 C and 100 C.
     - ``spec:latch_write`` at every point and the ``feedback_phase_swap_write`` fault in ``signoff run``. Test char-49 holds the deck's pulse and ramp to the committed slow Liberty files, and char-61 to char-63 pick the greater of two libraries in both orders and fail on a missing, garbled or incomplete one.
     - Covered. The bench writes at 0.3008 ns, the cold corner's minimum. ``q_droop_v`` is at most 2.5 mV at all six points for the correct latch, and 1.60 V to 1.80 V with the fault (``doc/characterisation.rst``).
   * - R16
     - high
     - With a full 4 ns bracket at every constraint point, the plan's sixteen cells need about 4,230 runs a corner, 12,700 at three corners, which is 19.5 to 24 min on two cores against a 14 min line.
     - A constraint search after the first point of its table starts from a bracket 64 ps either side of the neighbouring point's result, checked to bracket and doubled outward until it does. ``latch_write`` names its corners, because ``at`` makes ``ss_n40C_1v60`` repeat ``ss_100C_1v60``.
     - Tests char-50 to char-60: narrow brackets that miss on either side and are widened, six doublings reached and one step past them, a widened bracket that meets the full one, a reversed bracket, the table order, and whole setup and pulse tables on model latches with their run counts. CI timed on two cores in each landing that adds cells or corners.
     - Covered for the two cells of this landing. The latch's constraint and pulse tables take 490 to 546 runs a corner instead of 630 (``doc/characterisation.rst``). The count for sixteen cells is restated when they land.
   * - R17
     - high
     - One more site costs 1/9 of the normalised width score, while a 0.01 um step moves a delay by at most about 2.3%, so every single move from the 9-site latch is rejected and the known better point (MPI 0.95, MPT 0.60, MNF 0.65 um) is out of reach.
     - The descent runs at a fixed site count, once for each count from the start to one more (and one fewer where allowed), and the results are compared by the whole cost.
     - A sizing test in which the only improving move needs one more site.
     - Not in the project yet. Waits for the sizing loop.
   * - R18
     - medium
     - A ramp source returns on its fall what it gave on its rise. Adding 4 fF to GATE raised the GATE source's net energy over a pulse from 1.70 to 1.78 fJ, while the charge it delivered rose from 4.46 to 11.66 fC, so the loop could grow devices on GATE for free.
     - Write energy counts the supply's energy plus VDD times the charge that the GATE and D sources deliver while rising.
     - A test that adds a capacitor on GATE in the energy bench, where the score must rise by VDD times its charge within 5%.
     - Not in the project yet. Waits for the sizing loop.
   * - R19
     - medium
     - Arcs invert with temperature differently. In the kit's tables dlxtp_1's setup is 51 ps longer at ss and -40 C, and dlclkp_1's clock-to-output 15 ps longer at ss and 100 C, so a hand calculation from the worst arc of two corners matches OpenSTA at neither corner.
     - The block is timed and hand-checked at every corner, one at a time, and the worst is taken over path results. The worst of two slow corners serves only scalar figures (the bench's pulse, the sizing scores).
     - The block timing run, within 2 ps at every corner.
     - Not in the project yet. Waits for the block timing. The library's own arcs differ by corner in the same way (``doc/characterisation.rst``).
   * - R20
     - medium
     - Calibration and comparison were planned at two corners while Dulvar states three. An exact copy of inv_1 compared with the worst of two slow corners would be reported 24% slower on rise, and the cold Liberty that sets the bench's pulse would never be held to the kit's ``ss_n40C_1v60`` tables.
     - The kit cells are characterised at every Dulvar corner, each held to the kit's Liberty of the same name, and compared corner by corner.
     - ``signoff run signoff/kitref.toml`` at three corners.
     - Not in the project yet. Waits for the calibration on kit cells.

Held-out findings on the Liberty
--------------------------------

The design review of the plan records a fourth review, which ran the landed characteriser on six kit cells (inv_4, dlxbp_1, nor2_1, clkbuf_4, ebufn_2 and dlclkp_2) at tt, and signoff's kind models check on those Liberty files and on the project's own tt Liberty. Its findings R21 to R24 changed the plan, and the review of the changed plan gave R25 to R28. The failing cases below are as that record gives them. The project did not repeat the runs on the six kit cells, and its own figures are the ones in the Status column.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 27 18 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R21
     - high
     - The disable delay followed the bench, not the cell. Held through 30 kohm toward the other rail, Z of the kit's ebufn_2 was pulled to 1.288 V before TE_B moved, and Z moved 10% while the pull-up was still on: -704 ps at a 1.5 ns slew (the kit's Liberty gives -104 ps), -317 ps with 100 kohm and -12 ps with 300 kohm. The read driver states -1.01 ns at ss_n40C_1v60. signoff does not simulate disable arcs.
     - The disable delay runs from TE_B at 50% until the driver's current into Z, held 10% of the swing from its driven level, less the coupling current of a run held at the rail, has fallen for the last time below 10% of its on value (R26).
     - A test that doubles the held share at every slew of the read driver, within 5% of the input ramp or 2 ps, and one point compared with a hand estimate within a factor of 1.5.
     - Covered. The disable tables come from the driver's current (Characterisation, Disable delay), with no resistor on the bench: the read driver's Z leaving 1 at 1.5 ns is 91.6 ps at tt and -315.8 ps at ``ss_n40C_1v60``, against -716.8 ps and -1010.9 ps through 30 kohm. At 1.5 ns it lies within a factor of 0.91 to 1.20 of the hand estimate at every corner (char-90e). The doubling test and the hand estimate at 0.01 ns miss at fast transitions, under R26.
   * - R22
     - high
     - Between grid points the tables missed ngspice by more than 5%: the read driver's TE_B to Z enable rise by 9.2% at 325 ps and 1.25 fF at tt, the kit's inv_4 rise by 7.2% at 1 ns and 98 fF, and its nor2_1 fall by 8.3%, while every grid point passed. signoff's cells check samples grid points only.
     - Index points are added until every table agrees with ngspice between its points, shown by the index study at every interval (R27). ``signoff/dulvar_models.toml`` (kind models, the project's Liberty and extracted netlists) samples one interval of each table at every corner in CI.
     - ``signoff run signoff/dulvar_models.toml`` in ``make check``, whole. The index study's largest miss at every corner.
     - Covered. The index has nine slews and eight loads, denser where the read driver's enable bends (``doc/characterisation.rst``). ``make check`` runs ``signoff run signoff/dulvar_models.toml`` whole, and it passes at every corner on the committed Liberty. The index study found no interval past 5% or 2 ps at any corner (index study of 2026-12-21 on the committed Liberty, 6792 midpoints, largest miss -4.8% of an allowed 5% at tt).
   * - R23
     - high
     - The energy window of a table point closed before the output settled at the largest load, so the "leakage" read from the window's last tenth was charging current (0.589 uA against 2.6 pA settled, kit nor2_1 at 0.16 pF), and the subtraction made the energy negative. The read driver stated a rise energy of -37 fJ at 0.16 pF at ss_n40C_1v60, against +7 fJ at 0.04 pF. signoff compares energy at 1 fF only.
     - Leakage is the supply power of the DC operating point of the state that the event ends in, and the load term is C times VDD times the swing that the output reached in the window (R25).
     - Test char-12b, a model output still moving at the end of its window, whose energies must equal those of a window twice as long, and the fault ``char_energy_full_swing`` that it catches. The largest-load entries of every energy table compared with runs whose windows are twice as long.
     - Covered. The read driver's rise energy at 0.16 pF is now 7.55 fJ at ss_n40C_1v60 (was -37.0 fJ). With windows twice as long every largest-load entry of every energy table agreed within 1% or 0.1 fJ at every corner (108 a corner, largest 0.092 fJ), once the first edge of a run settles for 1.5e5 s/F before the second: with 5e4 s/F the read driver's fall at 0.16 pF carried the end of its rise and was 12% above the doubled window.
   * - R24
     - high
     - Four simulated cells at three corners took 3,435 runs and 508 s on two cores, 0.148 s of wall time a run on two workers. On the latch's bench a 10 ns transient took 0.7 s at a 1 ps step limit and 0.03 s at 10 ps: time followed the points that the fixed step floor forced. The plan's library would take 36 min against a 16 min line.
     - Each run's step follows the edges that it measures, held to a reference at a quarter of the step limit of commit ce421ce within 1% or a floor stated once per table kind.
     - The profile by job kind and slew before and after, the ratio of the two characterisers run one after the other on two cores, and the reference comparison at tt and ss_n40C_1v60.
     - Covered. The committed characteriser took 191.1 s on two cores and commit ce421ce, run straight after it on the same cores, 934.2 s, a ratio of 0.20, for 4491 runs against 3435. Two earlier runs of ce421ce took 1100.4 s and 1072.4 s. The profile before and after is in ``doc/characterisation.rst``. No entry of the new Liberty is past 1% or its floor against the reference at either corner (``doc/characterisation.rst``).
   * - R25
     - high
     - Settling within 1% of the swing would leave the R23 energy negative. The read driver at ss_n40C_1v60, 10 ps and 0.16 pF has a 4.49 ns rise transition, so tau is 3.24 ns and the output resistance 20 kohm. At 1% from the rail 0.79 uA still flows, and over the 16.1 ns window the subtracted "leakage" is 26 fJ, with 4 fJ of load charge not yet delivered.
     - Leakage from the final state's DC operating point; the load term is C times VDD times the swing reached.
     - The doubled-window comparison at the largest load of every energy table.
     - Covered, with R23.
   * - R26
     - high
     - The current-based disable figure also followed its hold. Doubling the held share from 10% to 20% moved the driver's 0-to-Z from 20.4 to 18.2 ps at a 10 ps slew and from 17.7 to 5.1 ps at 1.5 ns, and 1-to-Z at 1.5 ns from 41.5 to 3.1 ps. At 10 ps the 1-to-Z current crossed 10% twice (5.3 and 19.0 ps), because TE_B and its inverse couple into Z through the enable devices.
     - One stated share (10%). The coupling current of a run held at the rail is subtracted and the last crossing taken. The doubling test is bounded by 5% of the input ramp or 2 ps, and the cross-check is a hand estimate within a factor of 1.5.
     - The doubling test at every slew and corner on the read driver.
     - Covered, with listed misses. The rail run is subtracted and the last fall taken (char-86, char-86c, char-87b, and the planted fault ``char_let_go_first_fall``), and the doubling test and the hand estimate run on the extracted read driver in CI (char-90a to char-90e). Every figure at 0.15 ns and slower moves within its bound, the largest by 72.0 ps of 125 ps. Seven figures at 0.01 to 0.06 ns move past it, by at most 3.45 ps of 2.08 ps (Z leaving 1 at 0.025 ns, ``ss_100C_1v60``), and Z leaving 1 at 0.01 ns and tt is -3.24 ps against a hand estimate of +0.52 ps. The run held at the rail does not carry the held run's coupling: its enable pfet turns off at a higher TE_B and passes the charge coupled into the stack's middle node to Z. These are the rows ``miss:tests:char-90a`` to ``char-90d`` of the pending list (Characterisation, Disable delay).
   * - R27
     - high
     - signoff's models check draws one between-point interval for each arc and edge, while a 5 by 5 table has 16. R22's three misses lay in different intervals, so a claim that the check judges every interval was false, and an index grown until that one interval passes is tuned to it.
     - The plan and the documents say what the check samples. An index study simulates the midpoint of every interval of every delay and slew table at every corner whenever the index or the step rule changes.
     - ``char/index_study.tcl`` with its tests (``tests/study.test``) and the planted fault ``study_least_miss``. Its figures in ``doc/characterisation.rst``, naming the run.
     - Covered. The study on the committed Liberty, which also takes every setup, hold and pulse table, found no midpoint past 5% or 2 ps at any corner. Its largest misses are -4.8% (tt), -4.2% (``ss_100C_1v60``) and +2.47 ps of an allowed 2.60 ps (``ss_n40C_1v60``).
   * - R28
     - medium
     - 508 s for 3,435 runs on two workers is 0.148 s of wall time a run, not the 0.30 s first written, so a quarter of the time is 0.037 s a run, not 0.06 s. A 7 by 7 index with its midpoints would add about 4,560 runs at four corners, 4.6 min at 0.06 s, which put the total at 61.6 min.
     - The budget is restated at 0.037 s a run with the finer index counted, and the index study runs outside CI.
     - The repair's time ratio and run count, and CI timed on two cores.
     - Covered. A ``.ci/run`` of commit b0c9877 on two cores took 470 s, of which characterisation took 222.6 s. The count is restated in ``doc/characterisation.rst``: about 19,900 runs for the plan's eleven simulated cells and the kit calibration at four corners, 14.1 min on two cores at the measured 0.043 s a run, against the 15 min of the two characterisation lines. The figure a run is above 0.037 s because the finer index adds table runs, the dearest kind.

Findings after landing
----------------------

A fault found in landed work, outside a review of the plan, is kept in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 27 18 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - F1
     - high
     - Setup, hold and pulse tables of three transitions missed ngspice between points by up to 17.8% (latch setup, D falling, 0.255 ns on both axes, ``ss_n40C_1v60``).
     - Nine related and eight data transitions.
     - The index study, study-13.
     - Covered.
