# Views of the tile and the core

A chip team places esilro with its LEF, draws it into its schematic with an xschem symbol and reads its figures from the datasheet. Nothing generated is committed, so the LEF and the datasheet are built into build/CHIP/ on every CI run and judged there. The symbols are sources. The Verilog-A model is not built yet and stands on signoff/pending.

| view | source | built | judged by |
| --- | --- | --- | --- |
| build/CHIP/views/esilro.lef, esilro_core.lef | views/lef.tcl | `make CHIP=... views`, by Magic from the built GDS | signoff's lef check, named by `lef =` on each cell |
| esilro and esilro_core symbols | views/esilro.sym, views/esilro_core.sym | not built | tests/test_symbols.py |
| build/CHIP/datasheet.md | snevo/datasheet.py | `make CHIP=... datasheet`, after `signoff run` | tests/test_datasheet.py; CI prints its table of rows |

## LEF

views/lef.tcl reads the cell's GDS into Magic with the kit's rc file and writes one LEF a cell, CLASS BLOCK, with the ports in the order of the sign-off configuration.

- Each pin is the cell's own metal on the layer of the port's label that joins the label on that layer alone. Vias count as the metal, and subcells are left out.
- All other metal is obstruction. We write with `lef write -pinonly` after putting one port label on each rectangle of a pin's metal, since the GDS's point labels would give pins of no area.
- Magic's plain `lef write` traces each port through all layers. Through the spiral windings VDD, G1 and G2 are one net, so G1 and G2 went into VDD. With `-toplayer` the core's VSS moved to met4 of the tile, and `-hide` gave one block a layer.
- The script stops with an error on a missing or garbled GDS, a missing or doubled label, a label with no metal under it, or a Magic without the kit's technology. Magic goes on reading stdin after a script error and exits 0, so the script catches every error itself.

The pins of `make CHIP=teg views` and `make CHIP=pv views` at commit 4c9c854, each pin's bounding box in um in the cell's coordinates:

| cell | pin | layer | rectangles | teg | pv |
| --- | --- | --- | --- | --- | --- |
| esilro | VDD | met5 | 2 | 582.0, 655.0 to 707.0, 700.0 | 582.0, 655.0 to 707.0, 700.0 |
| esilro | VSS | met2 | 3 | 330.0, 761.4 to 990.0, 1425.6 | 405.0, 754.4 to 915.0, 1244.1 |
| esilro | G1 | met5 | 4 | 590.0, 745.6 to 622.6, 824.6 | 598.0, 746.1 to 644.0, 797.1 |
| esilro | G2 | met5 | 4 | 697.4, 745.6 to 950.0, 824.6 | 676.0, 746.1 to 834.0, 797.1 |
| esilro_core | D1 | met4 | 1 | -39.57, 1.41 to -1.90, 46.03 | -18.21, 1.41 to -1.90, 46.03 |
| esilro_core | D2 | met4 | 1 | 1.90, 1.41 to 39.57, 46.03 | 1.90, 1.41 to 18.21, 46.03 |
| esilro_core | G1 | met4 | 2 on teg, 1 on pv | -38.39, 46.43 to -1.90, 58.37 | -17.03, 46.43 to -3.08, 51.37 |
| esilro_core | G2 | met4 | 2 on teg, 1 on pv | 1.90, 46.43 to 38.39, 58.37 | 3.08, 46.43 to 17.03, 51.37 |
| esilro_core | VSS | met4 | 1 | -1.50, 0.00 to 1.50, 59.22 | -1.50, 0.00 to 1.50, 52.22 |

| cell | teg | pv |
| --- | --- | --- |
| esilro | 1320.000 um x 1425.585 um | 1320.000 um x 1244.085 um |
| esilro_core | 91.160 um x 59.480 um | 48.440 um x 52.480 um |

- The tile's size is its GDS bounding box. The core's is Magic's outline, 0.11 um lower than the GDS bounding box, whose extra height is the drawn HVI layer that Magic does not keep. signoff's lef check passes both.
- VDD's pin is the strap's met5 left of the crossing, where the strap goes down to met4 under the gate leads. The strap's right part joins it through met4 alone and is obstruction.
- None of VDD, G1 and G2 holds spiral metal, and no two of them overlap.
- Magic adds ANTENNAGATEAREA and ANTENNADIFFAREA to the gate pins from its flat trace, which joins the nets through the windings, so they are not the figures of one gate and we do not use them.

signoff's lef check traces a pin through metal and cannot tell VDD, G1 and G2 apart. make check-tile therefore holds each top-level port label to the lead, strap or tree that the tile's plan gives its port. The layout step writes the plan's metal a net, from the leads' pieces and the VSS tree, into build/CHIP/gds/esilro_plan.json, and never the labels' places. The fault tile_g1_label_on_g2 puts G1's label on G2's lead, and make check-tile fails it with "port G1: label at ... lies on the lead of G2, not on G1's".

## Symbols

One symbol a cell serves both chips, since the ports are the same. Each is drawn as xschem text, type primitive, so that xschem writes a plain subcircuit call in the symbol's pin order and the chip's netlist supplies the .subckt. A subcircuit symbol with no schematic beside it made xschem write an empty .subckt of the same name.

| symbol | pins in order | directions |
| --- | --- | --- |
| esilro | VDD VSS G1 G2 | VDD and VSS inout, G1 and G2 out |
| esilro_core | D1 D2 G1 G2 VSS | D1, D2 and VSS inout, G1 and G2 out |

tests/cases/esilro_symbol.sch and esilro_core_symbol.sch place each symbol with sources from xschem's own library, each pin on a net of its own name. tests/test_symbols.py netlists them with `xschem -n -s -q -x -r` in batch mode and compares each instance's nets with the .subckt that each chip's build writes. xschem wrote

```
x1 VDD VSS G1 G2 esilro
x1 D1 D2 G1 G2 VSS esilro_core
```

The test fails on a copy of a symbol with two pins swapped and on a .subckt with two ports swapped, and an xschem error or a missing instance fails it.

## Datasheet

`make CHIP=... datasheet` runs `python -m snevo.datasheet build/CHIP/sizing.json build/signoff/esilro_CHIP --out build/CHIP/datasheet.md` on the files that the last `signoff run` left, report.json, spec/table.md, spec/values.csv and each corner's vmin log, and never reruns the sign-off. `make signoff` runs it after the sign-off, and .ci/run after each chip's.

It holds these sections.

- The commit of the checkout with the count of changed paths, the sign-off's command and version, its own command and the verdict.
- The block's ports, and the tile's and the core's size from the tile's plan, held to the sign-off's areas.
- The sizing.
- Every row of the specification at every place where it was run, with its limit, figure, margin and the report's status, and the sign-off's table of worst figures. The margin is signed, positive inside the limit, and to the nearer limit where a row has two.
- The supply current's range.
- Vdd(min) bisected, its bracket and the (C7) prediction at each corner.
- The spirals' L, R at DC and with crowding, Q, C and self-resonance from the project's model, with how each is obtained. No field solver was used.
- The crossings, when build/CHIP/report/crossings.md exists.

A row's status comes from the report alone, so a line whose figure lies inside its limit reads missed when the report misses the row, as B2 does at tt on the PV chip. A row missing from values.csv, a corner missing from the report or from values.csv, a figure that is not a number, a missing file or a git that cannot name the commit stops it with an error that names the row, corner or file.
