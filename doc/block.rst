Routed block
============

The block ``dulvar_block`` proves that the cells place, abut, tap and route in rows with OpenROAD. Its top, ``block/rtl/dulvar_block.v``, holds a cell sampler, structural Verilog with an instance of every row cell but the tap, each cell with pins driving a real load. The register file joins the same top later. Taps are placed by the flow, and fill by the flow's fill step as well as the sampler. ``signoff run signoff/dulvar.toml`` judges the routed block in its ``routed`` check: every row cell is used as now drawn, and the block's GDS passes DRC (Magic and KLayout) and LVS.

Cell sampler
------------

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Input
     - Output drives
   * - ``sample_inv_d``
     - ``dulvar_inv_1``
     - port D
     - D of ``sample_latch``, A of ``sample_tbufn_d``
   * - ``sample_latch``
     - ``dulvar_latch_1``
     - D from ``sample_inv_d``, GATE from port GATE
     - A of ``sample_inv_q`` and of ``sample_tbufn_q``
   * - ``sample_inv_q``
     - ``dulvar_inv_2``
     - Q of ``sample_latch``
     - port Q
   * - ``sample_inv_sel``
     - ``dulvar_inv_1``
     - port SEL
     - TE_B of ``sample_tbufn_q``
   * - ``sample_tbufn_d``
     - ``dulvar_tbufn_1``
     - A from ``sample_inv_d``, TE_B from port SEL
     - the bus
   * - ``sample_tbufn_q``
     - ``dulvar_tbufn_1``
     - A from ``sample_latch``, TE_B from ``sample_inv_sel``
     - the bus
   * - ``sample_tie``
     - ``dulvar_tie_1``
     - none
     - HI to GATE of ``sample_icg``, LO to TE_B of ``sample_tbufn_on``
   * - ``sample_tbufn_on``
     - ``dulvar_tbufn_1``
     - A from the bus, TE_B from the tie's LO
     - port T
   * - ``sample_icg``
     - ``dulvar_icg_1``
     - CLK from port CLK, GATE from the tie's HI
     - A of ``sample_buf``
   * - ``sample_buf``
     - ``dulvar_buf_4``
     - GCLK of ``sample_icg``
     - GATE of ``sample_latch_bus``
   * - ``sample_latch_bus``
     - ``dulvar_latch_1``
     - D from the bus, GATE from ``sample_buf``
     - port R
   * - ``sample_fill_1``, ``sample_fill_2``, ``sample_fill_4``
     - ``dulvar_fill_1``, ``dulvar_fill_2``, ``dulvar_fill_4``
     - none
     - none

SEL enables ``sample_tbufn_d`` while it is 0 and ``sample_tbufn_q`` while it is 1. ``sample_tbufn_q`` takes TE_B through ``sample_inv_sel``, so after each fall of SEL both drive the bus for about that inverter's delay. The tie holds the clock gate open and ``sample_tbufn_on`` enabled, so both tie outputs feed real inputs. The sampler holds one of each fill cell because the fill step places only the widths that its gaps need, and the master check must see every row cell whatever gaps a placement leaves.

Every instance carries ``(* keep *)`` and is set ``dont_touch`` before placement. A cell added to the library joins the sampler in the same change, with a real load on its output and no floating input.

Flow
----

``make block`` runs ``block/flow.tcl`` in OpenROAD, then ``block/route_log.tcl`` on its log, then ``block/stream.py`` in KLayout. Everything is written to ``build/block/``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Step
     - Setting
   * - Technology
     - the kit's ``sky130_fd_sc_hd__nom.tlef`` for layers and vias only, ``tech/dulvar_site.lef`` and the committed ``lef/dulvar.lef``
   * - Floorplan
     - rows of ``dulvar_site``; a square core in which the cells take 50% of the sites beside the end taps, at least 2 rows and 8 sites, and at least 2 sites wider than the widest cell; 7 sites and one row of margin to the die
   * - Tracks
     - ``tech/tracks.tcl``
   * - Pins
     - met2 for vertical and met3 for horizontal edges
   * - Taps
     - ``dulvar_tap_1`` at both ends of every row and at most 14 um apart inside it, the distance of the kit's own flow
   * - Power
     - met1 on the cell rails; met4 straps 0.8 um wide on a 6.72 um pitch, joined to the rails and made the block's VPWR and VGND pins
   * - Placement
     - global placement at a target density 0.25 above the utilisation, detailed placement and mirroring
   * - Fill
     - every ``dulvar_fill_*`` cell, after detailed placement and before routing, the widest that fits first
   * - Master check
     - the masters in the database against ``[library] cells`` of ``signoff/dulvar.toml``; a row cell with no instance stops the flow
   * - Routing
     - met1 to met5; global and detailed routing, where any violation left stops the flow
   * - GDS
     - the routed DEF read by KLayout with the kit's layer map (``sky130A.map``), every Dulvar cell taken from its own GDS in ``build/gds/``, so that each stays a cell of its own

Fill goes in before routing because the master check must see every row cell, fill included. A fill cell holds only its rails, so routing over it is the same as over an empty site. OpenROAD's ``filler_placement`` fills each gap with the widest fill that fits, then the next, and the flow holds it to that: ``::dulvar::block::fill_misses`` in ``block/masters.tcl`` takes every run of the fill step's own instances in each row, and the flow stops where a run differs from the widest-first choice of its width (a gap of six sites must hold a fill of four and one of two). The sampler's fill instances were placed by the placer and are no part of any gap.

Pin access
----------

Two checks hold every cell's pins reachable. ``make pin-access`` runs ``scripts/pin_access.py`` on each cell's GDS and counts the on-grid access points of every signal pin, as the row template defines them (Row template, "Pins and access points"). A signal pin with fewer than two fails. The detailed router prints each pin that it cannot reach (DRT-0073). ``block/route_log.tcl`` counts these per cell master in ``build/block/pin_access.rpt``, and ``make block`` fails on any that is on a Dulvar cell, on a log that is missing or stops before detailed routing ends, and on a pin-access line that it cannot read. The router stops at the first pin with no access point, so a failing report names one pin.

The own count was compared once with OpenROAD's pin access (OpenROAD 26Q2, ``openroad -python -exit block/openroad_access.py CELL``, run on 2026-12-19 on the inverter and the latch, and on 2026-12-20 on the second inverter, the buffer and the tie cell of the landing that adds them; the read driver and the clock gate were not compared). The script places one instance of the cell, runs ``pin_access`` and sorts the points that the router keeps into those on our grid and those off it.

.. list-table::
   :header-rows: 1

   * - Pin
     - ``make pin-access``
     - OpenROAD, on the grid
     - OpenROAD, off the grid
   * - ``dulvar_inv_1`` A
     - 4
     - 4
     - 0
   * - ``dulvar_inv_1`` Y
     - 4
     - 4
     - 0
   * - ``dulvar_latch_1`` D
     - 4
     - 4
     - 0
   * - ``dulvar_latch_1`` GATE
     - 2
     - 2
     - 1, at y = 1.850 um
   * - ``dulvar_latch_1`` Q
     - 3
     - 3
     - 0
   * - ``dulvar_inv_2`` A, Y
     - 4, 4
     - 4, 4
     - 0, 0
   * - ``dulvar_buf_4`` A
     - 2
     - 2
     - 1, at y = 1.480 um
   * - ``dulvar_buf_4`` X
     - 4
     - 4
     - 0
   * - ``dulvar_tie_1`` HI, LO
     - 4, 4
     - 4, 4
     - 0, 0

The on-grid points are the same points in both. OpenROAD also rejects track 3 of GATE and Q, where the latch's met1 wire runs. It adds a point halfway between two tracks on a pin with fewer than three on-grid points, which is its default (``-min_access_points``), and that point is the only difference.

Result
------

From ``make block`` and ``signoff run signoff/dulvar.toml`` on 2026-12-20, on the sources of the landing that adds ``dulvar_inv_2``, ``dulvar_buf_4``, ``dulvar_tie_1``, ``dulvar_fill_2`` and ``dulvar_fill_4``:

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Rows
     - 5 of 31 sites; core 14.88 by 16.65 um, die 21.60 by 23.31 um
   * - Instances
     - 14 of the sampler (three of them fill), 10 end taps and 3 taps inside the rows, 27 fill cells of the fill step (14 of four sites, 3 of two, 10 of one)
   * - Utilisation
     - 48% of the sites beside the end taps; 45% of the core
   * - Wiring
     - 143 um (49 um met1, 51 um met2, 41 um met3), 55 vias, no violation after detailed routing
   * - Pin access
     - no failure on 28 cell pins
   * - signoff ``routed``
     - each of the eleven row cells used as now drawn; DRC clean in Magic and KLayout; LVS with 84 devices matched
