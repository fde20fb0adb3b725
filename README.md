# Dulvar

Dulvar is a standard-cell library for SKY130 (sky130A) built for dense latch-based register files. Each cell is painted and labelled from the device widths in its CDL schematic by a Magic batch script, on a row template of 3.33 um rows and 0.48 um sites (`doc/template.rst`). The library is signed off by the `signoff` command.

## Cells

| Cell | Function | Sites | Size (um) |
|---|---|---|---|
| `dulvar_inv_1` | Y = !A | 2 | 0.96 by 3.33 |
| `dulvar_inv_2` | Y = !A, twice the drive of `dulvar_inv_1` | 3 | 1.44 by 3.33 |
| `dulvar_buf_4` | X = A, an input inverter into an output inverter of four fingers | 6 | 2.88 by 3.33 |
| `dulvar_tie_1` | HI = 1 and LO = 0 | 3 | 1.44 by 3.33 |
| `dulvar_latch_1` | Q follows D while GATE = 1, holds while GATE = 0 | 9 | 4.32 by 3.33 |
| `dulvar_tbufn_1` | Z = A while TE_B = 0, high impedance while TE_B = 1 | 6 | 2.88 by 3.33 |
| `dulvar_icg_1` | GCLK = CLK and the GATE value latched while CLK = 0 | 11 | 5.28 by 3.33 |
| `dulvar_tap_1` | ties the n-well to VPWR and the substrate to VGND | 1 | 0.48 by 3.33 |
| `dulvar_fill_1`, `dulvar_fill_2`, `dulvar_fill_4` | rails, wells and implants only | 1, 2, 4 | 0.48, 0.96, 1.92 by 3.33 |

The latch is the buffered-output static latch with tristate feedback (CMOS VLSI Design, Sequential Circuits, "Static Latch Design"). The read driver is an input inverter into a clocked stack whose enable devices sit at Z. The clock gate is a clocked-inverter latch, transparent while CLK = 0, followed by a nand and an output inverter (CMOS VLSI Design, Sequential Circuits, "Design of FF/Latch with Enable", clock gating). The tie cell drives HI from a pfet and LO from an nfet, never from a rail wire, and each takes its gate from a diode-connected device of the other type, so the cell has one state from any start. Every other cell is tapless and relies on `dulvar_tap_1` in the row. Sites are given at the shipped widths. A cell draws clean for every width in the stated ranges of its `.widths` file and takes as many sites as those widths need.

## Commands

    make          # builds every cell's .mag, GDS and LEF under build/, the Liberty files, the Verilog and the routed block
    make extract  # extracts every cell with signoff extract into build/extracted/
    make lib      # characterises the extracted cells with ngspice at the corners that the Makefile names into build/lib/ (doc/characterisation.rst)
    make verilog  # writes build/verilog/dulvar.v with specify blocks from the typical Liberty
    make views    # copies the freshly built LEF, Liberty and Verilog to lef/, lib/ and verilog/ for a commit
    make block    # places and routes the cell sampler in build/block/ (doc/block.rst)
    make pin-access   # counts the on-grid access points of every signal pin in each cell's GDS
    make widths   # builds the six width sets under build/widths/, checks their pin access and signs each off for drc, lvs and lef
    make models   # signs off the committed Liberty as models, between grid points too (signoff/dulvar_models.toml)
    make check    # builds, runs the tests (tests/all.tcl), the pin-access check, the sign-off, the models check and the width sets

`make check` is the test command. `.ci/run` installs what is missing, runs it on a clean clone and prints `signoff/pending` last.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/dulvar.toml` |
| Magic 8.3 with the sky130A tech file | painting, GDS and LEF |
| OpenROAD | placement and routing of the block |
| KLayout's Python module (`$PYTHON_EXE`, default `python3`) | the block's GDS and the pin-access check |
| ngspice | characterisation (`char/`), one process a worker, cell and corner; also called by `signoff` |
| KLayout, Netgen | called by `signoff` for DRC and LVS |
| tclsh 8.6 with tcltest 2.5 | generators and tests |
| GNU make | the build |

`PDK_ROOT` must hold `sky130A`. Sign-off reads `signoff/dulvar.toml`, which includes the locked `signoff/dulvar.limits.toml`. `signoff/dulvar_models.toml` judges the same Liberty files as models, whose `arcs` check also simulates one point between the grid points of each table. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also names every cell, view, study and fault of the specification that is not built yet. The width sets are judged by `signoff run signoff/widths.toml --only drc,lvs,lef -D set=SET`, whose last line is `SIGNOFF PARTIAL` because only those three checks run; `make widths` fails when any of them fails.

## Layout of the repository

| Path | Content |
|---|---|
| `tech/` | row template (`template.tcl`), site LEF, routing tracks |
| `layout/` | CDL reader, width-group reader and Magic generators (namespace `dulvar::layout`) |
| `cells/CELL/` | schematic (`CELL.cdl`), layout script (`CELL.tcl`), width groups and ranges (`CELL.widths`), functional Verilog (`CELL.v`), what to characterise (`CELL.arcs.tcl`) |
| `char/` | characteriser, Liberty reader and writer, Verilog writer, the write bench's pulse from the slow Liberty files (`write_pulse.tcl`), the entry-by-entry comparison of two Liberty files (`compare.tcl`), the index study (`index_study.tcl`) and the summary of a run's cost profile (`profile.tcl`) |
| `benches/` | the specification's benches, run by `signoff`, and the tie cell's start bench (`tie_start.tcl`), run by the tests |
| `scripts/` | Magic batch driver, LEF merger, width-set writer and pin-access check |
| `block/` | the routed block: sampler RTL, OpenROAD flow, master check, routing-log reader, GDS writer |
| `lef/dulvar.lef`, `lib/dulvar_CORNER.lib`, `verilog/dulvar.v` | generated abstract, Liberty and Verilog, held equal to a fresh build by sign-off |
| `signoff/` | sign-off configuration and the pending list |
| `tests/` | tcltest cases, run by `all.tcl` (which takes tcltest's `-file` and `-match`; a case skipped by a constraint, or a run in which no case ran, fails); inputs written here are in `tests/cases/`, files from elsewhere in `tests/fixtures/`, patches that plant a deliberate test bug in `tests/faults/` |
| `doc/` | row template, routed block, characterisation and design review |
