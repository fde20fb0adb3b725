Characterisation
================

Every Liberty figure of the library comes from the project's own ngspice runs on the netlists that ``signoff extract signoff/dulvar.toml`` writes to ``build/extracted/`` (Magic's extraction with wiring capacitance, the netlist that signoff's own checks simulate). The models are ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, and the simulator options are those of the ``[spice]`` table of ``signoff/dulvar.toml``, as in signoff's own runs. ``make lib`` runs ``char/char.tcl`` and writes ``build/lib/dulvar_CORNER.lib`` for every corner of ``signoff/dulvar.limits.toml``. ``make verilog`` writes ``build/verilog/dulvar.v`` from the typical Liberty and each cell's functional body. ``make views`` copies the LEF, the Liberty files and the Verilog to ``lef/``, ``lib/`` and ``verilog/``, where they are committed. ``[[rebuilt]]`` holds the committed views equal to a fresh build.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
   * - ``tt_025C_1v80``
     - tt
     - 1.80 V
     - 25 C
   * - ``ss_100C_1v60``
     - ss
     - 1.60 V
     - 100 C
   * - ``ss_n40C_1v60``
     - ss
     - 1.60 V
     - -40 C

The slow process is characterised at both ends of the temperature range. At 1.60 V some arcs of the slow process are slower cold than hot (temperature inversion), so a figure taken from the slow corner is the worst of the two slow Liberty files.

Conventions
-----------

The Liberty files follow the kit: ns, pF, V, mA and nW, energy in pJ, delay from 50% of the input to 50% of the output, transition from 20% to 80%. Every input edge is a straight ramp whose 20% to 80% time is the table's transition, so the whole ramp lasts the transition over 0.6. No driver waveform is written, so a reader takes the same ramp.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - input transition of delay, transition and energy tables
     - 0.01, 0.04, 0.15, 0.5, 1.5 ns
   * - output load of a drive-1 cell (scaled by the drive)
     - 0.0005, 0.002, 0.009, 0.04, 0.16 pF
   * - transitions of constraint tables (related by constrained) and pulse widths
     - 0.01, 0.5, 1.5 ns

What each cell is characterised for is stated in ``cells/CELL/CELL.arcs.tcl``: its pins, each output's function, the arcs with their sense or edge, the latch's data and enable, its constraints and pulses, and for each input the state in which it is toggled alone. Tap and fill cells are described as physical and get a Liberty cell with area, ``dont_use`` and ``dont_touch``, and no pin. ``char/char.tcl --arcs DIR`` reads the descriptions from ``DIR/CELL/CELL.arcs.tcl`` instead, which is how cells that are not Dulvar's are characterised (the kit cells described in ``tests/cases/char/kit/``).

On the bench VPWR and VGND are the cell's supply and ground, and the body ports VPB and VNB, which the kit's cells have, are tied to them. Any other port that is not a described pin stops the run. Cells that share one netlist file are all placed on the bench with one ``.include``.

A three-state output is described with ``-three_state`` and the one input, or its inverse, that floats it (``-three_state TE_B`` on the read driver), and its function must be one other input or its inverse. It takes a ``three_state_enable`` and a ``three_state_disable`` arc from that input, whose senses follow from the condition, as in the kit: with ``TE_B`` the enable is ``negative_unate`` and the disable ``positive_unate``. A clock gate is described with ``clock_gate -clock CLK -enable GATE -output GCLK``. Its latch is transparent while the clock is low, the output's function is ``CLK&IQ``, and its constraint is taken on the enable against the rising clock (``constraint GATE CLK -edge rising``). It is written as ``clock_gating_integrated_cell : "latch_posedge"`` with a ``latch`` group enabled by ``!(CLK)`` and the pin roles ``clock_gate_clock_pin``, ``clock_gate_enable_pin`` and ``clock_gate_out_pin``.

A latch must have an output whose function is ``IQ``. Setup, hold, pulse width and the stored states of leakage are taken on that output. An edge arc (``rising_edge``, written ``non_unate`` as in the kit) may end on ``IQ`` or ``IQ_N``, and its output edges follow that function: the data rises while the latch is opaque and the opening edge makes ``IQ`` rise and ``IQ_N`` fall, then the same with the data falling. The Verilog writer gives an ``IQ_N`` output the polarity ``-:`` in its edge path.

Methods
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Method
   * - delay and transition
     - one transient per table point with both output edges. A combinational arc holds the other inputs at its ``when``. The latch's GATE-to-Q arc sets D while the latch is opaque, then opens it. The output must cross 20%, 50% and 80% inside its edge's window (from the start of the input ramp to the next edge), or the run stops. The delay is written as measured, and is negative where a strong driver with a slow input crosses 50% before its input does (the kit's ``inv_4`` at 1.5 ns and its least load).
   * - internal energy
     - supply energy over the edge's window (from the start of the input ramp to the next edge), less the settled supply power over the window, and less the load's C V\ :sup:`2` where the output rises. The sum of rise and fall is what the supply gives beyond leakage and the load.
   * - input internal energy
     - the input toggled in its stated state, with no output change: the latch's D while opaque (``when !GATE``) and GATE with D and Q at 0
   * - pin capacitance
     - charge drawn from the pin's source over the edge window divided by VDD, taken in the input's own run at 0.15 ns. Rise and fall are given, and ``capacitance`` is their mean.
   * - leakage
     - power from every source in each input vector and stored state, with ``when``. A state is set in a transient and held for 2 ms, because the feedback stack's middle node sits between two off devices and settles over tens of microseconds. The mean power of the last 0.2 ms is taken, and the run fails unless the 0.2 ms before agrees within 2%. ``cell_leakage_power`` is the mean of the states.
   * - setup of the latch
     - bisection on the time from D's 50% point to the falling GATE's 50% point. A point passes when Q crosses 50% toward the new value, is within 10% of swing of the new rail 2 ns after both ramps end, and its D-to-Q delay is at most 10% above the delay with ample margin (the bracket's passing end plus 2 ns).
   * - hold of the latch
     - bisection on the time from GATE's 50% point to the late D edge. A point passes when Q moves by less than 10% of swing and ends at the stored rail.
   * - minimum pulse width
     - bisection on a high GATE pulse, measured between its 50% points, that writes a value set long before. The rule is the setup rule with the GATE-to-Q delay. The table takes the greater of writing 1 and writing 0. A pulse shorter than its ramps is a triangle with the same 50% points.
   * - three-state enable
     - one run for each output edge. The run starts from the operating point with the driver off and the data at its new value, pulls the output to the other rail through 1 kohm (divided by the drive), lets it go, and enables it at the table's transition and load. Delay, transition and internal energy are taken as for any arc. The cell's inner nodes (the stack's middle nodes) start as they settle with the driver off, which is also where signoff's ``arcs`` check starts them.
   * - three-state disable
     - the output is held through a resistor of 30 kohm (divided by the drive) toward the rail opposite the one it is driven to, at the least load. The delay runs from the enable's 50% point until the output has moved 10% of the swing from the level at which it sat, driven against the resistor, when the enable's ramp began. The table has one row over the enable's transition, as no load is driven, and its transitions are zero, as in the kit. ``cell_fall`` is the output leaving 1 and ``cell_rise`` the output leaving 0. A run whose output does not move within its window, or whose resistor holds it beyond 50% of the swing against its driver, stops with an error.
   * - capacitance of a three-state output
     - the output's driver is turned off and the output is ramped through 1 ohm at 0.15 ns. The charge over VDD, less the load, is the capacitance.
   * - setup and hold of a clock gate
     - bisection on the time between the enable's 50% point and the rising clock's 50% point. The rising clock must pulse the output where the enable's value at the edge is 1 (the new value in setup, the old one in hold), and leave it low where it is 0. A pulse passes when the output is within 10% of swing of VDD 2 ns after both ramps end, with the clock still high, and its clock-to-output delay is at most 10% above the delay with ample margin. An output that must stay low passes while it stays below 10% of swing from the clock edge to that check.

A three-state output's hold is a conductance from the output toward a level, each a waveform of the run, in series with a 0 V source that carries its current. Where a run does not ask for it the conductance is 0 S, so that the hold is no part of the circuit.

A bisection first checks its bracket, which must pass at one end and fail at the other. A bracket that passes or fails at both ends, or is reversed, stops the run with an error. The full brackets are 4 ns wide (setup from -1.5 to 2.5 ns, hold from -2 to 2 ns, pulse from 0 to 4 ns), and 12 halvings reach 1 ps. The passing end is reported.

Each setup and hold table, and each row of pulse widths, is one job that visits its points in order, so that every point follows a neighbour (along the first row of a constraint table, back along the second and forward along the third). The first point takes the full bracket. Every later point starts from a bracket 64 ps either side of the result before it, clipped to the full bracket. Where that bracket passes at both ends, its lower end becomes the passing end and the failing end moves twice as far below the neighbour's result, and the same holds upward where it fails at both ends. The bracket may double six times, to 4.096 ns either side, and a search that still does not bracket, or that reaches the full bracket and still passes or fails at both ends there, stops the run. A point found this way costs 10 runs for setup (the ample-margin run, both ends and 7 halvings) and 9 for hold, plus one run for each doubling, against 15 for a full bracket. The result can differ from a full-bracket search by up to one bisection step where the pass rule is monotonic.

With a slow GATE ramp the transmission gate weakens well before GATE's 50% point, and the D-to-Q delay grows by more than 10% long before the latch stops capturing. The rule therefore gives large setup times at the slowest GATE transitions (about 1 ns at 1.5 ns and tt). They are conservative, and signoff's ``arcs`` check finds the latch working at each setup it samples and disturbed 30% short of it.

Transient step
--------------

The largest time step of each transient follows the edges that it measures. It is 0.2 of the whole ramp of each input edge that sets the figure, 0.1 of the whole ramp of the output edge, and never more than 2.5 ps in delay, transition, energy and capacitance runs, or 10 ps in setup, hold and pulse searches. ngspice's own step control works below that limit. The output edge is known only after a run. A row of a delay table therefore starts from the input alone, and each later load of the row starts from the output edge of the load before it, which only grows with the load. A run whose step was more than 1.25 times the one that its output edge asks for is run again at that step, at most three runs in all. A search takes its output edge from its ample-margin run, which is run again in the same way, and each later point of its table or row starts from that edge. A data edge that comes while the latch is opaque (in the GATE-to-Q arc and the pulse searches) does not set the step, because nothing that is measured depends on it.

Before this rule every run had a fixed limit of 10 ps. An output edge that lasts a few steps is then drawn through a handful of points, and ngspice interpolates the crossings along straight lines between them. The inverter's fall transition at 0.01 ns and 0.5 fF was 9.09 ps with 10 ps steps and 7.60 ps with 0.1 ps steps. A sweep of fixed limits (a one-off script on the extracted netlists at tt, 2026-12-20) showed that the error of a transition follows the step more closely than the length of the edge, because the edges of the latch's inner nodes, which are not measured, are as fast as its output's. With 2.5 ps steps no delay or transition of either cell at 0.04, 0.15 and 0.5 ns was more than 0.10 ps from its value with 0.25 ps steps, while with 5 ps steps the latch's GATE-to-Q rise transition at 0.04 ns and 0.5 fF was 0.38 ps off (1.2% of 30.4 ps). A search compares delays taken at the same step and resolves to one bisection step of 0.98 ps. A whole setup table at tt agreed point by point within that step with 10 ps and with 2.5 ps steps, and took 58% of the time.

The rule is held by a second run of the characteriser with every step ten times finer (``char/char.tcl --finer 10``) on the same netlists, 2026-12-20. ``char/compare.tcl OLD.lib NEW.lib --within 1 0.2`` compares two Liberty files entry by entry and fails when any delay, transition, setup, hold or pulse entry moves by more than the larger of 1% and 0.2 ps. No entry did at any corner. The largest change of each kind:

.. list-table::
   :header-rows: 1

   * - Kind
     - tt_025C_1v80
     - ss_100C_1v60
     - ss_n40C_1v60
   * - delay
     - 0.10 ps (0.06%)
     - 0.11 ps (0.04%)
     - 0.11 ps (0.01%)
   * - transition
     - 0.10 ps (0.60%)
     - 0.17 ps (1.14%)
     - 0.11 ps (0.87%)
   * - setup
     - 1 ps (0.25%)
     - 1 ps (0.17%)
     - 1 ps (0.17%)
   * - hold
     - 1 ps (0.21%)
     - 0
     - 0
   * - minimum pulse width
     - 1 ps (0.31%)
     - 0.98 ps (0.40%)
     - 0
   * - internal energy
     - 0.041 fJ (0.51%)
     - 0.030 fJ (0.20%)
     - 0.048 fJ (0.34%)
   * - pin capacitance
     - 0.0011 fF
     - 0.0011 fF
     - 0.0014 fF
   * - leakage
     - 0
     - 0
     - 0

The largest transition change is the inverter's fall at 0.04 ns and 0.5 fF (14.8 ps). Setup, hold and pulse entries move by one bisection step at most. Energies are reported and not bounded, and the largest share among them is 2.3% (the latch's GATE-to-Q energy with Q rising at 0.01 ns and 0.16 pF, cold). The finer run took 979 s on four workers.

Against the Liberty of the last landing, which had a fixed 10 ps limit, the step rule moved the inverter's fall transition at 0.04 ns and 0.5 fF by 2.46 ps (16%, tt), other transitions by up to 1.5 ps and delays by up to 1.5 ps. Setup moved by up to 8 ps where GATE is slow (tt, GATE at 0.5 ns, D at 0.01 ns), because the D-to-Q delay there rises slowly past its limit and a small change of the delay moves the point where it crosses. Hold moved by up to 3 ps, energies by up to 0.31 fJ, and capacitances by up to 0.0064 fF. The cold corner's minimum pulse at 0.01 ns rose by one bisection step to 0.3008 ns, which the write bench now takes.

Runs and cost
-------------

One ngspice process serves one worker on one bench, which holds one cell at one corner. It loads the corner's models once and runs transients through its interactive pipe: each run changes only the parameters of the input sources and loads that differ from the last run (``alterparam``), then resets and runs. A worker keeps its bench while that bench has jobs, then loads the bench with the most jobs left. Every transient simulates every circuit on its bench, so a bench that held all the cells made each run cost as much as all of them together. With the read driver and the clock gate on the same bench as the latch and the inverter, ``make lib`` took 3246 s of the 3484 s of ``make check`` in a ``.ci/run`` on two cores (commit 5998b71). ``char/char.tcl`` runs as many workers as ``nproc`` gives, each in its own folder (``build/char/CORNER/CELL/wN/``) with a ``.spiceinit`` that sets ``num_threads=1`` and a fixed ``rndseed``. Every limit is a count: 16 points per input waveform, 12 bisection steps, six doublings of a narrow bracket. Any ngspice complaint, a missing measure that the job needs, a garbled measurement line or a job error stops the whole run, and no Liberty file is written.

The slow corner's models print ``Warning: Eta0 = ... is negative`` at every device setup. That exact notice is accepted; any other warning fails the run.

The runs below were made on 2026-12-20 on two cores (``taskset -c 0,1``, two workers), each corner alone with ``char/char.tcl --corner``, on the netlists of the cold-corner landing (commit cb633a1) and with its fixed 10 ps step. The full-bracket counts are from the same characteriser before the narrow brackets. Every corner also has 76 runs of delay, pin and leakage jobs, which the brackets do not change. The times vary by up to 40% between repeated runs on this machine. Two later runs of the same tt job list took 70 s and 66 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs
     - Constraint and pulse runs
     - Same, full brackets
     - Time
   * - ``tt_025C_1v80``
     - 566
     - 490
     - 630
     - 109 s
   * - ``ss_100C_1v60``
     - 594
     - 518
     - 630
     - 114 s
   * - ``ss_n40C_1v60``
     - 622
     - 546
     - 630
     - 112 s

``make lib`` ran all three corners in 325 s for 1782 runs on the same two cores, and in 393 s within ``.ci/run`` on a clean clone with an empty HOME (commit cb633a1), where ``make check`` took 576 s in all. At tt, the full-bracket characteriser took 86 s for 706 runs against 70 s for the new one, run one after the other.

With the step rule of the characteriser-repair landing, ``make lib`` took 524 s for 1785 runs within ``.ci/run`` on a clean clone with an empty HOME on two cores (commit 3a9a277), where ``make check`` took 714 s in all. A later ``.ci/run`` of commit 5fed011, whose characteriser differs only in how it reads its options, took 867 s and 1063 s for the same 1785 runs, so times on this machine can differ by 65% between runs. Against the 393 s of the cold-corner landing, the finer steps took 1.3 to 2.2 times as long, for three more runs.

The read driver and the clock gate bring the runs to 3435 at three corners: 1084 at tt, of which 384 are the clock gate's setup and hold searches and 50 the driver's enable rows. On one bench with the latch and the inverter they took 3246 s within ``.ci/run`` on two cores (commit 5998b71), and ``.ci/run`` took 58 min in all. With one bench for each cell they took 872.8 s, and ``.ci/run`` 18 min 33 s, of which ``make check`` took 1113 s (commit 122b2df, same conditions). The Liberty of the two benches differs by at most 0.001 ps at tt, the last digit that the file keeps (``char/compare.tcl``). The plan's budget for characterisation on two cores is 16 min for the whole library, so these four cells already take most of it.

The narrow brackets moved no entry at tt by more than 0.85 ps against the committed full-bracket Liberty of the last landing (``min_pulse_width`` at 1.5 ns), and none at ``ss_100C_1v60`` by more than 0.88 ps. At ``ss_n40C_1v60`` the setup of a falling D with GATE at 1.5 ns and D at 0.01 ns moved by 2.7 ps (977.5 ps with the full bracket, 974.8 ps from its neighbour). A sweep of that point in 0.5 ps steps (a one-off script on the same netlist, 2026-12-20) shows why. The D-to-Q delay falls by only 0.07 ps for each ps of setup margin as it crosses its limit of 412.0 ps (10% above the ample-margin delay of 374.6 ps), and one point at 976.5 ps lies 0.9 ps above its neighbours, so it fails between passing points. At slow GATE ramps the setup is therefore known to about 10 ps, not to the bisection's 1 ps.

Results
-------

From the ``make lib`` run of 2026-12-20 with the step rule of this landing (``lib/dulvar_CORNER.lib``), at an input transition of 0.01 ns and a load of 0.0005 pF. Setup and hold have both transitions at 0.01 ns.

.. list-table::
   :header-rows: 1

   * - Figure of ``dulvar_latch_1``
     - tt_025C_1v80
     - ss_100C_1v60
     - ss_n40C_1v60
   * - GATE to Q, Q rise
     - 87.7 ps
     - 146.9 ps
     - 143.3 ps
   * - GATE to Q, Q fall
     - 158.3 ps
     - 272.7 ps
     - 325.1 ps
   * - D to Q, rise
     - 98.6 ps
     - 164.7 ps
     - 161.8 ps
   * - D to Q, fall
     - 180.9 ps
     - 302.0 ps
     - 376.0 ps
   * - setup of D to the falling GATE, D rise
     - 86.9 ps
     - 150.4 ps
     - 130.9 ps
   * - setup, D fall
     - 163.1 ps
     - 265.6 ps
     - 339.8 ps
   * - hold, D rise
     - -57.6 ps
     - -95.7 ps
     - -94.7 ps
   * - hold, D fall
     - -122.1 ps
     - -205.1 ps
     - -270.5 ps
   * - minimum GATE pulse writing 1
     - 77.1 ps
     - 134.8 ps
     - 114.3 ps
   * - minimum GATE pulse writing 0
     - 146.5 ps
     - 246.1 ps
     - 300.8 ps

The Liberty's ``min_pulse_width`` is the greater of the two pulses. At GATE transitions of 0.5 ns and 1.5 ns the write of 1 is the longer at the slow corners (0.414 and 0.668 ns at 100 C, 0.483 and 0.905 ns at -40 C). The pulses by written value are from the characteriser's pulse jobs run alone for each value (a one-off script, 2026-12-20).

Every arc in which Q falls is slower at -40 C than at 100 C, by 19% (GATE to Q) to 28% (setup of a falling D), and the write of 0 needs a 22% longer pulse. GATE to Q and D to Q with Q rising are about 2% slower at 100 C, the setup of a rising D is 15% longer there, and the write of 1 is 15% shorter cold at the fastest GATE transition. The inverter shows the same split. Its rise, driven by the pfet, is slower cold (30.1 ps against 24.5 ps), and its fall is slower hot (19.9 ps against 16.9 ps). A hold of a falling D needs 65 ps more at 100 C. At tt the inverter's A to Y delay is 18.7 ps rising and 13.6 ps falling. The latch's internal energy of a write through GATE at tt is 14.9 fJ with Q rising and 19.1 fJ with Q falling.

Pin capacitances at tt are 2.72 fF (inverter A), 1.83 fF (latch D) and 4.03 fF (latch GATE).

The read driver and the clock gate, from the ``make lib`` run of 2026-12-20 that added them, at the same transition and load (disable delays at their least load):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ss_n40C_1v60
   * - ``dulvar_tbufn_1`` A to Z, Z rise
     - 92.0 ps
     - 134.9 ps
     - 151.2 ps
   * - A to Z, Z fall
     - 110.7 ps
     - 170.2 ps
     - 182.7 ps
   * - TE_B to Z enable, Z rise
     - 26.5 ps
     - 35.7 ps
     - 46.5 ps
   * - enable, Z fall
     - 67.6 ps
     - 104.8 ps
     - 119.1 ps
   * - TE_B to Z disable, Z leaving 0
     - 36.9 ps
     - 44.7 ps
     - 39.9 ps
   * - disable, Z leaving 1
     - 13.0 ps
     - 15.6 ps
     - 12.7 ps
   * - ``dulvar_icg_1`` CLK to GCLK, rise
     - 80.2 ps
     - 134.1 ps
     - 125.6 ps
   * - CLK to GCLK, fall
     - 102.2 ps
     - 152.2 ps
     - 180.8 ps
   * - setup of GATE to the rising CLK, GATE rise
     - 181.6 ps
     - 283.2 ps
     - 299.8 ps
   * - setup, GATE fall
     - 188.5 ps
     - 282.2 ps
     - 345.7 ps
   * - hold, GATE rise
     - -58.6 ps
     - -107.4 ps
     - -87.9 ps
   * - hold, GATE fall
     - -141.6 ps
     - -216.8 ps
     - -280.3 ps

Pin capacitances at tt are 1.85 fF (driver A), 2.77 fF (TE_B), 1.35 fF (Z with the driver off), 5.21 fF (clock gate CLK) and 1.69 fF (GATE).

The disable delay of Z leaving 1 falls steeply with a slow TE_B: -716.5 ps at 1.5 ns and tt. The pull-up stack weakens as soon as TE_B starts to rise, and against 30 kohm Z has moved 10% of the swing once the stack has lost about a third of its current, well before TE_B reaches 50%. Z leaving 0 is driven by the nfet stack through the enable inverter and does not show this (35.9 ps at 1.5 ns). The enable delay depends on the charge left on the stack's middle nodes. Taken from their settled state, as here and in signoff's check, Z rises in 36.9 ps at 0.04 ns and 0.5 fF at tt. The same edge after the driver has just driven Z low took 44.4 ps in the characteriser's first bench, which moved the data while Z floated. The Liberty does not cover that slower case.

Latch write bench
-----------------

``benches/latch_write.sp`` writes a 1 and a 0 into ``dulvar_latch_1`` with one GATE pulse each, holds the latch opaque for 20 us with D at the other level after each write, and prints ``q_droop_v``, the largest distance of Q from the written rail during both holds. The pulse is the greater of the two slow Liberty files' minimum pulse widths at their fastest GATE transition, 0.3007813 ns from ``lib/dulvar_ss_n40C_1v60.lib``, with the same 0.01 ns transition. ``char/write_pulse.tcl`` prints both lines of the deck from the committed Liberty, and test char-49 holds the deck to it. signoff's ``spec`` check runs the row ``latch_write`` (at most 0.15 V) at ``tt_025C_1v80`` and ``ss_100C_1v60``, each at -40 C, 25 C and 100 C. ``ss_n40C_1v60`` is the slow process at 1.60 V and -40 C, which the second corner's -40 C point already simulates.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - ``q_droop_v``
     - ``q_droop_v`` with the fault
   * - tt, -40 C
     - 2.4 mV
     - 1.801 V
   * - tt, 25 C
     - 2.1 mV
     - 1.801 V
   * - tt, 100 C
     - 2.2 mV
     - 1.800 V
   * - ss, -40 C
     - 1.9 mV
     - 1.602 V
   * - ss, 25 C
     - 1.6 mV
     - 1.602 V
   * - ss, 100 C
     - 1.7 mV
     - 1.601 V

The figures are from ``signoff sim signoff/dulvar.toml latch_write --corner tt_025C_1v80,ss_100C_1v60 --at temp=-40,25,100`` at the 0.3008 ns pulse on 2026-12-20, for the correct latch and on a copy with ``tests/faults/feedback_phase_swap.patch`` applied. signoff's ``faults`` check catches the patch in ``lvs`` and in ``spec:latch_write``.

The bench first wrote at the minimum pulse of ``ss_100C_1v60`` alone (0.246 ns). There the correct latch did not write a 0 at ss and 25 C or -40 C (``q_droop_v`` 1.611 V and 1.601 V), because the write of 0 needs 0.266 ns at 25 C (``char/char.tcl --limits char/corners/ss_025C_1v60.toml``) and 0.300 ns at -40 C. That is design review finding R15, which the cold corner closes.

Kit cells
---------

The characteriser was run on four kit cells that it had not been written for, ``sky130_fd_sc_hd__inv_4``, ``__nand2_1``, ``__buf_2`` and ``__dlxbp_1``, as extracted by ``signoff extract signoff/dulvar.toml CELL --to build/kit``, with the descriptions in ``tests/cases/char/kit/`` (``char/char.tcl --arcs tests/cases/char/kit --corner tt_025C_1v80 --corner ss_100C_1v60``, 2026-12-20, 1445 runs). signoff's ``liberty``, ``logic`` and ``arcs`` checks judged the result through a one-off configuration of kind models (not in the repository). ``liberty`` passed 32 of 32 items, ``logic`` 10 of 10 and ``arcs`` 249 of 251, including every arc to ``dlxbp_1``'s ``Q_N``. The two misses are the same point of ``inv_4``'s rise at both corners, between the table's points at 1 ns and 98 fF, where the table is 7.2% (tt) and 5.9% (ss) below ngspice. signoff's note reads such a miss as an index that needs more points, and the load index, scaled by the drive, has only 36 and 160 fF on either side of that point. The inverter's fall at 1.5 ns and its least load (2 fF) is -39.2 ps at tt.

The three-state and clock-gate methods were run the same way on the kit's ``sky130_fd_sc_hd__ebufn_1`` and ``__dlclkp_1`` (``tests/cases/char/kit/``, tt and ``ss_100C_1v60``, 1082 runs, 2026-12-20, with the enable bench of this landing). signoff's ``liberty`` passed 20 of 20 items, ``logic`` 4 of 4 and ``arcs`` 87 of 87, through a one-off configuration of kind models (not in the repository). At tt, 0.01 ns and the least load the characteriser gives ``dlclkp_1`` a CLK-to-GCLK rise of 93.2 ps against 89.8 ps in the kit's Liberty. Its setup is longer than the kit's by about 45 ps (146 ps against 101 ps with GATE rising, 171 ps against 127 ps falling), and its holds are within 20 ps of the kit's. The kit's Liberty does not say by which rule its setup was found.

Figures checked a second way
----------------------------

One figure of each kind in ``lib/dulvar_tt_025C_1v80.lib`` was compared once with a hand calculation or a second simulation, in separate Tcl scripts and ngspice decks written for the purpose (one-off runs of 2026-12-19 on the same extracted netlists and models, with gmin at 1e-15 S; the scripts are not in the repository). Each ratio is the Liberty figure over the second way.

.. list-table::
   :header-rows: 1
   :widths: 30 20 30 20

   * - Figure
     - Liberty
     - Second way
     - Ratio
   * - inverter fall delay, 0.01 ns, 0.009 pF
     - 41.5 ps
     - 37.0 ps, 0.69 R C
     - 1.12
   * - inverter rise delay, 0.01 ns, 0.009 pF
     - 66.9 ps
     - 62.9 ps, 0.69 R C
     - 1.06
   * - latch setup, D rising, GATE and D at 0.01 ns
     - 86.9 ps
     - fails at 86 ps, passes from 87 ps (sweep in 1 ps steps)
     - 1.00
   * - inverter A capacitance
     - 2.72 fF
     - 2.39 fF, gate and wiring capacitance
     - 1.14
   * - latch D capacitance
     - 1.82 fF
     - 1.58 fF, gate and wiring capacitance
     - 1.16
   * - latch GATE capacitance
     - 4.03 fF
     - 3.76 fF, gate and wiring capacitance
     - 1.07
   * - latch leakage, D&GATE&Q
     - 0.2321 nW
     - 0.2321 nW, sum of the off devices
     - 1.00
   * - latch leakage, !D&!GATE&Q
     - 0.03894 nW
     - 0.03895 nW, sum of the off devices
     - 1.00
   * - inverter rise plus fall energy, 0.01 ns, 0.0005 pF
     - 5.72 fJ
     - 7.14 fJ, C V\ :sup:`2` of the output node
     - 0.80
   * - latch D-to-Q rise plus fall energy, 0.01 ns, 0.0005 pF
     - 37.8 fJ
     - 40.7 fJ, C V\ :sup:`2` of Q, xb, dn and x
     - 0.93

The delay estimate is t = 0.69 R C, with R the mean of V/I of the driving device alone (nfet 4.79 kohm, pfet 8.14 kohm at VDD) and C the load plus the charge that Y takes over an edge divided by VDD (11.2 fF). The rise is slower than the fall at every table point, as the weaker pfet drives it. The plain capacitance sums count each gate and wiring capacitance once, and the Liberty is 7% to 16% above them because the node each pin drives swings the other way (Miller). A charge calculation of the same edges in the cell gives the Liberty values within 0.2%. Leakage is the sum of each off device's current at its bias in the state, with the feedback stack's middle node free. The energy estimate is the charge that the switching nodes take from VPWR, times VDD. The inverter's Liberty energy is 20% below it because a fast input edge lifts Y to 2.08 V through the gate-drain overlap and the wiring to A, and the turning-off pfet returns that charge to VPWR (the negative fall energy). Second transients of the same arcs agree with the Liberty within 3% (inverter) and 0.1% (latch).

The first comparison of leakage found the Liberty 10% to 72% above the device sums in the latch, and 16 times in the inverter's !A state. The difference was ngspice's default gmin of 1e-12 S across every junction, 3.24 pW a reverse-biased junction at 1.8 V. The characteriser now takes its simulator options from the ``[spice]`` table of ``signoff/dulvar.toml`` (``gmin=1e-15``), so that the Liberty and signoff's re-simulation both hold device leakage only. The ratios above are from the Liberty written after that change. Its delays and transitions moved by at most 0.008 ps, its energies by at most 0.05 fJ, and four constraint entries at tt and two at ss by one bisection step (0.98 ps).

The read driver and the clock gate were checked the same way on 2026-12-20, with one-off Tcl scripts on the characteriser's own bench procedures and the extracted netlists at tt (not in the repository):

.. list-table::
   :header-rows: 1
   :widths: 30 20 30 20

   * - Figure
     - Liberty
     - Second way
     - Ratio
   * - ``dulvar_tbufn_1`` disable, Z leaving 0, TE_B at 0.01 ns
     - 36.9 ps
     - 35.1 ps, the driver's current falling to 10% of its on value
     - 1.05
   * - disable, Z leaving 1, TE_B at 0.01 ns
     - 13.0 ps
     - 6.0 ps, the same
     - 2.17
   * - Z capacitance with the driver off
     - 1.353 fF
     - 1.357 fF, wiring and drain capacitance of Z
     - 1.00
   * - ``dulvar_icg_1`` setup, GATE rising, CLK and GATE at 0.01 ns
     - 181.6 ps
     - fails at 180 ps, passes from 181 ps (sweep in 1 ps steps)
     - 1.00

The driver's current is taken in a second run of the disable bench in which Z is held at the level it was driven to (0.167 V and 1.386 V) through 1 ohm, so that the current through the hold is the driver's current alone (54.4 uA and 46.2 uA when on). A sense source in series with the enable device's drain is no measure of it, because the drain junction carries Z's own current as Z moves. Z leaving 0 agrees. Z leaving 1 moves 10% of the swing 7 ps after the pull-up stack's current has fallen to 10%, a factor of 2.2 on delays of a few picoseconds, and at slower TE_B transitions the two part further (-43.2 ps against 3.2 ps at 0.15 ns, -716.5 ps against -17.5 ps at 1.5 ns) for the reason given under Results. The capacitance sum takes the extracted wiring capacitance of Z (0.383 fF) and, from ngspice operating points of the two enable devices every 0.1 V of Z with the driver off, the mean drain junction capacitance (0.434 fF pfet, 0.311 fF nfet) and gate-drain overlap capacitance (0.069 fF pfet, 0.160 fF nfet). The sweep of the clock gate's setup applies the characteriser's own pass rule at each margin, with the ample-margin delay of 79.1 ps.

Not compared a second way: the two slow libraries, transition tables, the latch's delays and its GATE-to-Q arc, hold, fall setup, pulse width and the GATE pin's energy. signoff's ``arcs`` check re-simulates a sample of each of these at every corner. The second simulations use the same ngspice, models and netlists, so they check the characteriser's benches and measures, not the extraction or the models. At ss the inverter's leakage in state A is 2.706 nW in the Liberty and in a plain ngspice operating point, and 2.823 nW in signoff's own run, which the check accepts.

Tests
-----

``tests/char.test`` covers the measurement code: brackets that pass at both ends, fail at both ends or are reversed, a bracket 1 ps too wide for 12 steps, narrow brackets that miss on either side and are widened, six doublings that reach a threshold and one 1 ps beyond them that fails, a widened bracket that meets the full bracket, whole setup and pulse tables on model latches with their run counts, the capture and hold rules 0.01 ps or 0.1 mV past each limit, the greater pulse width in both orders, ngspice output with a garbled line, a required measure that finds nothing, an ngspice error and a foreign warning, a deck whose netlist is missing, setup and hold found on a model latch and its non-bracketing cases, leakage that has not settled, missing table entries, garbled corner, description and Liberty files, the Verilog writer, and the bench's pulse taken as the greater of two slow libraries in either order, with a missing, garbled or incomplete library failing.

Cases written for cells that Dulvar does not yet have cover a negative delay written as measured, an output that never crosses or crosses after its window, an edge arc to an inverted output on a model of the kit's ``dlxbp_1``, body ports on the bench, and a latch with no true output, an edge arc to a logic output and an edge arc given a sense, which fail. One case runs ngspice on the kit's own ``inv_4`` and ``dlxbp_1`` netlists and finds the inverter's fall at 1.5 ns and its least load negative and every ``Q_N`` delay positive. The step rule is tested at a step 1.25 times the output's share on either side, with a re-run that carries its edge to the next load, and with an output edge that keeps pace with the step and fails after three runs. Cases on exact limits, computed as the rules compute them, hold the capture rule's two limits and the hold rule's two limits, and a bracket that halves onto the resolution, which must stop with three runs. Further cases check that the latch's D is toggled only after GATE has closed, that each leakage state is written with its own condition and value, and that internal power keeps the arc's and the pin's condition. Seven planted faults in ``tests/faults/char_*.patch`` (the job_pin condition negated, leakage collected by the wrong key, an arc's condition dropped from its internal power, the hold rule's swing share divided, either capture limit made strict, and the bisection's early exit made strict) are applied by signoff's ``faults`` check to a copy, each with the one case that must catch it (``tclsh tests/all.tcl -file char.test -match CASE``; cases that a run does not ask for are not counted as skipped). Three-state outputs and clock gates have their own cases: the enable and data levels and senses for an enable that floats the output while high and one that floats it while low (char-82), seven descriptions that must fail (char-83) and five for clock gates (char-91), an enable row that moves the data only while the output floats (char-85, char-85a), disable delays taken by edge through the stated resistor, halved for a drive-2 cell (char-86, char-86a), a disable run that never moves, is held beyond 50% against its driver or moves only after its window (char-87), the output's capacitance with its driver off (char-88), the bench's hold resistors (char-89), the clock gate's stored leakage states (char-92, char-93), setup and hold of a model clock gate for both enable edges and its non-bracketing cases (char-94 to char-95b), and the Liberty and Verilog of both kinds of cell (char-96 to char-98). Test char-90 runs ngspice on the kit's ``ebufn_1`` and requires a disable bench without the resistor to fail.

``char/compare.tcl`` is tested on a library against itself, an entry on each side of each limit, the largest change picked in either order, and libraries in other units or of another shape, which fail.

Verilog
-------

``verilog/dulvar.v`` has each cell's functional body from ``cells/CELL/CELL.v`` with a ``specify`` block from the typical Liberty. Each delay, setup, hold and width is its table's middle entry (0.15 ns and 0.009 pF for delays, 0.5 ns for constraints). Setup and hold are given together in ``$setuphold``, which takes the latch's negative hold times. A three-state path takes six delays in Verilog's order (0 to 1, 1 to 0, 0 to z, z to 1, 1 to z, z to 0), the enable delays for the edges that leave z and the disable delays, from their one-row tables, for those that reach it.
