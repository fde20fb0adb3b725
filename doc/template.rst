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
     - a whole number of sites
     - cells abut on the site grid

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

The implants and the standard-cell marker are written as Magic mask hints, so they cover the cell whatever devices it holds.

Devices
-------

Transistors are ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` with L = 0.15 um. W is at least 0.42 um, or 0.36 um for an nfet. ``sky130_fd_pr__pfet_01v8_hvt`` is allowed in feedback paths only. Every width is read from the cell's CDL by instance name, and a width under its minimum stops the build.

A signal contact is stacked from the band side of its diffusion, and a rail contact from the rail side. A signal contact's li1 stops 0.17 um short of the rail's li1, so a wide device can have fewer contacts on its output than on its rail side.

Pins and access points
----------------------

Signal pins are drawn on li1 only, so the router owns met1 above the cell. An on-grid access point of a pin lies where a met1 track (y = 0.185 + 0.37 j) crosses a met2 track (x = 0.24 + 0.48 i) inside the pin. The point counts when an mcon (0.17 um) centred on it lies inside the pin's li1, and its met1 pad (the mcon grown by 0.06 um in x and 0.03 um in y) keeps 0.14 um from every other pin's access pad and from the cell's own met1. Tracks j = 0 and j = 8 lie under the rails and never count. Every signal pin covers at least two access points.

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
