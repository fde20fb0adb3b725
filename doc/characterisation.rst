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

What each cell is characterised for is stated in ``cells/CELL/CELL.arcs.tcl``: its pins, each output's function, the arcs with their sense or edge, the latch's data and enable, its constraints and pulses, and for each input the state in which it is toggled alone. Tap and fill cells are described as physical and get a Liberty cell with area, ``dont_use`` and ``dont_touch``, and no pin.

Methods
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Method
   * - delay and transition
     - one transient per table point with both output edges. A combinational arc holds the other inputs at its ``when``. The latch's GATE-to-Q arc sets D while the latch is opaque, then opens it.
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

A bisection first checks its bracket, which must pass at one end and fail at the other. A bracket that passes or fails at both ends, or is reversed, stops the run with an error. The brackets are 4 ns wide (setup from -1.5 to 2.5 ns, hold from -2 to 2 ns, pulse from 0 to 4 ns), and 12 halvings reach 1 ps. The passing end is reported.

With a slow GATE ramp the transmission gate weakens well before GATE's 50% point, and the D-to-Q delay grows by more than 10% long before the latch stops capturing. The rule therefore gives large setup times at the slowest GATE transitions (about 1 ns at 1.5 ns and tt). They are conservative, and signoff's ``arcs`` check finds the latch working at each setup it samples and disturbed 30% short of it.

Runs and cost
-------------

One ngspice process serves one worker at one corner. It loads the corner's models once, holds every characterised cell on one bench, and runs transients through its interactive pipe: each run changes only the parameters of the input sources and loads that differ from the last run (``alterparam``), then resets and runs. A worker keeps its corner while that corner has jobs, then loads the corner with the most jobs left. ``char/char.tcl`` runs as many workers as ``nproc`` gives, each in its own folder (``build/char/CORNER/wN/``) with a ``.spiceinit`` that sets ``num_threads=1`` and a fixed ``rndseed``. Every limit is a count: 16 points per input waveform, 12 bisection steps. Any ngspice complaint, a missing measure that the job needs, a garbled measurement line or a job error stops the whole run, and no Liberty file is written.

The slow corner's models print ``Warning: Eta0 = ... is negative`` at every device setup. That exact notice is accepted; any other warning fails the run.

On 2 cores (``taskset -c 0,1``, a clean clone with an empty HOME, 2026-12-19, at commit 76077c1) the stage took 130 s for 1412 transient runs at two corners, and ``make check`` took 195 s in all.

Results at tt
-------------

From the ``make lib`` run of 2026-12-19 (``lib/dulvar_tt_025C_1v80.lib``), at an input transition of 0.01 ns and a load of 0.0005 pF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - Rise
     - Fall
   * - ``dulvar_inv_1``
     - A to Y delay
     - 18.4 ps
     - 13.4 ps
   * - ``dulvar_latch_1``
     - D to Q delay
     - 98.4 ps
     - 179.9 ps
   * - ``dulvar_latch_1``
     - GATE to Q delay
     - 87.5 ps
     - 158.3 ps
   * - ``dulvar_latch_1``
     - setup of D to the falling GATE (D rise, D fall)
     - 85.9 ps
     - 163.1 ps
   * - ``dulvar_latch_1``
     - hold (D rise, D fall)
     - -57.6 ps
     - -121.1 ps
   * - ``dulvar_latch_1``
     - internal energy of a write through GATE (Q rise, Q fall)
     - 15.2 fJ
     - 19.4 fJ

The latch's minimum GATE pulse is 146.5 ps at tt and 246.1 ps at ss. Pin capacitances at tt are 2.72 fF (inverter A), 1.82 fF (latch D) and 4.03 fF (latch GATE).

Latch write bench
-----------------

``benches/latch_write.sp`` writes a 1 and a 0 into ``dulvar_latch_1`` with one GATE pulse each, holds the latch opaque for 20 us with D at the other level after each write, and prints ``q_droop_v``, the largest distance of Q from the written rail during both holds. The pulse is the slow corner's minimum pulse width at its fastest GATE transition, 0.2460937 ns from ``lib/dulvar_ss_100C_1v60.lib``, with the same 0.01 ns transition. Test char-49 holds the deck's pulse equal to the committed Liberty. signoff's ``spec`` check runs the row ``latch_write`` (at most 0.15 V) at both corners, at 25 C and 100 C.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - ``q_droop_v``, pulse 0.246 ns
     - ``q_droop_v``, pulse 0.266 ns
   * - tt, 25 C
     - 2.1 mV
     - 2.1 mV
   * - tt, 100 C
     - 2.2 mV
     - 2.2 mV
   * - ss, 25 C
     - 1.611 V
     - 1.6 mV
   * - ss, 100 C
     - 9.4 mV
     - 1.8 mV

The figures are from ``signoff sim signoff/dulvar.toml latch_write --corner tt_025C_1v80,ss_100C_1v60 --at temp=25,100 --at write_pulse=0.2460937n,0.2656n`` on 2026-12-19. At ss and 1.60 V the devices are slower at 25 C than at 100 C, and the latch's minimum pulse there is 0.2656 ns (``char/char.tcl --limits char/corners/ss_025C_1v60.toml``, same day). At the slow corner's 0.246 ns the latch does not write a 0 at 25 C, so the row is unmet and listed in ``signoff/pending``, and design review finding R15 keeps the case.

At both ss temperatures the write of 0 sets the minimum pulse: x is pulled up through the input inverter's pfet and the transmission gate's pfet in series, both 0.42 um. A write of 1 needs 0.135 ns at ss and 100 C and 0.125 ns at 25 C, and a write of 0 needs 0.246 ns and 0.266 ns (the characteriser's pulse jobs run alone for each value, same day). Widening that path (MPI 0.95 um, MPT 0.60 um, MNF 0.65 um, in a copy) shortens the write of 0 to 0.166 ns at 100 C and 0.177 ns at 25 C, so the cold pulse stays 7% longer. The shipped widths are left to the sizing loop.

With the planted fault ``tests/faults/feedback_phase_swap.patch`` (the feedback tristate's clock phases swapped in the latch's layout script), ``q_droop_v`` is 1.80 V at tt and 1.60 V at ss, at both temperatures and at pulses of 0.246 ns and 0.5 ns (the same ``signoff sim`` on a patched copy). The fault's ``lvs`` entry is caught in ``signoff run``. Its ``spec:latch_write`` entry cannot be judged while the correct latch fails the row.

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
     - 85.9 ps
     - fails at 86 ps, passes from 87 ps (sweep in 1 ps steps)
     - 0.99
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

Not compared a second way: the ss library, transition tables, the latch's delays and its GATE-to-Q arc, hold, fall setup, pulse width and the GATE pin's energy. signoff's ``arcs`` check re-simulates a sample of each of these at both corners. The second simulations use the same ngspice, models and netlists, so they check the characteriser's benches and measures, not the extraction or the models. At ss the inverter's leakage in state A is 2.706 nW in the Liberty and in a plain ngspice operating point, and 2.823 nW in signoff's own run, which the check accepts.

Tests
-----

``tests/char.test`` covers the measurement code: brackets that pass at both ends, fail at both ends or are reversed, a bracket 1 ps too wide for 12 steps, the capture and hold rules 0.01 ps or 0.1 mV past each limit, the greater pulse width in both orders, ngspice output with a garbled line, a required measure that finds nothing, an ngspice error and a foreign warning, a deck whose netlist is missing, setup and hold found on a model latch and its non-bracketing cases, leakage that has not settled, an output that crosses before its input, missing table entries, garbled corner, description and Liberty files, and the Verilog writer.

Verilog
-------

``verilog/dulvar.v`` has each cell's functional body from ``cells/CELL/CELL.v`` with a ``specify`` block from the typical Liberty. Each delay, setup, hold and width is its table's middle entry (0.15 ns and 0.009 pF for delays, 0.5 ns for constraints). Setup and hold are given together in ``$setuphold``, which takes the latch's negative hold times.
