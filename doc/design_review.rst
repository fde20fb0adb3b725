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
     - Covered. The characteriser holds a three-state output through 30 kohm (divided by the drive) toward the rail opposite its driven level, at the least load, and measures the disable delay from the enable's 50% point until the output has moved 10% of the swing (``doc/characterisation.rst``). Test char-90 runs ngspice on the kit's ``ebufn_1``: the disable delays lie between 0 and 0.2 ns with the resistor, and the same bench without the resistor stops with "Z did not move 10% of the swing ... so nothing held it toward the other rail". Test char-87 covers a model output that never moves, one held beyond 50% of the swing against its driver and one that moves only after its window. One disable point of ``dulvar_tbufn_1`` is compared with the time at which the driver's current falls to 10% of its on value in ``doc/characterisation.rst``.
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
     - Not in the project yet. Waits until there are more than 500 junctions. The four row cells of this landing give far fewer.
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
