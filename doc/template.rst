Row template
============

Every Dulvar cell is drawn on one row template. Its values are set once, in ``tech/template.tcl``, which every generator reads, and they are proved by the kit's DRC on each cell and on every pair of abutted cells in every flip (``signoff run signoff/dulvar.toml``, checks ``drc`` and ``abutment``, run in CI at every landing). The dimensions follow the kit's high-speed library, whose rows are also 3.33 um high on a 0.48 um site.

Row and site
------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Value
     - Reason
   * - Row height
     - 3.33 um
     - nine met1 tracks at 0.37 um
   * - Site
     - ``dulvar_site``, 0.48 by 3.33 um, CLASS CORE, SYMMETRY Y
     - declared in ``tech/dulvar_site.lef``; rows flip about x, so neighbouring rows share a rail
   * - Cell width
     - the fewest whole sites that the drawn shapes need, each layer keeping half its spacing from the sides
     - cells abut on the site grid, and a wider device widens its cell

Tracks
------

The tracks are declared for OpenROAD in ``tech/tracks.tcl``.

.. list-table::
   :header-rows: 1

   * - Layer
     - Pitch in x
     - Offset in x
     - Pitch in y
     - Offset in y
   * - li1
     - 0.48
     - 0.24
     - 0.37
     - 0.185
   * - met1
     - 0.37
     - 0.185
     - 0.37
     - 0.185
   * - met2
     - 0.48
     - 0.24
     - 0.48
     - 0.24
   * - met3
     - 0.74
     - 0.37
     - 0.74
     - 0.37
   * - met4
     - 0.96
     - 0.48
     - 0.96
     - 0.48
   * - met5
     - 3.33
     - 1.665
     - 3.33
     - 1.665

Rails, wells and implants
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Value
     - Reason
   * - Rails
     - VGND centred on y = 0 and VPWR on y = 3.33, met1 0.48 um wide over li1 0.17 um wide, with an mcon at every site centre (x = 0.24 + 0.48 i)
     - the met1 rail leaves 0.245 um to a wire on track 1 (y = 0.555); the li1 rail carries the rail contacts
   * - Well edge
     - y = 1.665, the middle of the row
     - n-well above, p-substrate below, in every cell
   * - n-well
     - from y = 1.665 to 3.52, and 0.19 um past each side
     - encloses a pfet 0.135 um from the cell side by more than the 0.18 um rule; wells of abutted cells and rows overlap
   * - nsdm, psdm
     - nsdm from y = -0.19 to 1.665, psdm from 1.665 to 3.52, across the whole cell
     - implants of neighbours merge into bands, so no implant gap or notch arises between cells
   * - nfet diffusion
     - from y = 0.235 upward
     - the poly endcap (0.13 um) and half the poly spacing (0.105 um) lie between it and the row edge
   * - pfet diffusion
     - down from y = 3.095
     - the same margin to the top edge
   * - Diffusion at the cell sides
     - 0.135 um or more from the side
     - half the 0.27 um diffusion spacing
   * - Marker layers
     - areaid.standardc (81/4) over the whole cell, prBoundary (235/4) on the cell outline
     - a reader of the GDS takes every transistor as a standard-cell device, which allows 0.36 um nfets

The implants and the standard-cell marker are written as Magic mask hints, so they cover the cell whatever devices it holds. A cell may add nitride poly cut (NPC) rectangles the same way. Magic grows a cut around every poly contact and bridges close cuts, and three or more close cuts can come out as one shape with a notch under the 0.27 um spacing. Where a cell packs poly contacts that closely, its script covers them with one rectangle that keeps 0.09 um from every gate and diffusion contact and 0.27 um from other cuts.

Devices
-------

Transistors are ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` with L = 0.15 um. W is at least 0.42 um, or 0.36 um for an nfet. ``sky130_fd_pr__pfet_01v8_hvt`` is allowed in feedback paths only. Every width is read from the cell's CDL by instance name, lies on the 0.01 um grid, and a width under its minimum stops the build.

A signal contact is stacked from the band side of its diffusion, and a rail contact from the rail side. A signal contact's li1 stops 0.17 um short of the rail's li1, so a wide device can have fewer contacts on its output than on its rail side. A cell script may hold a column to fewer contacts than its diffusion holds, so that wires can cross the column in the band. The latch holds each rail contact, and its xb contact, to one per strip.

Cells that follow their widths
------------------------------

A cell script gives the order of its device columns and the wiring between them, never a position. Every position comes from ``tech/template.tcl`` and the widths in the cell's CDL, so a cell draws clean for every width in its stated range.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Rule
     - Meaning
   * - Width from columns
     - Gates and contacts are placed at their least spacings, a contact between its neighbours. Unequal neighbours are 0.325 um apart (diffusion overhang and poly spacing) instead of 0.28 um, and the wider one keeps a 0.25 um overhang of its own width. The frame takes the fewest sites that every drawn shape needs
   * - Nets from devices
     - The net of each diffusion contact follows from the rails and the devices on either side, and a contact whose net no device fixes must name it. A strip whose contacts disagree with its devices stops the build
   * - Wiring from columns
     - Heights in the band between the strips follow from the diffusion beside them (a poly contact keeps 0.19 um from n diffusion and 0.235 um from p diffusion). Met1 wires run on met1 tracks. A width that leaves the band too narrow for what it must hold stops the build with the item, the height it needs and the height it has
   * - Pins
     - A pin goes on the met2 track nearest its net's li1 that has room for at least two access points, covers up to four met1 tracks and joins the net's li1 directly or with li1 of its own. A joint one track high to a farther track is refused where it would come within the li1 spacing of its own net's li1 without meeting it, because the slot between them breaks li.3
   * - Fingers
     - A device wider than its strip (1.25 um for a pfet and 1.09 um for an nfet in the template, or a narrower limit that its group states) is drawn as fingers on the 0.005 um grid that share diffusion and add up to its width. A gate's pfet and nfet take the same count, the fingers are joined by a poly bar across the band, and copies of a signal contact are joined by li1. A contact copied between fingers keeps the least spacing and every contact that its diffusion holds, not a margin or contact limit that the cell script gave the first one for its wiring. An even count ends its diffusion run. The CDL keeps one device line with the total width
   * - Stacks
     - A device in a series stack, and either half of a split gate, is never fingered, so its range stops at its strip limit
   * - Width groups
     - ``cells/CELL/CELL.widths`` names each group (one device, or devices the layout keeps equal), its least and most width on the 0.01 um grid, an optional strip limit, and the order of the groups along each diffusion run. The runs must follow the drawn strips
   * - Stated range
     - Every combination of widths inside the ranges draws clean, so the ranges form a box. A shipped width outside its range, a range under the device minimum, a range that reaches widths that neither one finger nor two minimum fingers can draw, and ranges of a pfet and nfet that cannot share a finger count all stop the build with the device, its width and the limit

The shipped ranges are in the ``.widths`` files. The buffer's output inverter states a strip of 1.10 um for its pfets and 0.74 um for its nfets, so that it keeps four fingers over its whole range and each finger leaves the band room for the xn and A contacts. The tie cell's gate contacts sit low and high in the band beside the HI and LO pins, which holds its pfets to 1.00 um and its nfets to 0.80 um. In the latch the band between the strips is shared by the pass gate's GATE contact, the poly jog, the clocked gate's GATE contact, the x and xb wires and the cut over the feedback contacts, which holds the transmission gate's and the feedback stack's pfets to 0.60 um and the feedback inverter's pfet to 0.65 um.

Width sets
----------

Six library-wide width sets prove the ranges. ``make widths`` builds each in ``build/widths/SET/`` from schematics written by ``scripts/width_set.tcl`` and runs the pin-access check and ``signoff run signoff/widths.toml --only drc,lvs,lef -D set=SET`` on all cells of the set. Each set's ``report.txt`` lists every group's shipped and set width and the groups that their range held back.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Set
     - Widths
   * - ``low``, ``high``
     - every group at the bottom and at the top of its range
   * - ``down``, ``up``
     - every group one 0.01 um step down or up from its shipped width, held at the end of its range
   * - ``odd``, ``even``
     - the groups numbered along each run, odd ones a step up and even ones a step down, and the reverse, so that neighbours differ and every diffusion steps

Sites of each cell in each set, from ``make widths`` run on 2026-12-20 on the sources of the landing that adds the second inverter, the buffer and the tie cell:

.. list-table::
   :header-rows: 1

   * - Cell
     - shipped
     - ``low``
     - ``high``
     - ``down``
     - ``up``
     - ``odd``
     - ``even``
   * - ``dulvar_inv_1``
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - ``dulvar_inv_2``
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3
   * - ``dulvar_buf_4``
     - 6
     - 6
     - 6
     - 6
     - 6
     - 6
     - 6
   * - ``dulvar_tie_1``
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3
   * - ``dulvar_latch_1``
     - 9
     - 9
     - 10
     - 9
     - 9
     - 10
     - 10
   * - ``dulvar_tbufn_1``
     - 6
     - 6
     - 6
     - 6
     - 6
     - 6
     - 6
   * - ``dulvar_icg_1``
     - 11
     - 11
     - 11
     - 11
     - 11
     - 12
     - 12
   * - ``dulvar_tap_1``, ``dulvar_fill_1``, ``dulvar_fill_2``, ``dulvar_fill_4``
     - 1, 1, 2, 4
     - the same
     - the same
     - the same
     - the same
     - the same
     - the same

Pins and access points
----------------------

Signal pins are drawn on li1 only, so the router owns met1 above the cell. An on-grid access point of a pin lies where a met1 track (y = 0.185 + 0.37 j) crosses a met2 track (x = 0.24 + 0.48 i) inside the pin. The point counts when an mcon (0.17 um) centred on it lies inside the pin's li1, and its met1 pad (the mcon grown by 0.06 um in x and 0.03 um in y) keeps 0.14 um from every other pin's access pad and from the cell's own met1. Tracks j = 0 and j = 8 lie under the rails and never count. Every signal pin covers at least two access points, and the generator stops a build in which one does not. ``make pin-access`` counts them again from each cell's GDS (Routed block, "Pin access").

A cell may use met1 inside, on met1 tracks, where its wiring cannot close in li1. The LEF is written by Magic with ``-pinonly``, so a pin is exactly its labelled li1 shape and the rest of its net's metal, met1 wires included, is an obstruction.

Tap
---

Cells hold no well ties. ``dulvar_tap_1`` is one site wide and ties the n-well to VPWR and the substrate to VGND through taps 0.17 um wide, centred in the site, so abutted taps keep 0.31 um apart.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Value
     - Reason
   * - p tap
     - y from 0.315 to 1.16
     - inside its psdm by 0.125 um
   * - n tap
     - y from 2.17 to 3.015
     - inside its nsdm by 0.125 um and the n-well by more than 0.18 um
   * - Implants
     - nsdm from y = -0.19 to 0.19 and psdm from 3.14 to 3.52, as in the neighbours' bands; the tap's own psdm from 0.19 to 1.285 and nsdm from 2.045 to 3.14
     - the tap's own implants stop 0.38 um short of the well edge, so they never meet a neighbour's implant of the other type corner to corner

The kit's latch-up rules ask for a tap of each well within 15 um of every device, which the block's tap placement keeps.
