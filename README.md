# AssortedHvAdders

AssortedHvAdders is a SKY130 standard-cell library of adders and compressors for the reduction trees of 3.3 V multipliers. Every transistor is a thick-oxide g5v0d10v5 device with a gate length of at least 0.5 um, and the cells are drawn for the smallest area first. They sit on rows 4.07 um high, on a site 0.48 um wide.

The central cell is the 3-2 compressor of "Low Power High Speed 3-2 Compressor", whose equations (4) and (5) give its sum and carry.

## Cells

| cell | ports | function |
|---|---|---|
| `ahv_inv_1` | A Y VPWR VGND | Y = !A |
| `ahv_cmp32_1` | X1 X2 X3 SUM CARRY VPWR VGND | SUM = X1 ^ X2 ^ X3, CARRY = majority(X1, X2, X3) |
| `ahv_tap_1` | VPWR VGND | n-well and substrate tap, 2 sites wide |
| `ahv_fill_1` | VPWR VGND | filler, 1 site wide |

Signal pins are on li1. VGND and VPWR are met1 rails 0.48 um wide along the bottom and top edges of the cell. The Verilog model of each cell is in the `verilog` folder.

## How the layouts are made

You get the layouts from Python: each cell is drawn with laygo2 templates and grids, and written to GDS through gdstk with the project's layer map. The project does not use laygo2's own GDS export, because that export needs gdspy. The LEF abstracts are read back from the GDS, and each pin takes its direction from the cell's Verilog model.

## Commands

| command | what it does |
|---|---|
| `make` | creates `.venv` if it is missing, then writes the layouts to `build/gds` and the LEF views to `build/lef` |
| `make views` | copies the LEF views from `build/lef` into `lef`, the committed views |
| `make test` | runs the tests |
| `make check` | runs `make` and `make test`, then signs off the library and prints `signoff/pending` |
| `make clean` | removes `build` |

`make` never writes into `lef`: the sign-off compares the committed views with the ones just built, so you run `make views` when you mean to change them.

## Sign-off

You need the installed `signoff` command, which judges what the project has built. Only a run whose last line reads SIGNOFF PASS counts as signed off. SIGNOFF OPEN means that every check that failed is an open item listed in `signoff/pending`.
