Characterisation
================

Every Liberty figure of the library comes from the project's own ngspice runs on the netlists that ``signoff extract signoff/dulvar.toml`` writes to ``build/extracted/`` (Magic's extraction with wiring capacitance, the netlist that signoff's own checks simulate). The models are ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, and the simulator options are those of the ``[spice]`` table of ``signoff/dulvar.toml``, as in signoff's own runs, with the tolerances of the step rule added to each run (Transient step). ``make lib`` runs ``char/char.tcl`` and writes ``build/lib/dulvar_CORNER.lib`` for each corner that the Makefile names (``CORNERS``), with the process, VDD and temperature that ``signoff/dulvar.limits.toml`` gives it. The limits also name the fast corner ``ff_n40C_1v95``, which is not characterised yet and stands in ``signoff/pending``. ``make verilog`` writes ``build/verilog/dulvar.v`` from the typical Liberty and each cell's functional body. ``make views`` copies the LEF, the Liberty files and the Verilog to ``lef/``, ``lib/`` and ``verilog/``, where they are committed. ``[[rebuilt]]`` holds the committed views equal to a fresh build.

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
     - 0.01, 0.025, 0.06, 0.15, 0.35, 0.65, 0.95, 1.25, 1.5 ns
   * - output load of a drive-1 cell (scaled by the drive)
     - 0.0005, 0.0009, 0.0016, 0.003, 0.007, 0.017, 0.05, 0.16 pF
   * - transition of the related pin (GATE or CLK) of setup and hold tables, and of pulse widths
     - 0.01, 0.06, 0.15, 0.25, 0.45, 0.55, 0.8, 1.1, 1.5 ns
   * - transition of the constrained pin (D or GATE) of setup and hold tables
     - 0.01, 0.025, 0.15, 0.35, 0.45, 0.65, 0.8, 1.5 ns

Every delay, transition, setup and hold table and every row of pulse widths must agree with ngspice within 5% or 2 ps between its grid points, not only on them, and its index has as many points as that takes (see Tables between grid points). The indices are stated once, in ``char/jobs.tcl``, and the loads follow the drive.

What each cell is characterised for is stated in ``cells/CELL/CELL.arcs.tcl``: its pins, each output's function, the arcs with their sense or edge, the latch's data and enable, its constraints and pulses, and for each input the state in which it is toggled alone. Tap and fill cells are described as physical and get a Liberty cell with area, ``dont_use`` and ``dont_touch``, and no pin. A cell with outputs and no input, the tie cell, is described by its outputs' constant functions (``-function 1`` and ``-function 0``) and gets its leakage alone, one state written as ``cell_leakage_power`` with no ``leakage_power`` group. ``char/char.tcl --arcs DIR`` reads the descriptions from ``DIR/CELL/CELL.arcs.tcl`` instead, which is how cells that are not Dulvar's are characterised (the kit cells described in ``tests/cases/char/kit/``).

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
     - one transient per table point with both output edges. A combinational arc holds the other inputs at its ``when``. The latch's GATE-to-Q arc sets D while the latch is opaque, then opens it. The output must cross 20%, 50% and 80% inside its edge's window (from the start of the input ramp to the next edge), or the run stops, and each crossing is the last one in the window. An output can cross a level more than once as it switches: the read driver's Z at its least load dips to 78% of the swing by charge sharing as the enable opens, comes back and then falls, and a first crossing of 80% put that enable's fall transition at 73 ps against 37 ps one load up. The delay is written as measured, and is negative where a strong driver with a slow input crosses 50% before its input does (the kit's ``inv_4`` at 1.5 ns and its least load).
   * - internal energy
     - supply energy over the edge's window (from the start of the input ramp to the next edge), less the leakage of the state in which the event ends over the window, and, where the output rises, less the load's charge over the swing that the output reached in the window (C times VDD times that swing). The leakage is the supply power of the DC operating point of that state, read from the leakage job's settled run of the same input vector and stored value (below). The sum of rise and fall is what the supply gives beyond leakage and the load.
   * - input internal energy
     - the input toggled in its stated state, with no output change: the latch's D while opaque (``when !GATE``) and GATE with D and Q at 0
   * - pin capacitance
     - charge drawn from the pin's source over the edge window divided by VDD, taken in the input's own run at the middle slew of the index (0.35 ns). Rise and fall are given, and ``capacitance`` is their mean.
   * - leakage
     - power from every source in each input vector and stored state, with ``when``. A state is set in a transient and held for 2 ms, because the feedback stack's middle node sits between two off devices and settles over tens of microseconds. The mean power of the last 0.2 ms is taken, and the run fails unless the 0.2 ms before agrees within 2%. ``cell_leakage_power`` is the mean of the states. The supply's own power in each settled state is kept apart for the energy figures, and a state that an energy needs and the leakage job did not settle stops the run.
   * - setup of the latch
     - bisection on the time from D's 50% point to the falling GATE's 50% point. A point passes when Q crosses 50% toward the new value, is within 10% of swing of the new rail 2 ns after both ramps end, and its D-to-Q delay is at most 10% above the delay with ample margin (the bracket's passing end plus 2 ns).
   * - hold of the latch
     - bisection on the time from GATE's 50% point to the late D edge. A point passes when Q moves by less than 10% of swing and ends at the stored rail.
   * - minimum pulse width
     - bisection on a high GATE pulse, measured between its 50% points, that writes a value set long before. The rule is the setup rule with the GATE-to-Q delay. The table takes the greater of writing 1 and writing 0. A pulse shorter than its ramps is a triangle with the same 50% points.
   * - three-state enable
     - one run for each output edge. The run starts from the operating point with the driver off and the data at its new value, pulls the output to the other rail through 1 kohm (divided by the drive), lets it go, and enables it at the table's transition and load. Delay, transition and internal energy are taken as for any arc. The cell's inner nodes (the stack's middle nodes) start as they settle with the driver off, which is also where signoff's ``arcs`` check starts them.
   * - three-state disable
     - the time from the enable's 50% point until the driver lets go of the output (Disable delay). Two runs at each enable transition: in the first a source holds the output 10% of the swing off the rail it is driven to, through 1 ohm, and in the second at that rail. The driver's current is the first run's current into the hold less the second's, and the delay ends at its last fall below 10% of its value before the enable's ramp. The table has one row over the enable's transition, as no load is driven, and its transitions are zero, as in the kit. ``cell_fall`` is the output leaving 1 and ``cell_rise`` the output leaving 0. A run whose driver carries no current of its own sense before the edge, or still carries 10% or more at the end of its window, stops with an error.
   * - capacitance of a three-state output
     - the output's driver is turned off and the output is ramped through 1 ohm at the middle slew of the index (0.35 ns). The charge over VDD, less the load, is the capacitance.
   * - setup and hold of a clock gate
     - bisection on the time between the enable's 50% point and the rising clock's 50% point. The rising clock must pulse the output where the enable's value at the edge is 1 (the new value in setup, the old one in hold), and leave it low where it is 0. A pulse passes when the output is within 10% of swing of VDD 2 ns after both ramps end, with the clock still high, and its clock-to-output delay is at most 10% above the delay with ample margin. An output that must stay low passes while it stays below 10% of swing from the clock edge to that check.

Every setup, hold and pulse search loads the output with the least load of the index (0.0005 pF).

A three-state output's hold is a conductance from the output toward a level, each a waveform of the run, in series with a 0 V source that carries its current. Where a run does not ask for it the conductance is 0 S, so that the hold is no part of the circuit.

A bisection first checks its bracket, which must pass at one end and fail at the other. A bracket that passes or fails at both ends, or is reversed, stops the run with an error. The full brackets are 4 ns wide (setup from -1.5 to 2.5 ns, hold from -2 to 2 ns, pulse from 0 to 4 ns), and 12 halvings reach 1 ps. The passing end is reported.

Each setup and hold table, and each row of pulse widths, is one job that visits its points in order, so that every point follows a neighbour (along the first row of a constraint table, back along the second, forward along the third and so on). The first point takes the full bracket. Every later point starts from a bracket 64 ps either side of the result before it, clipped to the full bracket. Where that bracket passes at both ends, its lower end becomes the passing end and the failing end moves twice as far below the neighbour's result, and the same holds upward where it fails at both ends. The bracket may double six times, to 4.096 ns either side, and a search that still does not bracket, or that reaches the full bracket and still passes or fails at both ends there, stops the run. A point found this way costs 10 runs for setup (the ample-margin run, both ends and 7 halvings) and 9 for hold, plus one run for each doubling, against 15 for a full bracket. The result can differ from a full-bracket search by up to one bisection step where the pass rule is monotonic.

With a slow GATE ramp the transmission gate weakens well before GATE's 50% point, and the D-to-Q delay grows by more than 10% long before the latch stops capturing. The rule therefore gives large setup times at the slowest GATE transitions (about 1 ns at 1.5 ns and tt). They are conservative, and signoff's ``arcs`` check finds the latch working at each setup it samples and disturbed 30% short of it.

Transient step
--------------

ngspice's own control of the truncation error places the steps of every run. Its default charge tolerance (``chgtol``, 1e-14 C) is larger than the whole charge of a cell node of a few femtofarads, so with the defaults it placed no step on an edge and a run was only as accurate as a bound on its step over the whole run. With tighter tolerances the steps gather on the edges, and the quiet parts of a run take long steps. A table run (delay, transition, energy, pin capacitance and leakage) sets ``trtol=0.3 chgtol=1e-17 reltol=3e-4`` under a bound of 50 ps. A setup, hold or pulse search sets ``trtol=0.7 chgtol=1e-17 reltol=1e-3`` under a bound of 100 ps, because a search only tells pass from fail to one bisection step. A run sends its options with ngspice's ``option`` command where they differ from those of the run before, and both sets name the same options, so that none stays in force from another kind of run. The options are the characteriser's alone. signoff's re-simulation keeps the ``[spice]`` options of ``signoff/dulvar.toml``.

In a probe on the storage latch (a one-off deck at tt, 2026-12-20), a D ramp of 2.5 ns into Q at 0.5 fF took 147 points under a 500 ps bound with ``trtol=1 chgtol=1e-18``, and Q's 20%, 50% and 80% crossings lay within 0.4 ps of a run under a 0.25 ps bound with the default tolerances, which took 32,012 points. Without the charge tolerance the same 500 ps bound gave 39 points and crossings up to 150 ps early.

The rule of commit ce421ce stays in the characteriser as the reference rule: the default tolerances, and a bound of 0.2 of each input ramp that a run measures and 0.1 of its output edge, never above 2.5 ps on a table run or 10 ps on a search, with a run whose output turns out faster than its step allowed run again. ``char/char.tcl --reference N`` runs it with every bound divided by N, as ``--finer N`` did at that commit, and ``--finer N`` divides the bounds of the edge rule.

The rule is held to a reference run at a quarter of the reference rule's bounds (``--reference 4``) at ``tt_025C_1v80`` and ``ss_n40C_1v60``, on the same netlists and index (2026-12-20, 2999 runs in 868 s on four workers). ``char/compare.tcl REF.lib NEW.lib --within 1`` compares two Liberty files entry by entry and fails where any entry moves by more than the larger of 1% and the floor of its kind, stated once in the script: 1 ps for times, 0.1 fJ for energies, 0.01 fF for capacitances and 1 pW for leakage. Searches land on a 1 ps lattice, so a setup, hold or pulse within one bisection step passes. No entry of the characteriser's Liberty was outside at either corner. The largest change of each kind:

.. list-table::
   :header-rows: 1

   * - Kind
     - tt_025C_1v80
     - ss_n40C_1v60
   * - delay
     - 0.46 ps (0.11%)
     - 0.71 ps (0.17%)
   * - transition
     - 1.54 ps (0.33%)
     - 1.73 ps (0.80%)
   * - setup
     - 1 ps (0.17%)
     - 1 ps (0.09%)
   * - hold
     - 1 ps (0.21%)
     - 2 ps (0.26%)
   * - minimum pulse width
     - 1 ps (0.43%)
     - 0
   * - internal energy
     - 0.088 fJ (0.56%)
     - 0.027 fJ (0.50%)
   * - pin capacitance
     - 0.0033 fF
     - 0.0038 fF
   * - leakage
     - 0.003 pW
     - 0.011 pW (0.31%)

The largest transition change is the inverter's at 0.65 ns and 0.05 pF (tt) and 1.25 ns and 0.007 pF (cold), where slow edges are drawn through the fewest points.

ce421ce's own rule, run the same way (``--reference 1``, 2026-12-20, 2999 runs in 506 s on two workers), also held every entry within 1% or its floor at both corners, with no time entry more than 0.26 ps or one bisection step from the reference, so it missed nothing. Its cost, not its accuracy, is what the edge rule repairs.

Tables between grid points
--------------------------

signoff's models check (``signoff/dulvar_models.toml``, kind models, on the committed Liberty and the netlists that ``signoff extract`` writes, at every corner) simulates each delay and slew table at one grid point, at its bends and at one point between grid points, and ``make check`` runs it whole. It samples one interval of each table, of the 56 that a delay table on this index has. Its setup, hold and pulse width items run at one grid point each, where the table is the search itself. Between grid points every table is held by the index study.

``char/index_study.tcl`` simulates the midpoint of every interval of every delay, transition, setup and hold table and every row of pulse widths of every cell at every corner with the characteriser's own benches and searches. It interpolates the written table there bilinearly (a disable table, which has no load axis, linearly at its least load, and a row of pulse widths linearly), and reports each table's largest miss against the 5% or 2 ps that a table must hold. A setup or hold midpoint lies between two transitions of the related pin and two of the constrained pin. A pulse midpoint is the greater of writing 1 and writing 0, as in the table. The study fails where any midpoint is past, or where a Liberty's index is not the characteriser's. It runs outside CI, whenever an index or the step rule changes::

    tclsh char/index_study.tcl --limits signoff/dulvar.limits.toml --config signoff/dulvar.toml \
        --netlists build/extracted --lef build/lef/dulvar.lef --run build/study --lib lib \
        --corner tt_025C_1v80 --corner ss_100C_1v60 --corner ss_n40C_1v60 --out build/study/midpoints.csv \
        dulvar_inv_1 dulvar_inv_2 dulvar_buf_4 dulvar_latch_1 dulvar_tbufn_1 dulvar_icg_1

The index study of 2026-12-21 on the committed Liberty (15,048 runs at three corners, 133 s on eight workers) simulated 6792 midpoints of 129 tables and found none past 5% or 2 ps at any corner. Of these, 1368 midpoints lie in the 27 setup, hold and pulse tables (nine a corner). The tie cell has no table. The disable tables' largest misses are +0.52 ps of 2 ps (Z leaving 1 at 0.105 ns, ``ss_n40C_1v60``) and -1.70 ps of 2.94 ps (Z leaving 0 at 0.25 ns, tt). The largest miss of each corner among the delay, transition and disable tables and among the setup, hold and pulse tables:

.. list-table::
   :header-rows: 1

   * - Corner
     - Table
     - Midpoint
     - Table, ngspice
     - Miss
   * - ``tt_025C_1v80``
     - second inverter A to Y, fall delay
     - 0.5 ns, 67 fF
     - 274.3 ps, 288.2 ps
     - -4.8%
   * - ``tt_025C_1v80``
     - latch setup, D falling
     - GATE 1.3 ns, D 0.4 ns
     - 460.6 ps, 442.0 ps
     - +4.2%
   * - ``ss_100C_1v60``
     - second inverter A to Y, rise delay
     - 0.25 ns, 10 fF
     - 131.9 ps, 137.7 ps
     - -4.2%
   * - ``ss_100C_1v60``
     - clock gate hold, GATE rising
     - CLK 0.35 ns, GATE 0.0175 ns
     - -37.2 ps, -35.7 ps
     - -1.52 ps (2.00 ps allowed)
   * - ``ss_n40C_1v60``
     - clock gate setup, GATE rising
     - CLK 1.3 ns, GATE 0.0175 ns
     - -49.4 ps, -51.9 ps
     - +2.47 ps (+4.8%, 2.60 ps allowed)
   * - ``ss_n40C_1v60``
     - second inverter A to Y, rise transition
     - 0.105 ns, 4.6 fF
     - 48.7 ps, 46.7 ps
     - +2.04 ps (+4.4%, 2.33 ps allowed)

The rows of pulse widths miss by at most 1.8% (-5.74 ps at 0.035 ns, ``ss_n40C_1v60``). Test study-13 searches the latch's setup for a falling D at 0.255 ns on both axes at ``ss_n40C_1v60`` over the full bracket and holds the committed table to it there (427.3 ps in the table against 425.8 ps).

The constraint indices were chosen from a reference run of every setup and hold table and every row of pulse widths of the latch and the clock gate on 17 transitions per axis at the three corners (a one-off script on the characteriser's own jobs, 2026-12-21, 67,074 runs). Candidate indices taken from those 17 transitions were judged with the reference's values at their grid points and a monotone cubic through the reference at their midpoints, and the best candidates of each size were then run as the study runs them. The setup of a falling D into the latch sets the data axis. With a slow GATE it is long at a fast D (0.96 ns at a GATE transition of 1.5 ns and tt), falls steeply as D slows, to 0.41 ns at a D transition of 0.65 ns, and then grows slowly again, so the data index takes steps of 0.1 to 0.2 ns between 0.15 and 0.8 ns. The clock gate's setup and hold of a rising GATE set the related axis, since they cross zero along it, where 2 ps is the whole allowance. Related and data indices of eight and seven transitions held every setup and hold table, but the row of pulse widths on those eight missed by 6.5% at 0.15 ns and tt, where the write of 0 levels off (178 ps at 0.1 ns, 206 ps at 0.15 ns and 207 ps at 0.2 ns in the reference). Nine and eight transitions hold every table, with the rows of pulse widths on the related index. In the estimate, one index of nine transitions for both axes left the worst midpoint at its limit (1.01 of its allowance).

The index of the delay and transition tables was chosen from eleven candidates, each judged by the study's grid and midpoint runs of the delay tables alone at every corner (one-off runs, 2026-12-20). The five-point index of the earlier landings missed by 9.2% between points (the read driver's enable rise at 325 ps and 1.25 fF, tt, found by signoff's models check). A seven-point geometric index (0.01 to 1.5 ns and 0.5 to 160 fF, each step a factor of about 2.5) left 22 midpoints past at tt and ``ss_100C_1v60``, once transitions took the last crossing. Every one lay above 0.65 ns. The read driver's enable rise with a slow TE_B and a small load was the worst, 24% at 1.08 ns and 0.9 fF, because the pull-up's current grows with TE_B's overdrive as TE_B falls, so that Z's delay bends in both axes and crosses zero near 1.2 ns, where 2 ps is the whole allowance. Slews 0.3 ns apart above 0.35 ns left one midpoint past, between 1 and 2 fF, and loads less than a factor of two apart below 3 fF removed it. A load step of more than three at the top (30 to 160 fF) failed the inverter at slow slews, so the loads above 3 fF stay within a factor of 3.2. A first crossing of 80% had put the read driver's enable fall transition at 73 ps at 0.01 ns and 0.5 fF against 41 ps one load up, and its interval missed by 43%, which no index can hold. The last crossing gives 37 ps.

Energy at the largest load
--------------------------

A table point's energy is taken over its edge's window with the leakage of its final state taken off and the load's charge counted over the swing that the output reached (Methods). At the largest load the first edge of a run now settles for 1.5e5 s/F (divided by the drive) before the second edge, 6.9 time constants of a 21 kohm driver, against 5e4 s/F for the window in which an edge is measured. With 5e4 s/F before the second edge as well, the read driver's Z had risen to 96.7% at 0.16 pF at ``ss_n40C_1v60`` when A fell, the supply went on charging it for a while, and that charge fell to the fall's energy, which was then 12% above its value with windows twice as long.

Every energy table was compared with a run whose windows are all twice as long (``char/char.tcl --longer 2``, 2026-12-20, 4491 runs at three corners) by ``char/compare.tcl --within 1 --only energy``. Every entry at the largest load (108 a corner) agreed within 1% or 0.1 fJ at every corner. The largest change there was 0.092 fJ (1.30%, within the floor), the clock gate's CLK to GCLK rise at 0.025 ns at ``ss_100C_1v60``. Away from the largest load two entries moved by more: the read driver's A to Z rise at 0.01 ns and 3 fF by 0.119 fJ (1.19%, tt) and the clock gate's CLK to GCLK rise at 0.01 ns and 50 fF by 0.124 fJ (1.75%, ``ss_100C_1v60``). Both are first edges of their runs, which start from the DC operating point, so they are not the carried charge above. They are noted and not bounded.

The read driver's rise energy at 0.16 pF is now 10.21 fJ at tt, 8.44 fJ at ``ss_100C_1v60`` and 7.55 fJ at ``ss_n40C_1v60`` (against 10.19, 8.42 and 7.52 fJ at 0.05 pF). The Liberty of the last landing gave 6.79 fJ, -7.7 fJ and -37.0 fJ at 0.16 pF, because leakage was read from the last tenth of the window while the output still charged (design review R23 and R25).

Disable delay
-------------

A disabled three-state output keeps its charge, so nothing moves it when its driver turns off, and a disable delay needs a bench that defines when the driver has let go. The earlier bench held the output through 30 kohm toward the other rail and took the delay at a move of 10% of the swing. That figure followed the resistor, not the cell: the resistor pulled Z away from its driven level before TE_B moved, and Z moved 10% while the pull-up was still on, down to -1010.9 ps at a 1.5 ns TE_B transition at ``ss_n40C_1v60`` (design review R21).

The delay now runs from TE_B at 50% until the driver lets go of Z (R26). Each row of the table takes two runs of the same waves. In the first a source holds Z 10% of the swing off the level that the driver drives it to (through 1 ohm, first at 90% of VDD while the driver drives it high, then at 10% while it drives it low). In the second the source holds Z at the driven rail, where the driver carries no current and the current through the hold is what TE_B and its inverse couple into Z. ngspice echoes the hold's current and the time at every point of each run (``echo NAME = $&VECTOR``, times in ps from the start of each edge's window, so that their six printed digits resolve 0.01 ps or better where the current falls). ``::dulvar::char::let_go`` in ``char/measure.tcl`` takes the first run's current less the second's at every time point of either run inside the window, straight between each run's own points. Its value where TE_B's ramp begins is the driver's on current, which must have the driver's sense. The driver has let go at the last fall of that current below 10% of its on value, and it must stay below to the end of the window, or the run stops. The hold moves between the two edges' windows, while the driver is off. Each row costs two runs, 27 more than before at three corners (4518 runs in all). In a ``.ci/run`` of commit a6e6dd8 on a clean clone with an empty HOME on two cores (``taskset -c 0,1``), ``make lib`` took 212.5 s for them and ``make check`` 469 s in all.

The read driver's disable figures in ps, before (held through 30 kohm, commit 4455714's Liberty) and after (the committed Liberty), at every TE_B transition:

.. list-table::
   :header-rows: 1

   * - Corner, edge, figure
     - 0.01 ns
     - 0.025 ns
     - 0.06 ns
     - 0.15 ns
     - 0.35 ns
     - 0.65 ns
     - 0.95 ns
     - 1.25 ns
     - 1.5 ns
   * - ``tt_025C_1v80``, Z leaving 1, resistor
     - 13.0
     - 10.6
     - -2.6
     - -43.2
     - -140.8
     - -290.4
     - -440.6
     - -591.3
     - -716.8
   * - ``tt_025C_1v80``, Z leaving 1, driver
     - -3.2
     - -4.3
     - -4.2
     - 0.7
     - 13.8
     - 33.9
     - 54.2
     - 74.5
     - 91.6
   * - ``tt_025C_1v80``, Z leaving 0, resistor
     - 36.9
     - 41.6
     - 48.5
     - 56.9
     - 64.6
     - 64.0
     - 56.9
     - 46.3
     - 35.7
   * - ``tt_025C_1v80``, Z leaving 0, driver
     - 19.2
     - 24.5
     - 35.3
     - 49.9
     - 64.4
     - 71.7
     - 71.6
     - 67.6
     - 62.4
   * - ``ss_100C_1v60``, Z leaving 1, resistor
     - 15.6
     - 13.3
     - -2.3
     - -47.6
     - -155.9
     - -323.4
     - -492.2
     - -661.1
     - -802.6
   * - ``ss_100C_1v60``, Z leaving 1, driver
     - -3.8
     - -4.8
     - -3.6
     - 5.1
     - 28.2
     - 63.2
     - 98.3
     - 134.3
     - 163.4
   * - ``ss_100C_1v60``, Z leaving 0, resistor
     - 44.8
     - 50.8
     - 62.8
     - 82.2
     - 110.0
     - 134.6
     - 150.5
     - 161.5
     - 168.3
   * - ``ss_100C_1v60``, Z leaving 0, driver
     - 29.0
     - 35.1
     - 50.0
     - 79.2
     - 120.5
     - 162.1
     - 192.9
     - 217.8
     - 235.6
   * - ``ss_n40C_1v60``, Z leaving 1, resistor
     - 12.7
     - 8.6
     - -14.9
     - -72.2
     - -206.2
     - -413.6
     - -623.7
     - -834.8
     - -1010.9
   * - ``ss_n40C_1v60``, Z leaving 1, driver
     - -5.9
     - -12.0
     - -21.9
     - -42.5
     - -83.6
     - -143.9
     - -204.3
     - -266.0
     - -315.8
   * - ``ss_n40C_1v60``, Z leaving 0, resistor
     - 39.9
     - 46.7
     - 60.2
     - 84.4
     - 127.0
     - 175.2
     - 213.8
     - 246.6
     - 270.9
   * - ``ss_n40C_1v60``, Z leaving 0, driver
     - 22.9
     - 29.9
     - 46.2
     - 77.9
     - 128.5
     - 186.7
     - 234.6
     - 276.4
     - 307.9

The figure as a property of the cell is held by two tests on the read driver's extracted netlist at every transition of the index (``tests/char.test``, which needs ``make extract`` first). The first doubles the held share to 20% at tt and at both slow corners, and each figure must move by less than 5% of the input ramp or 2 ps (char-90a to char-90c). At transitions of 0.15 ns and more every figure passes. The largest movement is 72.0 ps of 125 ps allowed (Z leaving 1 at 1.5 ns, ``ss_100C_1v60``): with a slow TE_B the enable pfet lets go below its threshold, where its current depends on the voltage across it. Seven figures at 0.01 to 0.06 ns move past the bound, the largest by 3.45 ps of 2.08 ps allowed (Z leaving 1 at 0.025 ns, ``ss_100C_1v60``): at tt Z leaving 1 by 3.01 ps of 2.08 ps at 0.025 ns; at ``ss_100C_1v60`` Z leaving 0 by 2.27 ps of 2.00 ps at 0.01 ns and 2.24 ps of 2.08 ps at 0.025 ns, and Z leaving 1 by 3.45 ps of 2.08 ps at 0.025 ns and 5.34 ps of 5.00 ps at 0.06 ns; at ``ss_n40C_1v60`` Z leaving 1 by 3.05 ps of 2.08 ps at 0.025 ns and 5.10 ps of 5.00 ps at 0.06 ns. The three cases are listed misses in ``signoff/pending``.

The second test compares Z leaving 1 with a hand estimate: the driver lets go as TE_B, a straight ramp, reaches the enable pfet's source less its threshold, both read from an ngspice operating point of the held bench before the edge (at tt the pfet's threshold is 0.757 V and its source, the stack's middle node, sits at 1.714 V, so TE_B crosses at 53.1% of its swing). At the fastest transition, 0.01 ns at tt, the figure is -3.24 ps against an estimate of +0.52 ps, outside the factor of 1.5 that the plan sets (char-90d, a listed miss). At the slowest transition, 1.5 ns, the figure is 1.17 times the estimate at tt (91.6 ps against 78.2 ps), 1.20 times at ``ss_100C_1v60`` (163.4 ps against 136.5 ps) and 0.91 times at ``ss_n40C_1v60`` (-315.8 ps against -345.3 ps), where the pfet's threshold is 0.946 V and its source 1.525 V (char-90e).

The fast transitions miss because the run held at the rail does not carry the held run's coupling. A one-off script on the characteriser's own disable job, with the channel current of each enable device added to every run (BSIM4's drain current of the device, which carries none of its charging current; 2026-12-20 on the netlist and characteriser of this landing, not in the repository), gives the second way. For Z leaving 0 the nfet's own current falls below 10% 2.0 to 3.7 ps after the figure at every transition and corner. For Z leaving 1 the figure is 5.4 to 15.8 ps earlier than the pfet's own current at every transition and corner. At 0.01 ns and tt the pfet's current falls below 10% at 10.6 ps into TE_B's ramp (+2.3 ps from its 50% point), while the two runs' difference does so at 5.1 ps and then swings to -21 uA. In the run held at the rail the pfet's source is at VDD, so it turns off at a higher TE_B, and the charge that TE_B couples into the stack's middle node flows through the pfet's channel into Z (19.7 uA at 4.5 ps into the ramp). The difference of the two runs therefore holds part of each run's coupling, which is as large as the driver's own current at the fastest transitions. The figure is that of the method the plan sets; it is not replaced by the channel current, which needs the enable device's name in each netlist.

Runs and cost
-------------

One ngspice process serves one worker on one bench, which holds one cell at one corner, and runs transients through its interactive pipe. The deck carries the one section of the model library that the corner names (``.lib sky130.lib.spice tt`` made ngspice read the includes of every section of the library, 8 to 9 s, against 0.5 s for the section alone. A probe of the inverter at tt gave the same delay and operating-point current to the last printed digit both ways). Each run sets only the sources and loads that differ from the last run with ``alter``, which needs no ``reset``: a reset rebuilds the circuit and took 70 ms a run on the latch's bench, as much as a short transient. Each run ends with ``destroy all``, because a process of the earlier characteriser kept every run's vectors and grew to 350 MB. A worker keeps its bench while it has jobs, then takes the bench with the most jobs left. ``char/char.tcl`` runs as many workers as ``nproc`` gives, each in its own folder (``build/char/CORNER/CELL/wN/``) with a ``.spiceinit`` that sets ``num_threads=1``, a fixed ``rndseed`` and the kit's ``ngbehavior=hsa`` and ``ng_nomodcheck``. Every limit is a count: 12 bisection steps, six doublings of a narrow bracket, three runs of a transient stuck a rounding error short of its stop (each half a step longer). Any other ngspice complaint, a missing measure that the job needs, a garbled measurement line or a job error stops the whole run, and no Liberty file is written. The Liberty of two and of six workers was the same to the last digit, so the order in which workers take jobs does not show.

The slow corner's models print ``Warning: Eta0 = ... is negative`` at every device setup. That exact notice is accepted; any other warning fails the run.

Every run is written to ``build/char/profile.csv`` (corner, cell, job kind, input slew, time points and seconds), and ``char/profile.tcl`` sums it by corner and kind, or with ``--by slew`` by slew too. ``make lib`` writes the summary to ``build/log/char_profile.txt``. The profile before is commit ce421ce's characteriser with the same record added and nothing else changed, run on two cores (``taskset -c 0,1``) on 2026-12-20 while other runs used the other cores (734.1 s). The profile after is the characteriser of commit 4455714 on the same two cores with the machine otherwise idle (191.1 s); the disable bench of the next landing adds one run to each disable row (Disable delay). Seconds are summed over both workers.

.. list-table::
   :header-rows: 1

   * - Job kind
     - Runs before
     - Points before
     - Seconds before
     - Runs after
     - Points after
     - Seconds after
   * - delay and transition tables
     - 377
     - 1,960,212
     - 273.7
     - 1080
     - 752,238
     - 149.8
   * - three-state enable
     - 150
     - 470,790
     - 48.6
     - 432
     - 144,461
     - 27.0
   * - three-state disable
     - 15
     - 77,583
     - 8.0
     - 27
     - 23,310
     - 3.4
   * - input pins
     - 81
     - 266,784
     - 66.4
     - 141
     - 60,480
     - 14.9
   * - three-state output capacitance
     - 3
     - 8,529
     - 1.4
     - 3
     - 772
     - 0.1
   * - leakage
     - 54
     - 23,506
     - 22.3
     - 54
     - 29,160
     - 4.9
   * - setup
     - 1294
     - 1,333,514
     - 374.2
     - 1293
     - 243,955
     - 80.2
   * - hold
     - 1225
     - 1,178,576
     - 474.9
     - 1225
     - 212,045
     - 72.5
   * - pulse width
     - 236
     - 271,667
     - 69.9
     - 236
     - 72,324
     - 19.7
   * - model loads
     - 16
     - 
     - 126.3
     - 16
     - 
     - 7.3
   * - all
     - 3451
     - 5,591,161
     - 1465.6
     - 4507
     - 1,538,745
     - 379.7

By corner the time before was 381 s at tt, 455 s at ``ss_100C_1v60`` and 504 s at ``ss_n40C_1v60``, and after 115, 126 and 132 s. By input slew the table jobs before took 72.7, 72.2, 77.5, 78.6 and 97.1 s at 0.01, 0.04, 0.15, 0.5 and 1.5 ns, the slowest slew the dearest because the fixed 2.5 ps bound drew its long ramps through the most points. After, every one of the nine slews takes 20.6 to 22.6 s. The searches took 337.6, 266.7 and 314.7 s at related slews of 0.01, 0.5 and 1.5 ns before, and 64.4, 52.5 and 55.5 s after. A table run now takes 696 points on average against 5,200, and a search run 192 against 1,010.

The two characterisers were run one after the other on the same two cores, each with ``nproc`` at 2 and the machine otherwise idle, on the netlists of this landing (2026-12-20). The committed characteriser took 191.1 s and ce421ce, run straight after it, 934.2 s, a ratio of 0.20. Two earlier runs of ce421ce on the same cores took 1100.4 s and 1072.4 s, so its time varies by 18% on this machine and the ratio lies between 0.17 and 0.20. The repair runs 4491 transients against 3435, at 0.043 s of wall time a run on two workers against 0.27 to 0.32 s. The per-run figure of the plan's budget (0.037 s) assumed the earlier mix of runs, in which searches, the cheapest runs, were most of the count, and the finer index adds table runs, the dearest. An earlier pair of the two, with a characteriser that differed only in the first edge's settling at the largest load, took 234.7 s and 1072.4 s (0.22). In a ``.ci/run`` of commit b0c9877 on a clean clone with an empty HOME on two cores (``taskset -c 0,1``), ``make lib`` took 222.6 s for the same 4491 runs and ``make check`` 470 s in all.

Runs a corner by cell, from the characteriser run of 2026-12-21 that wrote the committed Liberty (19,671 runs at three corners):

.. list-table::
   :header-rows: 1

   * - Cell
     - Kind
     - Runs a corner
   * - ``dulvar_inv_1``, ``dulvar_inv_2``, ``dulvar_buf_4``
     - combinational, one input
     - 75
   * - ``dulvar_tie_1``
     - constant outputs, leakage only
     - 1
   * - ``dulvar_tbufn_1``
     - three-state
     - 249
   * - ``dulvar_icg_1``
     - clock gate
     - 2852 to 2970
   * - ``dulvar_latch_1``
     - latch
     - 3156 to 3228

The searches differ between corners by the doublings of their narrow brackets. A setup or hold table of nine by eight transitions has 72 points, at 10.0 runs a setup point and 9.5 a hold point in this run, so the setup and hold tables take 17,454 of the 19,671 runs, against 2,518 on the three-point tables before. The plan's eleven simulated cells add two two-input gates at about 150 runs, the flop and the datapath latch at about 3,200 like the latch, and the mux latch, whose second constrained input doubles its tables, at about 6,000. That is about 19,000 runs a corner and 77,000 at four corners, with about 2,600 more for the kit calibration.

In a ``.ci/run`` of commit 1209622 on a clean clone with an empty HOME on two cores (``taskset -c 0,1``), ``make lib`` took 534.6 s for the 19,671 runs (0.027 s of wall time a run), against 14 min for this stage in the plan's budget, ``make check`` 833 s and the whole run 13 min 53 s. At that rate the 80,000 runs of the plan's library take about 36 min against the 15 min of the plan's two characterisation lines, so the landings that add those cells or the fast corner must make the searches cheaper or split the stage.

Results
-------

From the committed Liberty (``lib/dulvar_CORNER.lib``, written by the characteriser run of 2026-12-21), at an input transition of 0.01 ns and a load of 0.0005 pF. Setup and hold have both transitions at 0.01 ns.

.. list-table::
   :header-rows: 1

   * - Figure of ``dulvar_latch_1``
     - tt_025C_1v80
     - ss_100C_1v60
     - ss_n40C_1v60
   * - GATE to Q, Q rise
     - 87.7 ps
     - 146.9 ps
     - 143.4 ps
   * - GATE to Q, Q fall
     - 158.3 ps
     - 272.8 ps
     - 325.2 ps
   * - D to Q, rise
     - 98.7 ps
     - 164.7 ps
     - 161.9 ps
   * - D to Q, fall
     - 181.0 ps
     - 302.0 ps
     - 376.1 ps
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
     - 247.1 ps
     - 300.8 ps

The Liberty's ``min_pulse_width`` is the greater of the two pulses. The write of 0 is the longer at GATE transitions up to 0.25 ns at every corner, and the write of 1 from 0.35 ns, except above 0.8 ns at tt and above 1.1 ns at ``ss_100C_1v60``, where the write of 0 is the longer again (0.318 against 0.290 ns and 0.681 against 0.668 ns at 1.5 ns). At ``ss_n40C_1v60`` and 1.5 ns the write of 1 needs 0.905 ns and the write of 0 0.821 ns. The pulses by written value are from the reference run of every row of pulse widths on 17 transitions (Tables between grid points).

Every arc in which Q falls is slower at -40 C than at 100 C, by 19% (GATE to Q) to 28% (setup of a falling D), and the write of 0 needs a 22% longer pulse. GATE to Q and D to Q with Q rising are about 2% slower at 100 C, the setup of a rising D is 15% longer there, and the write of 1 is 15% shorter cold at the fastest GATE transition. The inverter shows the same split. Its rise, driven by the pfet, is slower cold (30.1 ps against 24.6 ps), and its fall is slower hot (20.0 ps against 16.9 ps). A hold of a falling D needs 65 ps more at 100 C. At tt the inverter's A to Y delay is 18.7 ps rising and 13.7 ps falling. The latch's internal energy of a write through GATE at tt is 14.9 fJ with Q rising and 19.1 fJ with Q falling.

Pin capacitances at tt are 2.72 fF (inverter A), 1.83 fF (latch D) and 4.03 fF (latch GATE).

The read driver and the clock gate, from the same run, at the same transition and load (disable delays, which drive no load, from the run of this landing that wrote the committed Liberty; every other figure of the run before it is unchanged to the last digit):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ss_n40C_1v60
   * - ``dulvar_tbufn_1`` A to Z, Z rise
     - 92.1 ps
     - 135.3 ps
     - 151.4 ps
   * - A to Z, Z fall
     - 110.8 ps
     - 170.4 ps
     - 182.8 ps
   * - TE_B to Z enable, Z rise
     - 26.6 ps
     - 35.8 ps
     - 46.6 ps
   * - enable, Z fall
     - 67.7 ps
     - 104.8 ps
     - 119.2 ps
   * - TE_B to Z disable, Z leaving 0
     - 19.2 ps
     - 29.0 ps
     - 22.9 ps
   * - disable, Z leaving 1
     - -3.2 ps
     - -3.8 ps
     - -5.9 ps
   * - ``dulvar_icg_1`` CLK to GCLK, rise
     - 80.3 ps
     - 134.3 ps
     - 125.7 ps
   * - CLK to GCLK, fall
     - 102.3 ps
     - 152.3 ps
     - 180.9 ps
   * - setup of GATE to the rising CLK, GATE rise
     - 181.6 ps
     - 284.2 ps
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
     - -215.8 ps
     - -280.3 ps

Pin capacitances at tt are 1.85 fF (driver A), 2.77 fF (TE_B), 1.35 fF (Z with the driver off), 5.21 fF (clock gate CLK) and 1.69 fF (GATE).

The disable delay of Z leaving 1 rises with a slow TE_B at tt and ``ss_100C_1v60`` (91.6 ps and 163.4 ps at 1.5 ns) and falls at ``ss_n40C_1v60`` (-315.8 ps), where the enable pfet's threshold is 0.95 V of a 1.60 V supply and the pfet lets go with TE_B at 36% of its swing (Disable delay). Z leaving 0 is driven by the nfet stack through the enable inverter (62.4 ps at 1.5 ns and tt). The enable delay depends on the charge left on the stack's middle nodes. Taken from their settled state, as here and in signoff's check, Z rises in 31.6 ps at 0.025 ns and 0.5 fF at tt. The same edge at 0.04 ns after the driver had just driven Z low took 44.4 ps in the characteriser's first bench, which moved the data while Z floated, against 36.9 ps from the settled state. The Liberty does not cover that slower case.

The second inverter, the buffer and the tie cell, from the run of their landing that wrote the committed Liberty, at an input transition of 0.01 ns:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ss_n40C_1v60
   * - ``dulvar_inv_2`` A to Y, rise and fall, 0.5 fF
     - 14.4, 11.1 ps
     - 18.7, 15.8 ps
     - 22.8, 13.7 ps
   * - ``dulvar_inv_2`` A to Y, rise and fall, 20 fF
     - 70.5, 43.5 ps
     - 89.9, 65.0 ps
     - 114.6, 53.8 ps
   * - ``dulvar_buf_4`` A to X, rise and fall, 0.5 fF
     - 66.1, 92.0 ps
     - 97.0, 128.3 ps
     - 92.6, 153.3 ps
   * - ``dulvar_buf_4`` A to X, rise and fall, 20 fF
     - 99.8, 124.2 ps
     - 143.4, 173.5 ps
     - 143.7, 194.3 ps
   * - A capacitance, inverter and buffer
     - 5.12, 2.72 fF
     - 5.03, 2.68 fF
     - 4.76, 2.54 fF
   * - leakage, inverter, buffer and tie cell
     - 0.505, 1.26, 1.0e-7 nW
     - 2.83, 7.07, 9.6e-8 nW
     - 0.00035, 0.00088, 1.1e-7 nW

Figures at 20 fF are read from the tables between grid points. The tie cell's outputs carry no DC current, since each output device's other terminal is a rail and each gate node feeds only a gate, so its leakage is at the simulator's floor, about 1e-7 nW against 0.5 nW for the inverter at tt. It has no table: signoff's ``logic`` check judges HI and LO at their rails at every corner directly, so the cell needs no stated bench in its place. ``benches/tie_start.tcl`` holds the tie to one state: it starts HI at 0 and LO at VDD, with the inner nodes first at 0 and then at VDD, and both outputs must be within 10% of their rails after 20 ns at every corner (test tie-1, on the extracted netlist). From the worst start (nl at VDD, nh at 0) the outputs reach 90% and 10% of the swing in 0.07 ns at tt and 2.3 ns (HI) and 4.5 ns (LO) at ``ss_n40C_1v60``, where the diode-connected nfet pulls nl under its threshold only by subthreshold current (one-off decks, 2026-12-20). A first tie of two devices whose outputs held each other's device on kept the wrong start through every probe at tt and ss, -40, 25 and 100 C (the longest simulated 3 ms, at ss and 100 C), and test tie-2 holds the bench to failing that form.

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

One figure of each kind in ``lib/dulvar_tt_025C_1v80.lib`` of the earlier landings (on the five-point index, with the earlier step rule and energies) was compared once with a hand calculation or a second simulation, in separate Tcl scripts and ngspice decks written for the purpose (one-off runs of 2026-12-19 on the same extracted netlists and models, with gmin at 1e-15 S; the scripts are not in the repository). Each ratio is the Liberty figure over the second way.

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
   * - ``dulvar_tbufn_1`` disable, Z leaving 0, TE_B at 0.01 ns (Liberty of this landing)
     - 19.2 ps
     - 21.1 ps, the enable nfet's own current falling to 10% (Disable delay)
     - 0.91
   * - disable, Z leaving 1, TE_B at 0.01 ns (Liberty of this landing)
     - -3.2 ps
     - +2.3 ps, the enable pfet's own current; +0.5 ps, the hand estimate of char-90d
     - no ratio; a listed miss (Disable delay)
   * - disable, Z leaving 1, TE_B at 1.5 ns (Liberty of this landing)
     - 91.6 ps
     - 102.7 ps, the enable pfet's own current; 78.2 ps, the hand estimate of char-90e
     - 0.89; 1.17
   * - Z capacitance with the driver off
     - 1.353 fF
     - 1.357 fF, wiring and drain capacitance of Z
     - 1.00
   * - ``dulvar_icg_1`` setup, GATE rising, CLK and GATE at 0.01 ns
     - 181.6 ps
     - fails at 180 ps, passes from 181 ps (sweep in 1 ps steps)
     - 1.00

The disable rows compare the Liberty of this landing, whose disable bench is described under Disable delay, with the enable devices' own channel currents and the hand estimate of that section (the earlier bench, which held Z through 30 kohm, gave 36.9 ps and 13.0 ps at 0.01 ns, and -716.8 ps for Z leaving 1 at 1.5 ns). The capacitance sum takes the extracted wiring capacitance of Z (0.383 fF) and, from ngspice operating points of the two enable devices every 0.1 V of Z with the driver off, the mean drain junction capacitance (0.434 fF pfet, 0.311 fF nfet) and gate-drain overlap capacitance (0.069 fF pfet, 0.160 fF nfet). The sweep of the clock gate's setup applies the characteriser's own pass rule at each margin, with the ample-margin delay of 79.1 ps.

The repair of this landing moved the delays, transitions and constraints at the grid points that both indexes share by at most 8 ps (0.3%, the read driver's A to Z rise at 0.01 ns and 0.16 pF at ``ss_100C_1v60``) and one or two bisection steps, and the capacitances by at most 0.0032 fF, except the read driver's enable fall transition at 0.01 ns and 0.5 fF, which the last crossing took from 73.2 to 37.2 ps (tt), so these comparisons stand for the committed Liberty. Its energies changed where the old leakage term was wrong (Energy at the largest load), and the doubled-window comparison is their second simulation. Its leakage moved by up to 4.0% (the clock gate with CLK and GATE low at ``ss_100C_1v60``, 2.905 nW to 3.022 nW), where the old 2 ms run had not settled under the default tolerances. A plain ngspice operating point of that state gives 3.022 nW.

Not compared a second way: the two slow libraries, transition tables, the latch's delays and its GATE-to-Q arc, hold, fall setup, pulse width and the GATE pin's energy. signoff's ``arcs`` check re-simulates a sample of each of these at every corner. The second simulations use the same ngspice, models and netlists, so they check the characteriser's benches and measures, not the extraction or the models. At ss the inverter's leakage in state A is 2.706 nW in the Liberty and in a plain ngspice operating point, and 2.823 nW in signoff's own run, which the check accepts.

Tests
-----

``tests/char.test`` covers the measurement code: brackets that pass at both ends, fail at both ends or are reversed, a bracket 1 ps too wide for 12 steps, narrow brackets that miss on either side and are widened, six doublings that reach a threshold and one 1 ps beyond them that fails, a widened bracket that meets the full bracket, whole setup and pulse tables on model latches with their run counts, the capture and hold rules 0.01 ps or 0.1 mV past each limit, the greater pulse width in both orders, ngspice output with a garbled line, a required measure that finds nothing, an ngspice error and a foreign warning, a deck whose netlist is missing, setup and hold found on a model latch and its non-bracketing cases, leakage that has not settled, missing table entries, garbled corner, description and Liberty files, the Verilog writer, and the bench's pulse taken as the greater of two slow libraries in either order, with a missing, garbled or incomplete library failing.

Cases written for cells that Dulvar does not yet have cover a negative delay written as measured, an output that never crosses or crosses after its window, an edge arc to an inverted output on a model of the kit's ``dlxbp_1``, body ports on the bench, and a latch with no true output, an edge arc to a logic output and an edge arc given a sense, which fail. One case runs ngspice on the kit's own ``inv_4`` and ``dlxbp_1`` netlists and finds the inverter's fall at 1.5 ns and its least load negative and every ``Q_N`` delay positive. The step rule is tested at a step 1.25 times the output's share on either side, with a re-run that carries its edge to the next load, and with an output edge that keeps pace with the step and fails after three runs. Cases on exact limits, computed as the rules compute them, hold the capture rule's two limits and the hold rule's two limits, and a bracket that halves onto the resolution, which must stop with three runs. Further cases check that the latch's D is toggled only after GATE has closed, that each leakage state is written with its own condition and value, and that internal power keeps the arc's and the pin's condition. Eleven planted faults, ten in ``tests/faults/char_*.patch`` and one in ``tests/faults/study_least_miss.patch`` (the job_pin condition negated, leakage collected by the wrong key, an arc's condition dropped from its internal power, the hold rule's swing share divided, either capture limit made strict, the bisection's early exit made strict, the disable edges swapped, the first fall of the driver's current taken for the last, the load's charge taken over the whole swing, and the study's largest miss taken as the least) are applied by signoff's ``faults`` check to a copy, each with the one case that must catch it (``tclsh tests/all.tcl -file char.test -match CASE``; cases that a run does not ask for are not counted as skipped). Three-state outputs and clock gates have their own cases: the enable and data levels and senses for an enable that floats the output while high and one that floats it while low (char-82), seven descriptions that must fail (char-83) and five for clock gates (char-91), an enable row that moves the data only while the output floats (char-85, char-85a), disable delays taken by edge where a model driver's current falls below 10%, with a coupling current in both runs that alone would cross 10% twice (char-86, char-86c), the disable bench's two runs, their hold levels and the hold moving only between the windows, for an enable of either level (char-86a, char-86b), a model driver that never lets go, one left at 10.1% and one at 9.9% of its current, and drivers with no current or the wrong sense (char-87, char-87a), the let-go rule on waves with two falls in either order, a rail current taken off at every point of either run, and garbled, short and out-of-window waves (char-87b to char-87d), the output's capacitance with its driver off (char-88), the bench's hold (char-89), the clock gate's stored leakage states (char-92, char-93), setup and hold of a model clock gate for both enable edges and its non-bracketing cases (char-94 to char-95b), and the Liberty and Verilog of both kinds of cell (char-96 to char-98). Test char-90 runs ngspice on the kit's ``ebufn_1`` at its slowest enable transition and requires a bench without the hold to fail, because its driver then carries no current. The read driver's doubling test and hand estimate (char-90a to char-90e) are described under Disable delay.

Cases written for faults that a random draw of single changes let through the earlier suite: the characteriser run whole on three workers to a written Liberty with status 0, every worker's folder present (char-23e, on the two-device inverter of ``tests/cases/char/run/``), a run with a failing job that ends with status 1 and writes no Liberty (char-23f, on an inverter whose output is held low), an unknown option that ends with status 2 and the usage (char-23g), a worker whose error escapes its jobs, planted by ``tests/cases/char/run/worker_error.patch`` in a copy of ``char/``, which the background error handler ends with status 1 (char-23h), status 1 for a missing netlist and a cell with no LEF macro (char-23, char-23b), the latch's opening-edge runs moving D and GATE a settling time apart at a slow and the fast transition (char-66c), setup and hold runs that start with GATE at VDD (char-36a), the slow corner's Eta0 notice with a trailing blank or carriage return (char-18a), Liberty line numbers in a file that starts with a newline and a top group that is not a library (char-45a), and a zero met1 or met2 pitch in the pin-access template (``tests/pin_access.test``, pin_access-19a). The corner, option, description and Liberty reader cases match the message each expects (char-28, char-28b, char-30, char-45). ngspice's waves are read by char-18b (a wave line, a garbled value, an empty and a missing wave) and char-18c (a run echoed whole).

``tests/char.test`` is written on the five-point index that its cases were first written for, and sets it at its start. The step rule is tested under both rules: the reference rule's shares, re-runs and bounds (char-64 to char-65b, char-85) and the edge rule's one bound for each kind of run, its divisor and its simulator options (char-64b), which name the same options for a table run and a search run so that none is left behind in a process (char-64f). Energy cases take the load's charge over the swing reached and only on a rise (char-12), take off the DC supply power of the state that an event ends in and fail on a state without one (char-12a), and run a model output that is still moving when its window closes, whose energies must equal those of a window twice as long at every load (char-12b). One case runs ngspice on an output that dips through 80% before it falls and requires the table's crossing to be the edge's (char-41b). Others cover a run stuck a rounding error short of its stop, which is run again half a step longer at most three times, and one stuck elsewhere, which is not (char-41c, char-41d), a deck that carries one section of a model library, with a missing library, an absent section, a line it cannot carry and a section with no end failing (char-64c to char-64e), and the profile's label of a run inside and outside a worker (char-41e).

``char/compare.tcl`` is tested on a library against itself, an entry on each side of the 1% limit and of the floor of every kind, an entry one bisection step away as printed, the largest change picked in either order, a library missing a table, and libraries in other units, garbled or of another shape, which fail (char-76 to char-81).

``tests/study.test`` covers the index study: bilinear interpolation exact on a plane at and off a midpoint, a one-row table along its slews, a point outside the index and an index that does not increase, a miss just past 5% and one just within it on both sides of a table value, the 2 ps floor on both sides and on a negative delay, the largest miss of two tables found in either order with a tie keeping the first, a table holding a plane with no miss and one with a midpoint moved by 6% found by name, a midpoint that was not simulated, a Liberty written on another index, and a missing, a garbled and an incomplete Liberty and a bad command line, which fail. Setup and hold tables and a row of pulse widths on planes in the two transitions have no miss, on the characteriser's indices and on a related index of three and a data index of four, and a setup midpoint moved by 6% is found in its table (study-14, study-18). A row of pulse widths is judged at the greater of writing 1 and writing 0, whichever it is, and a row whose lesser write is the greater by 30 ps misses by that much (study-15). A constraint midpoint that was not simulated, a pulse midpoint with one written value, and tables written on another index of either pin fail (study-16, study-17). Test study-13 runs the characteriser's setup search on the extracted latch at ``ss_n40C_1v60`` (Tables between grid points), so ``make extract`` comes first. ``tests/profile.test`` sums a profile by corner and kind and fails on a missing, short, garbled, empty or foreign one.

Verilog
-------

``verilog/dulvar.v`` has each cell's functional body from ``cells/CELL/CELL.v`` with a ``specify`` block from the typical Liberty. Each delay, setup, hold and width is its table's middle entry (0.35 ns and 0.003 pF for delays, 0.45 ns of the related pin and 0.35 ns of the constrained pin for setup and hold, 0.45 ns for widths). Setup and hold are given together in ``$setuphold``, which takes the latch's negative hold times. A three-state path takes six delays in Verilog's order (0 to 1, 1 to 0, 0 to z, z to 1, 1 to z, z to 0), the enable delays for the edges that leave z and the disable delays, from their one-row tables, for those that reach it.
