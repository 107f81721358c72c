# AssortedHvAdders

AssortedHvAdders is a SKY130 standard-cell library of adders and compressors for the reduction trees of 3.3 V multipliers. Every transistor is a thick-oxide g5v0d10v5 device with a gate length of at least 0.5 um, and the cells are drawn for the smallest area first. They sit on rows 4.07 um high, on a site 0.48 um wide.

The central cell is the 3-2 compressor of "Low Power High Speed 3-2 Compressor", whose equations (4) and (5) give its sum and carry.

## First use

On a fresh machine, two commands are enough. Each installs what it uses (python3, python3-venv and make through apt-get where they are missing, then a new `.venv` with the project's packages) before it runs:

| command | what it does |
|---|---|
| `tools/build` | sets up and builds the library with `make` |
| `tools/test` | sets up, then builds, tests and signs off the library with `make check` |

Both need the EDA tools on PATH (ngspice, magic, netgen, klayout, openroad, iverilog, vvp and signoff) and `PDK_ROOT` set to the folder that holds `sky130A`, and stop with a message when one is missing. Continuous integration (`.ci/run`) runs `tools/test` with an empty HOME.

## Cells

| cell | ports | function |
|---|---|---|
| `ahv_inv_1` | A Y VPWR VGND | Y = !A |
| `ahv_inv_4` | A Y VPWR VGND | Y = !A, four fingers, the driver for pass-through inputs |
| `ahv_cmp32_1` | X1 X2 X3 SUM CARRY VPWR VGND | SUM = X1 ^ X2 ^ X3, CARRY = majority(X1, X2, X3), 19 sites |
| `ahv_cmp42_1` | X1 X2 X3 X4 CIN SUM CARRY COUT VPWR VGND | X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT), COUT = majority(X1, X2, X3) whatever CIN, two 3-2 stages, 46 sites |
| `ahv_fa_1` | A B CI SUM COUT VPWR VGND | SUM = A ^ B ^ CI, COUT = majority(A, B, CI), a static mirror adder with output inverters |
| `ahv_ha_1` | A B SUM COUT VPWR VGND | SUM = A ^ B, COUT = A & B |
| `ahv_buf_1` | A X VPWR VGND | X = A, two inverters of `ahv_inv_1`'s devices, 5 sites |
| `ahv_buf_4` | A X VPWR VGND | X = A, an `ahv_inv_1` stage and an output stage of four fingers, 10 sites |
| `ahv_conb_1` | HI LO VPWR VGND | HI = 1, LO = 0, each through a device, 3 sites |
| `ahv_tap_1` | VPWR VGND | n-well and substrate tap, 2 sites wide |
| `ahv_fill_1` | VPWR VGND | filler, 1 site wide |

Signal pins are on li1. VGND and VPWR are met1 rails 0.48 um wide along the bottom and top edges of the cell. The Verilog model of each cell is in the `verilog` folder.

## How the layouts are made

You get the layouts from Python: each cell is drawn with laygo2 templates and grids, and written to GDS through gdstk with the project's layer map. The project does not use laygo2's own GDS export, because that export needs gdspy. The LEF abstracts are read back from the GDS, and each pin takes its direction from the cell's Verilog model. Each input pin that reaches a gate carries `ANTENNAGATEAREA`, the summed W x L of the gates on it in the cell's schematic. No pin carries a diffusion area, so the antenna check of a block judges every wire as if no junction protected it.

## The 3-2 compressor

`ahv_cmp32_1` is the circuit of "Low Power High Speed 3-2 Compressor", Section 3: an XOR-XNOR module selects two transmission-gate multiplexers, and there is no output buffer. The module is an X2 inverter (x2b), a transmission gate that passes X1, a pair switched by X1, and an inverter that makes xnor12 from xor12. SUM follows equation (4). CARRY follows equation (5) with one change: where X1 and X2 agree, the multiplexer passes X2 taken through two inverters (x2b, then x2d) in place of X1. Both are equal in that case, so the function is unchanged. X1 itself would move with the select, and on 111 to 011 it pulled the held CARRY down to 14% of VDD at tt_025C_3v30, so the gate it drove passed a full pulse on. The late copy of X2 changes only after the select has moved. The second inverter is drawn 0.7 um long to slow it further, because at 0.5 um the extracted cell's CARRY still crossed half VDD on 000 to 010 at tt_025C_1v80.

The cell has 20 transistors in 19 sites (37.1184 um2), which meets its area goal of 19 sites. The PMOS network has four nodes of odd degree (x2b, X1, X2, xnor12), so it needs two strips and one diffusion break. Ten gate columns with that break and the one long gate span 8.80 um between the outer diffusion ends, and 0.15 um to each side needs 9.10 um of the 9.12 um of 19 sites.

### CARRY hazard bench

The `hazard` bench (`benches/hazard.sp`) applies every single-input change from every state to two copies of the cell, with each input driven through `ahv_inv_1` and then `ahv_inv_4`. In the light copy each output drives one `ahv_inv_1`, the least load that a block gives it. In the heavy copy each output also carries 25.5 fF, which with the `ahv_inv_1` pin (3.9 to 4.4 fF over the corners) lies within 1% of the 30 fF `max_capacitance` and never past it. The `hazard_mc` bench (`benches/hazard_mc.sp`) repeats the changes listed in `MISMATCH_CHANGES` of `benches/hazard_post.py` over 30 mismatch samples at tt_025C_3v30 and tt_025C_1v80.

| row | what it counts or measures | bound | where |
|---|---|---|---|
| `hazard_held_light`, `hazard_held_heavy` | changes in which an output that must hold crosses half VDD | 0 | every corner |
| `hazard_driven_light`, `hazard_driven_heavy` | changes in which the `ahv_inv_1` that a held output drives crosses half VDD | 0 | every corner |
| `hazard_dip_nominal` | deepest excursion of a held output over both loads | at most 40% of VDD | tt_025C_3v30, tt_025C_1v80 |
| `hazard_unsampled` | changes that move a held output more than 10% of VDD but are missing from the mismatch deck | 0 | tt_025C_3v30, tt_025C_1v80 |
| `hazard_mismatch_held`, `hazard_mismatch_driven` | crossings of half VDD in the mismatch runs | 0 in every sample | tt_025C_3v30, tt_025C_1v80 |
| `hazard_timing_margin` | least margin of the Liberty's slowest arc over a held output's return across half VDD | at least 0 | every corner |

The dip, the time past half VDD, the recovery (back within 10% of VDD) and the driven gate's excursion are stretch rows, printed for the datasheet, which gate nothing. The dip (32.95% of VDD at tt_025C_1v80), the recovery (1.063 ns at tt_025C_1v80) and the dip over mismatch (36.84%) miss the bounds that `signoff/ahv.limits.toml` gives them in `signoff run signoff/ahv.toml` on commit 0aa2e32, and stand in `signoff/pending`.

`hazard_timing_margin` takes, for every change in which an output must hold, the Liberty's slowest arc from the changing input to that output at the pin's measured slew and the load's capacitance, and subtracts the time after the input's 50% crossing at which the output last comes back across half VDD. An output that never passes half VDD returns at once, so its return time is zero and its margin is the slowest arc itself. With no crossing left, the row therefore reports the fastest of those slowest arcs.

Each run of either deck calls `benches/cpu_seconds.py` from ngspice, which writes the run's own processor time, and the post script prints it as `core_seconds`.

## The 4:2 compressor

`ahv_cmp42_1` is two stages of the 3-2 circuit with a four-finger inverter between them, 48 transistors in all. The first stage takes X1, X2 and X3 and gives COUT as its CARRY. The second stage takes X4 on its X1, CIN on its X2 and the first stage's sum on its X3, and gives SUM and CARRY. Each stage has its own XOR-XNOR module and second X2 inverter, as in `ahv_cmp32_1`.

The first stage's sum arrives last, so it takes X3 of the second stage, the fast path. X3 reaches the data inputs of both multiplexers directly, while X1 and X2 pass through the XOR-XNOR module first. A multiplexer output may not drive a pass-through input without a restoring driver (design review case DR2), so the first stage's sum is restored by the inverter, which has the devices of `ahv_inv_4`. The first stage's SUM multiplexer takes X3 and x3b the other way round from `ahv_cmp32_1`, so it gives its sum inverted and the one inverter brings it back true.

| net | polarity |
|---|---|
| `xor12_a`, `xnor12_a` | X1 ^ X2 and its complement |
| `sum1b` | !(X1 ^ X2 ^ X3), the first stage's sum inverted |
| `sum1` | X1 ^ X2 ^ X3, driven by the inverter onto X3 of the second stage |
| `xor12_b`, `xnor12_b` | X4 ^ CIN and its complement |
| `x2d_a`, `x2d_b` | X2 and CIN, each through two inverters |

Each name is a label on li1 in the layout, and the schematic uses the same names. Nets of the first stage end in `_a` and those of the second in `_b`.

The cell is 46 sites wide (89.8656 um2), against an area goal of 45 sites, which would need the inverter drawn inside a stage. Each stage is drawn as `ahv_cmp32_1` and spans 8.80 um between its outer diffusion ends, and the inverter's four contacted gates span 3.37 um. Every path through the NMOS network of a stage must start and end at X1 and xnor12, its two nodes of odd degree, so neither end of a stage is a supply that the inverter's sources could share. Three diffusions 0.30 um apart, 0.15 um from each side, need 21.87 um of the 22.08 um of 46 sites. The second stage is moved by whole li1 pitches, so its pins stay on the tracks of `ahv_cmp32_1`. `sum1b` runs to the inverter's gates on met1 track 3. `sum1` runs on track 1 under the second stage's XOR, rises on li1 beside the CIN source and reaches X3 of the second stage on track 4. The pins cover met1 tracks 7 to 9, as in `ahv_cmp32_1`.

The `truth` bench applies all 32 input states to the cell from both power-up states, each state entered from two others. The expected outputs are worked out stage by stage from the table of "Low Power High Speed 3-2 Compressor", Section 1, Figure 1(b): the first stage maps X1, X2 and X3 to its sum and COUT, and the second maps X4, CIN and that sum to SUM and CARRY. Each stage and the whole cell must satisfy equation (1) of the paper, and COUT must not change with CIN anywhere in the table.

The `hazard42` bench (`benches/hazard42.sp`, written by `python benches/hazard42_deck.py`) makes each of the 160 single-input changes once, on one walk through all 32 states, with the drivers and the two loads of the `hazard` bench and 6 ns between changes. It holds the cell to the binding rows of `ahv_cmp32_1` at tt_025C_3v30 only: no held output and no driven gate crosses half VDD (`hazard42_held_light`, `hazard42_held_heavy`, `hazard42_driven_light`, `hazard42_driven_heavy`), the deepest dip is at most 40% of VDD (`hazard42_dip_nominal`), and the timing margin is at least 0 (`hazard42_timing_margin`). The stages are the 3-2 cell's, whose rows bind at every corner and over mismatch. COUT does not depend on X4 or CIN, so no arc joins them, and a change of X4 or CIN is judged on COUT by the crossing rows alone. In the sign-off run of the CI run of this release (commit 9a9ad4c), the deepest dip was 28.7% (light load) and 13.2% (heavy), with no crossing, a margin of 0.046 ns, and 232 core-seconds of ngspice.

## The buffers and the tie cell

`ahv_buf_1` is two inverters of `ahv_inv_1`'s devices (NMOS 0.75/0.5, PMOS 1.5/0.5) on one diffusion strip a row, which share the supply region between them. `ahv_buf_4` drives an output stage of four fingers, as in `ahv_inv_4`, from one finger of the same devices. Each gate is contacted on both sides at the 0.78 um pitch, so a strip of n gates spans (n - 1) x 0.78 + 0.5 + 2 x 0.265 um of diffusion, and 0.15 um to each side makes 2.11 um for `ahv_buf_1` (5 sites) and 4.45 um for `ahv_buf_4` (10 sites). A first stage of two fingers would take one more gate and 11 sites.

`ahv_conb_1` is one PMOS from VPWR to HI, gated by LO, and one NMOS from VGND to LO, gated by HI, in a gate column cut in the gap. The gates that HI and LO drive, in the cell and beyond it, therefore meet a drain and never a rail. Nothing pulls HI down or LO up, and the junction and channel leakage of both devices pulls HI up and LO down, so HI high with LO low is the only settled state. The HI gate is contacted below the NMOS row and the LO gate above the cut, and HI crosses LO's path on li1 between the ground strap and the LO contact. One gate column and its diffusion take 1.33 um, so the cell is 3 sites wide.

The `tie` bench (`benches/tie.sp`) loads each output with four `ahv_inv_4` inputs and prints both levels as shares of VDD, at the operating point and 4 us after a power-up from every node at 0 V:

| row | what it measures | bound | where |
|---|---|---|---|
| `tie_hi_pct` | level of HI | 90 to 110% of VDD | every corner |
| `tie_lo_pct` | level of LO | -10 to 10% of VDD | every corner |

At power-up LO starts low, so the PMOS is on from the first and HI follows VPWR. With HI held low and LO held high by `.ic` at the start of a transient, the cell leaves that state by leakage alone. HI reached 90% of VDD after about 0.27 ms at ss_100C_3v00, 4 ms at tt_025C_3v30, 8 ms at tt_025C_1v80 and 0.16 s at ff_n40C_3v60 (separate ngspice runs of the extracted netlist with the bench's load).

## Commands

| command | what it does |
|---|---|
| `make` | creates `.venv` if it is missing, then writes the layouts to `build/gds`, the LEF views to `build/lef`, the extracted netlists to `build/extracted`, the Liberty files to `build/lib` and the Verilog models with delays to `build/verilog` |
| `make lib` | extracts the cells with `signoff extract` and characterises them at every corner into `build/lib` |
| `make reference` | extracts the kit's `sky130_fd_sc_hd__inv_1`, `sky130_fd_sc_hd__fa_1`, `sky130_fd_sc_hd__ha_1`, `sky130_fd_sc_hd__buf_1` and `sky130_fd_sc_hd__buf_4` and characterises them at tt_025C_1v80 into `build/reference` |
| `make report` | writes `doc/comparison.rst`, the library guide `doc/library.rst` and the datasheets in `doc/cells` from the Liberty files, the last whole runs of both sign-off configurations and the routed block's report. `make report DOC=build/report` writes them to `build/report` instead |
| `make views` | copies the LEF views, the Liberty files and the Verilog models from `build` into `lef`, `lib` and `verilog`, the committed views |
| `make block` | places and routes the block of a plan with OpenROAD and streams its GDS, into `build/block/MODULE.*`. The default plan is the 4 x 4 multiplier (`block/plans/multiplier4.py`), and `make block PLAN=block/plans/slice.py` builds the slice |
| `make block-check` | runs the drive-rule check, OpenROAD's `check_antennas` and the gate-level testbench on the routed block of the same `PLAN` |
| `make hvi-check` | holds every diffusion and tap to its hvi enclosure of 0.18 um (diff/tap.22) with `rules/hvi_enclosure.py`, in each cell of `build/gds` alone, in the cells abutted in three rows, and in the routed block of the same `PLAN` |
| `make block-compare` | extracts the routed block of the same `PLAN` with Magic, times it and reports its power with OpenSTA, simulates it in ngspice and judges the comparison's bounds |
| `make test` | runs the tests |
| `make check` | runs `make`, `make reference`, `make block-check`, `make hvi-check`, `make block-compare` and `make test`, signs off both configurations, prints `signoff/pending`, then runs `make report DOC=build/report` and fails if `doc/comparison.rst`, `doc/library.rst` or any file of `doc/cells` differs from the one just written |
| `make clean` | removes `build` |

`make` never writes into `lef`, `lib` or `verilog`: the sign-off compares the committed views with the ones just built, so you run `make views` when you mean to change them.

The cells are listed once, as `CELLS` in the Makefile. `make block` passes that list to the flow (`AHV_CELLS`) and to the stream script (`-rd cells=`), and both stop without it. The `[library]` cells of `signoff/ahv.toml` and the layout generators must name the same cells, which `make test` checks.

## The routed block

The routed block reduces the 16 partial products of a 4 x 4 unsigned multiplier (ppI_J = a[I] & b[J], of weight 2^(I+J), in columns of weight 1 to 64) to the two rows of a final adder. It uses every row cell of this release:

| cell | count |
|---|---|
| `ahv_inv_1` | 7 |
| `ahv_inv_4` | 11 |
| `ahv_cmp32_1` | 2 |
| `ahv_cmp42_1` | 1 |
| `ahv_fa_1` | 1 |
| `ahv_ha_1` | 1 |
| `ahv_buf_1` | 9 |
| `ahv_buf_4` | 5 |
| `ahv_conb_1` | 1 |

`block/generate.py` writes a block's structural Verilog and its testbench from a plan in `block/plans`, which names the module, the cell of each role, the columns of partial products and the height to reduce them to. The committed `block/PLAN.v` and `block/PLAN_tb.v` are its output for the plan `block/plans/PLAN.py`, and `make test` fails when they are older than the plan. You write them again with `.venv/bin/python block/generate.py block/plans/multiplier4.py block/multiplier4.v --testbench block/multiplier4_tb.v`, and `make block` writes them for a plan that has none.

The generator checks each cell against its role from the cell's Verilog model and schematic, and refuses a plan whose cell does not fit with a message that names the cell and the role.

| role | cell in both plans | function required |
|---|---|---|
| `inverter` | `ahv_inv_1` | Y = !A |
| `driver` | `ahv_inv_4` | Y = !A |
| `compressor` | `ahv_cmp32_1` | SUM + 2 CARRY is the count of ones of its three inputs |
| `full_adder` | `ahv_fa_1` | as `compressor` |
| `half_adder` | `ahv_ha_1` | SUM + 2 CARRY is the count of ones of its two inputs |
| `compressor42` | none | SUM + 2 (CARRY + COUT) is the count of ones of its five inputs, and COUT does not change with the fifth input (CIN) |
| `buffer` | `ahv_buf_1` | X = A |
| `strong_buffer` | `ahv_buf_4` | X = A |
| `tie` | `ahv_conb_1` | HI = 1 and LO = 0 |

A plan must name the inverter, the driver and the compressor, and may leave out the rest. It names both buffers or neither, and a plan with a 4:2 compressor must name a tie.

The generator's tests take the schematic and model of `ahv_cmp42_1` from `tests/cases/block`.

### Reduction

The columns are reduced from the lowest weight up. A column that holds no more bits than the height passes them on as outputs. In each column that holds more, the cells are taken in this order:

1. A 4:2 compressor takes four partial products where the column holds at least four of them and at least three bits over the height, so that the column does not fall below the height. Its CIN is tied to 0.
2. A half adder takes a column that is exactly one bit over the height, where the bits that it leaves beside its sum are adder outputs, so that no partial product reaches an output uncompressed.
3. Otherwise a 3-2 compression takes the next role of the plan's `ORDER` (`ahv_cmp32_1`, then `ahv_fa_1`).

The generator tracks the polarity of every net. A self-dual cell, such as a 3-2 or 4:2 compressor or a full adder, may take all its inputs inverted and then gives inverted outputs, so one `ahv_inv_4` both drives a pass-through input and flips it. A cell that is not self-dual always takes true inputs. Every input that reaches a source or drain in a cell's schematic gets its own `ahv_inv_4`.

### Ties

One `ahv_conb_1` serves the block, and it is placed only where a position or an input is tied. A tie output is no restoring driver, so it drives gates only and never a pass-through input directly.

The block hands `HEIGHT` rows to the final adder. A column that ends with fewer bits than `HEIGHT`, or a column between the lowest and the highest that ends with none, leaves positions of the upper rows empty. Each such position is still an output port, driven by LO of the tie through its own `ahv_buf_1`, so every row holds a bit in every column and the final adder reads a defined 0 at the tied positions. The generator lists them in the netlist's header (`Tied to 0`). It refuses a plan whose tied position has no buffer to leave through, or whose buffer takes its input on a source or drain. Without a tie in the plan, a short column stays short.

A carry input that a 4:2 compressor leaves unused is held at a logical 0 in the polarity that its cell is worked in, because a first-level cell that is fed inverted would read a tie low as a 1 (design review case R4-4). A pass-through input, such as the CIN of `ahv_cmp42_1`, takes the tie through its own `ahv_inv_4`.

| input | cell worked true | cell worked inverted |
|---|---|---|
| pass-through | HI through `ahv_inv_4` | LO through `ahv_inv_4` |
| gate only | LO | HI |

### Outputs

Where the plan names the buffers, every block output leaves through one. A bit that comes from a pass-gate output leaves through `ahv_buf_4`, and any other bit through `ahv_buf_1`. A partial product that no cell takes, such as the bits of the columns of weight 1, 2 and 64, is a block input and leaves through `ahv_buf_1`. A plan without buffers must compress every partial product, because an input port cannot drive an output port, and the generator refuses it otherwise (`partial product pp0_2 reaches output w4_0 uncompressed, and the plan names no buffer to carry it there`). An output counts as a pass-gate output when a transistor in its cell's schematic joins it to a net other than VPWR and VGND, which holds for every output of `ahv_cmp32_1` and `ahv_cmp42_1`. Such an output has no drive of its own. An inverted bit is first restored by `ahv_inv_1` and still leaves through the buffer of the output that it came from, so the output stage does not change with the polarity that the generator picks. Without buffers in the plan, an inverted bit is restored by `ahv_inv_1` and a true bit is the output itself.

### The multiplier

The plan `block/plans/multiplier4.py` (module `ahv_mult4_cc`) takes every column, and its 3-2 compressions take `ahv_cmp32_1` and `ahv_fa_1` in turn.

| column | cells | bits left |
|---|---|---|
| 1 | none | `pp0_0` (`w1_0`), and `w1_1` tied to 0 |
| 2 | none | `pp0_1` and `pp1_0` (`w2_0`, `w2_1`) |
| 4 | `ahv_cmp32_1` on the three partial products | its SUM (`w4_0`), and `w4_1` tied to 0 |
| 8 | `ahv_cmp42_1` on the four partial products, its CIN tied to 0 | the carry of column 4 (`w8_0`) and its SUM (`w8_1`) |
| 16 | `ahv_fa_1` on the three partial products, then `ahv_ha_1` on CARRY and COUT of the 4:2 compressor | both SUMs (`w16_0`, `w16_1`) |
| 32 | `ahv_cmp32_1` on the two partial products and the carry of the full adder of column 16 | the carry of the half adder of column 16 and the SUM (`w32_0`, `w32_1`) |
| 64 | none | `pp3_3` and the carry of column 32 (`w64_0`, `w64_1`) |

The CIN of the 4:2 compressor is left unused, so it takes the tie cell's LO through its own `ahv_inv_4`, in the polarity that the compressor is worked in. Its testbench forms the partial products from a and b and applies all 256 pairs. The two rows, added with their weights, must equal a x b, and an unknown output counts as a mismatch.

### The slice

The slice plan stays as a second plan, which `make block PLAN=block/plans/slice.py` builds.


The slice takes the columns of weight 4, 8 and 16 of the 4 x 4 multiplier, 10 partial products, and reduces them to two rows of weights 4 to 32. Its 3-2 compressions take `ahv_cmp32_1` and `ahv_fa_1` in turn.

| column | cells | bits left |
|---|---|---|
| 4 | `ahv_cmp32_1` on the three partial products | its SUM (`w4_0`), and `w4_1` tied to 0 |
| 8 | `ahv_fa_1` on three partial products, then `ahv_ha_1` on the fourth and the carry of column 4 | both SUMs (`w8_0`, `w8_1`) |
| 16 | `ahv_cmp32_1` on the three partial products, then `ahv_ha_1` on the two carries of column 8 | both SUMs (`w16_0`, `w16_1`) |
| 32 | none | the two carries of column 16 (`w32_0`, `w32_1`) |

The slice holds every row cell of the library:

| cell | count |
|---|---|
| `ahv_inv_1` | 4 |
| `ahv_inv_4` | 6 |
| `ahv_cmp32_1` | 2 |
| `ahv_fa_1` | 1 |
| `ahv_ha_1` | 2 |
| `ahv_buf_1` | 5 |
| `ahv_buf_4` | 3 |
| `ahv_conb_1` | 1 |

The testbench applies all 1024 input vectors and adds the two rows with their weights, `w4_1` included, against the weighted sum of the partial products. An unknown output counts as a mismatch.

### Flow

One flow (`block/flow.tcl`) serves every plan. `make block` writes the plan's netlist if it is missing, then `python -m ahv.block.floorplan` reads the module name and the cells from the netlist and their sizes from the LEF, and writes the module, netlist, output prefix and core size to `build/block/MODULE.tcl`. `block/tech_tcl.py` writes the row numbers of `ahv.tech` to `build/block/tech.tcl`. The flow reads both files through `AHV_BLOCK` and `AHV_TECH`, so no name or size is typed in it.

The core is 56 sites (26.88 um) wide, narrower than 28 um as in design review case DR6, with a tap every 14 um (`tapcell -distance 14`). It has the fewest rows that keep the netlist's cells at or below 65% of the core, the figure in `ahv.tech` (`BLOCK_UTILISATION`). The slice routed clean at 62% of its 56 x 6 sites. Taps and fill are added by the flow and are not counted.

| plan | module | core | cells, taps and fill left out | utilisation |
|---|---|---|---|---|
| `block/plans/multiplier4.py` | `ahv_mult4_cc` | 56 sites x 10 rows, 26.88 x 40.70 um | 644.69 um2 | 58.9% |
| `block/plans/slice.py` | `ahv_slice_c2_c4` | 56 sites x 6 rows, 26.88 x 24.42 um | 408.30 um2 | 62.2% |

The figures of the table come from `make block` and `make block PLAN=block/plans/slice.py` with OpenROAD 26Q2, which wrote `build/block/ahv_mult4_cc.report` and `build/block/ahv_slice_c2_c4.report`. With its 6 taps the multiplier fills 61.1% of its core of 1094.02 um2. Its five 3-2 compressions (two `ahv_cmp32_1`, one `ahv_fa_1` and the two stages of `ahv_cmp42_1`) cost 128.94 um2 of cell area each, the cell area of the block over their count.

The flow writes `build/block/MODULE.odb`, `.def`, `.v` (the routed netlist), `.log`, `_drc.rpt` and `.report`, a line for each figure of the library guide, and the stream script writes `build/block/MODULE.gds`. The `[routed]` block of `signoff/ahv.toml` is the multiplier's. In `make block` of the multiplier, detailed routing ended with 0 violations, and the whole `signoff run signoff/ahv.toml` of the CI run of 64fd094 passed `routed` with 14 of 14 items.

`make block-check` holds the routed netlist to the drive rule (`python -m ahv.block.drive_rule`), in which `ahv_inv_4` and `ahv_buf_4` are the restoring x4 outputs. It runs `check_antennas` on the routed database (`block/antenna.tcl`) and fails on any violation, and also when no input pin of the block carries a gate area, because the check would then judge nothing. It then runs the gate-level testbench on the routed netlist. On the multiplier, `check_antennas` judged 48 input pins and found 0 net and 0 pin violations, so the flow has no `repair_antennas` step, and the testbench gave 256 of 256 products right.

The library guide gives the block's cells by type, core area, utilisation and cell area per 3-2 compression from `build/block/MODULE.report`.

### Timing and power against ngspice

`make block-compare` holds OpenSTA's timing and power of the routed block against ngspice on the block's own layout. Magic extracts `build/block/MODULE.gds` with the sky130A technology into a flat netlist with parasitic capacitance and no resistance (`block/extract.tcl`, which writes `build/block/MODULE_extracted.spice`), in which every transistor is a g5v0d10v5 device of the kit. OpenSTA reads the routed database, the committed Liberty of the corner and the parasitics that OpenROAD's `extract_parasitics` finds with `$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules` (`block/timing.tcl`). Those are the kit's RC rules for sky130hd, and they serve for this block because it is routed on the same metal stack, taken from the kit's sky130hd technology LEF. The decks take the corner headers and model files of the characteriser, with the `[spice]` options of `signoff/ahv.toml`, and each ngspice run uses one thread.

Both sides see the same edges and loads:

| item | value |
|---|---|
| input edge | a straight ramp of 0.1 ns (20 to 80%) at tt_025C_3v30 and 0.2 ns at tt_025C_1v80, the third slew of the tables |
| output load | 10 fF on every output |
| timing | tt_025C_3v30 and tt_025C_1v80 |
| power | tt_025C_3v30, 50 changes of the input vector drawn with the fixed seed 18 |

OpenSTA writes up to 40 of the slowest paths to each output. The slowest of them may need side states that conflict (through `ahv_cmp42_1`, X2 to CARRY falling as X2 rises needs X1 and X3 apart, which moves COUT, the other input of the half adder that follows), so `python -m ahv.block.bench` takes, slowest first, the first path for which a single-input change moves each net with the edge that OpenSTA gives it while the side inputs of its stages hold, from the gate-level model of the routed netlist, and compares that path. Only the inputs that reach the stages of the path take both levels, and the rest stay at 0. ngspice runs every change of a corner in one transient, each in a step 2.5 times as long as OpenSTA's slowest path, and the run fails if an output is more than 10% of VDD from the level of the gate-level model at the end of a step. A delay runs from the input's 50% crossing to the output's last 50% crossing. The slowest change of a path is set against OpenSTA's arrival. The same is done for the fastest path to one output, the one whose fastest path has the most stages, with the fastest change set against OpenSTA's `-path_delay min`, because the Liberty holds only the slowest side state and a hold check would read that path's delay from it.

For power, ngspice gives the energy that VPWR delivers over the whole run, leakage and glitches included. OpenSTA's `report_power` (`block/power.tcl`), multiplied by the length of the run, gives the Liberty's internal energy of every output change, half C V2 for every change of a net that a cell drives (the output loads included), and the Liberty's leakage. Its activities come from a VCD of the settled levels of the same vectors, which the bench writes from the gate-level model, so it counts no glitch. Neither side counts the charge that the sources of the block's inputs deliver. The Liberty's power templates name their slew axis `input_transition_time`, because `report_power` stops with STA-0226 (unsupported table axes) on `input_net_transition`, the name of the delay templates.

`python -m ahv.block.compare` judges three rows at their corners and prints each ngspice run's core-seconds:

| row | what it measures | bound | where |
|---|---|---|---|
| `block_sta_fast_pct` | how much faster OpenSTA's slowest path to an output is than ngspice's slowest change, worst over the outputs | at most 2% (design review case DR2) | tt_025C_3v30, tt_025C_1v80 |
| `block_sta_slow_pct` | how much slower it is, worst over the outputs | at most 25% (DR2) | tt_025C_3v30, tt_025C_1v80 |
| `block_power_error_pct` | OpenSTA's energy against ngspice's, either way | at most 15% | tt_025C_3v30 |

It fails on a row that misses its bound unless `signoff/pending` lists it as `library:block:ROW/CORNER`, and on a listed row that is met. It also fails on a missing or garbled input, and when OpenSTA finds no path to an output that the plan's netlist does not tie to 0. The comparison runs outside the sign-off, because a sign-off bench must hold a cell of the library. Its deck must instantiate one, or its command must read that cell's netlist, and this bench simulates the block's flat extraction.

In `make block-compare` with OpenROAD 26Q2 and ngspice-45 on commit 0aa2e32, which wrote `build/block/ahv_mult4_cc_compare/summary.json`, the block gave these figures:

| corner | OpenSTA faster, worst | OpenSTA slower, worst | fastest path to `w16_1` in OpenSTA, against ngspice with pp2_1 rising only | late derate that would meet 2% |
|---|---|---|---|---|
| tt_025C_3v30 | 3.55% (`w64_0`, 0.2159 against 0.2239 ns) | 22.2% (`w32_0`, 1.5773 against 1.2910 ns) | 2.5% below ngspice (0.7656 against 0.7850 ns) | 1.61% |
| tt_025C_1v80 | 3.47% (`w64_0`, 0.5306 against 0.5497 ns) | 24.2% (`w32_0`, 4.1550 against 3.3452 ns) | 6.0% below ngspice (1.968 against 2.093 ns) | 1.52% |

OpenSTA misses the fast bound at both corners, on three of twelve outputs at tt_025C_3v30 and five at tt_025C_1v80. The paths through a single `ahv_buf_1` (`w1_0`, `w2_0`, `w64_0`) miss by as much as those through an `ahv_inv_4` and a compressor, so a derate on the driver and pass-gate pairs alone would not meet the bound. A derate on every path would, but at tt_025C_1v80 it would carry `w32_0` past the 25% slow bound, so no derate is applied. In a comparison of the extracted netlist with OpenROAD's SPEF, made outside the bench on the block without `ahv_cmp42_1`, Magic gave the 30 port nets of the block a median 25% more wire capacitance than OpenROAD, once each cell's own capacitance on its pin was taken out of Magic's figure. Both misses stand in `signoff/pending`. The tables hold the slowest side state, so OpenSTA's minimum delays can be later than a real change, and a hold check with this Liberty is not conservative. The bench times the fastest path only with the edge that OpenSTA's path takes (pp2_1 rising), in the side states that carry it, so its figure does not bound the earliest change.

The power run took 229.5 ns, 51 vectors of 4.5 ns. ngspice gave 157.76 pJ from VPWR and OpenSTA 134.31 pJ (68.40 internal, 65.91 switching, 0.00 leakage), 14.9% below ngspice, just within the bound. OpenSTA counts no glitch, and no charge that an input takes through a pass gate from its driver to the load beyond it. The three ngspice runs took 98, 101 and 163 core-seconds in that run.

The library guide gives the timing and power tables from `build/block/MODULE_compare/summary.json`.

## Timing views

The Liberty files `lib/ahv__CORNER.lib` come from the project's own characteriser (`python -m ahv.characterise`), which simulates with ngspice the very netlists that `signoff extract` writes, with the kit's `libs.tech/combined` models and the `[spice]` options of `signoff/ahv.toml`. Each job is one input pin of one cell at one corner, in its own folder under `build/characterise`, and each ngspice run uses one thread. Liberty is read and written through the `liberty-parser` package.

| item | how it is characterised |
|---|---|
| input edge | a straight ramp; the table's slew is its 20 to 80% time |
| delay | 50% of the input to the last 50% crossing of the output |
| slew | 20 to 80% of the output's last edge |
| tables | 7 slews by 7 loads, and 5 by 5 for `ahv_cmp42_1` (the first three, the fifth and the last of each), whose 32 side states a pin make it the costliest cell to characterise; the loads end at each cell's `max_capacitance` (`ahv_inv_1` 50 fF, `ahv_inv_4` 150 fF, `ahv_cmp32_1` 30 fF, `ahv_cmp42_1` 30 fF, `ahv_fa_1` 50 fF, `ahv_ha_1` 50 fF, `ahv_buf_1` 50 fF, `ahv_buf_4` 150 fF), the slews at 1.5 ns at tt_025C_3v30, scaled for the other corners |
| side states | every state is simulated on a grid of the first, middle and last slews and loads (9 points). At each other point, a state is simulated where it comes within 5% of the slowest delay or the greatest output slew of its output edge at a corner of the grid cell around the point. Of two or more states with the same edge and moved outputs whose delays and slews lie within 0.5% of each other at all 9 grid points, only the slowest is simulated between grid points |
| table entries | at every point, the delay is that of the slowest state simulated there, so a min-delay (hold) check reads each arc at its slowest side state and is not conservative; the slew is the greatest over those states, which need not be the slowest one's |
| simulator | ngspice in the kit's compatibility mode (`ngbehavior=hsa`, from the kit's `libs.tech/ngspice/spinit`, which is copied into each run folder as `.spiceinit`, so ngspice reads it in place of one in HOME), `trtol=0.3`, and a largest step of a quarter of the input ramp or 2% of the window, whichever is longer. The block bench, the pin-load run and the second simulations of the tests start ngspice the same way |
| pin capacitance | charge over swing at the smallest load, the largest over every side state and edge |
| energy | an input edge's energy is what VPWR gives beyond its static current, less C V2 of every rising load that VPWR charges, another output's load as well as the arc's own; a load that an input charges through a pass gate is left in. Each edge's energy is booked once, on the first output of the cell's model that it moves (SUM of every adder, because SUM moves with every input edge), and every other output that the edge moves takes nothing from it. An output's `rise_power` from a pin is then the mean, over every side state in which that pin's edge makes the output rise, of the energy booked on it, and likewise `fall_power`, so a power tool that adds the tables of every output that toggles counts each edge once. The energy tables hold the 3 x 3 grid of screened points (first, middle and last slew and load), where every side state is simulated. Which loads VPWR charges is told for every state from how its charge grows between the smallest and the largest load of the grid. VPWR may charge some of several rising loads while inputs charge the others (`ahv_cmp42_1`, X1 rising with X2 low, X3 and X4 high and CIN low, where COUT follows X3 and SUM comes from the inverter), and then that count is taken off, because every output at a point has the same load. Where the growth lies more than 0.3 from a whole count but within the rising loads, VPWR shares a load with an input through a pass gate while the select moves (`ahv_cmp32_1`, X2 rising with X1 low and X3 high), so the share measured at each slew row of the grid is taken off in place of a whole C V2. Where VPWR charges every rising load and its charge grows by more, up to one load for each output that the edge holds, the rest is a glitch on a held output that goes back to ground (the CARRY race of a stage at slow input slews, `ahv_cmp42_1`, X2 rising from all inputs low at tt_025C_1v80), so it stays in the energy |
| leakage | power from every source in each input state, at the `gmin` of `signoff/ahv.toml` |

The energy rule is held to ngspice on a sequence, not on one arc: `tests/test_energy_sequence.py` makes all 24 single-input changes of `ahv_fa_1` in one run at tt_025C_3v30, 0.2 ns and 10 fF, and adds the Liberty's energy of every output that toggles and C V2 of every rising load. The sum must come within 5% of VPWR's energy in the run. With the Liberty of this release it is 5,367 fJ against 5,374 fJ in ngspice, and with the energy of every edge on every output that it moves, the rule before this one, it was 9,943 fJ. Sign-off's own energy comparison takes one side state's rise plus fall energy of each arc, which this rule does not give, so `signoff/ahv.toml` and `signoff/hd_reference.toml` name energy in `[models] differs` with that reason.

Each output's `max_capacitance` is the last load of its tables. At that load and the smallest slew of the table, where the output's edge comes from its own drive and not from the input's ramp, no output's 20 to 80% slew exceeds the bound of its corner. COUT of `ahv_cmp42_1` rising after X2 rises with X1 high and X3 low comes closest at every corner, because COUT is its first stage's CARRY, which then follows x2d through the multiplexer while the long second X2 inverter drives it, as CARRY of `ahv_cmp32_1` does. At 33 fF, 10% past its `max_capacitance`, it exceeds the bound (separate ngspice runs of the extracted netlist in `test_slew_bound_crossed_past_max_capacitance`, which runs whichever arc comes closest):

| corner | bound (ns) | greatest at `max_capacitance` (ns) | COUT of `ahv_cmp42_1` at 33 fF (ns) |
|---|---|---|---|
| tt_025C_3v30 | 0.88 | 0.866 | 0.939 |
| ss_100C_3v00 | 1.26 | 1.239 | 1.342 |
| ff_n40C_3v60 | 0.62 | 0.606 | 0.658 |
| tt_025C_1v80 | 2.49 | 2.439 | 2.653 |

At the largest slew of the table, a pass-through output follows its input's ramp instead (X3 of `ahv_cmp32_1` gives 1.64 ns for a 1.5 ns input at tt_025C_3v30), so no bound is stated there. Every table entry, the ones at `max_capacitance` included, comes from a transient whose output ends within 10% of its rail, because the characteriser rejects any other.

The transition tables rise with load, except the positive_unate `fall_transition` of X3 of `ahv_cmp32_1` to SUM and CARRY, which falls by up to 1.8% between neighbouring loads at the fourth input slew of the table and above, the same table of X3 of `ahv_cmp42_1` to COUT, its first stage's CARRY (by up to 1.7%), and one entry of X1 to CARRY at ff_n40C_3v60 (0.1601 ns at 0.3 fF, 0.1597 ns at 0.9 fF).

The capacitance of a pass-through input that reaches an output grows with the output load, because the input charges that load through a transmission gate: X3 of `ahv_cmp32_1` at tt_025C_3v30 takes 11.4 fF at the smallest load (`lib/ahv__tt_025C_3v30.lib`) and 41.1 fF with 30 fF on both outputs (charge over swing, 50 ps slew, X3 falling with X1 low and X2 high, printed by `test_pass_through_capacitance_against_load` in `tests/test_second_simulation.py`). X1 and X2 reach only xor12 inside the cell, so theirs stays at 19.9 and 25.9 fF at either load in the same test. The Liberty gives the smallest-load figure, as the sign-off measures it, so no `[models] differs` entry is used. The drive rule (an `ahv_inv_4` on every pass-through input) covers the rest, and `make block-compare` measures its effect on the paths of the routed block. The datasheet of `ahv_cmp32_1` gives both figures of each of its inputs.

The characteriser is held to the kit's own tables by a second configuration, `signoff/hd_reference.toml` (kind `models`). It characterises the kit's `sky130_fd_sc_hd__inv_1`, `sky130_fd_sc_hd__fa_1`, `sky130_fd_sc_hd__ha_1`, `sky130_fd_sc_hd__buf_1` and `sky130_fd_sc_hd__buf_4`, extracted from the kit's layouts, at tt_025C_1v80 on the kit's own table indices, with their functions and areas from the kit's Liberty. The Liberty written for them stays in `build/reference`, because these cells are a yardstick and not part of the library. The sign-off bounds the median over the five cells together, which is 7.3%. Taken alone, `sky130_fd_sc_hd__buf_1` lies a median of 10.2% from the kit's tables, most of it in the rising output (16% in `rise_transition`, 12% in `cell_rise`).

`ahv_conb_1` has no input, so its Liberty cell holds the functions of HI ("1") and LO ("0"), the area and the leakage of its one state, and no arc, `max_capacitance` or leakage condition.

The Verilog models get a `specify` delay for every arc from the typical Liberty (tt_025C_3v30), at an input slew of 0.1 ns and a load of a tenth of the output's `max_capacitance`, which are the third slew and the third load of each table (`python -m ahv.views.verilog`). Where an arc is split by sense, the slower of the two is used.

## Sign-off

You need the installed `signoff` command, which judges what the project has built. Only a run whose last line reads SIGNOFF PASS counts as signed off. SIGNOFF OPEN means that every check that failed is an open item listed in `signoff/pending`.

The sign-off's drc, abutment and routed checks do not judge the rule that hvi must enclose every thick-oxide diffusion and tap by 0.18 um (diff/tap.22), which the kit's KLayout deck does not hold. A cell meets it inside the row through its own hvi, which spans the row and reaches 0.18 um past each side, but on the outer row of a block nothing lies beyond the rail. Every diffusion and tap is therefore drawn at least 0.18 um inside the row's edges, and the substrate tap of `ahv_tap_1` sits 0.18 um above VGND. `make hvi-check` runs the project's own rule, `rules/hvi_enclosure.py`, with KLayout on each cell alone, on all cells side by side in three abutted rows with the middle one flipped, and on the routed block, and `make check` stops if it finds a marker.

### Release

A release is cut only when `signoff run signoff/ahv.toml --release` prints SIGNOFF PASS and `signoff/pending` is empty. Every row of `signoff/pending` therefore stops a release. A row that stands for a failing check of the sign-off (`ahv:goals:...`) fails the `--release` run itself, because nothing may be open there. A row of the project's own (`library:...`) names work that the release still lacks and that the sign-off does not judge. The list holds only the rows that this release cannot close:

| row | why it is still open |
|---|---|
| `ahv:goals:ahv_cmp42_1.area_um2` | `ahv_cmp42_1` takes 46 sites against its goal of 45, because the inverter is drawn between the stages and neither 3-2 stage can end on one of its nets. A layout with the inverter inside a stage has not been drawn |
| `library:stretch:hazard_dip`, `library:stretch:hazard_recovery`, `library:stretch:hazard_mismatch_dip` | the CARRY hazard of `ahv_cmp32_1` misses the stretch bounds of the specification on its dip, its recovery and its dip over mismatch; the sign-off prints these rows and gates nothing on them |
| `library:ci:core_seconds` | `.ci/run` took 6,123 core-seconds on a clean clone of commit b3558be, past the budget of 6,000 that keeps CI within 60 minutes on 2 cores; the characteriser's pin jobs take 2,586 of them |
| `library:block:block_sta_fast_pct/tt_025C_3v30`, `library:block:block_sta_fast_pct/tt_025C_1v80` | OpenSTA reads the routed block up to 3.55% and 3.47% faster than ngspice on its extracted layout, against at most 2%, on buffer-only paths as well; the parasitics that OpenROAD extracts with the kit's sky130hd rules hold less wire capacitance than Magic's |

In this release `signoff run signoff/ahv.toml --release` ends with SIGNOFF FAIL: its goals check fails on the area goal of `ahv_cmp42_1`.

## Documents

| document | what it holds |
|---|---|
| `doc/library.rst` | the row numbers as built, the cells with their width, area and transistor count, the typical timing of every arc, the CARRY hazard at every corner, the routed block, and OpenSTA's timing and power of the block against ngspice, generated by `make report` (`python -m ahv.views.library_doc build/signoff/ahv/report.json doc/library.rst --block build/block/ahv_mult4_cc.report --compare build/block/ahv_mult4_cc_compare/summary.json`) after a whole sign-off run and `make block-compare` |
| `doc/comparison.rst` | area, delay, slew, energy and leakage of every adder and buffer against `sky130_fd_sc_hd__fa_1`, `sky130_fd_sc_hd__ha_1`, `sky130_fd_sc_hd__buf_1` or `sky130_fd_sc_hd__buf_4`, and area and slowest path to SUM of `ahv_cmp42_1` against two `sky130_fd_sc_hd__fa_1`, generated by `make report` after both sign-off runs |
| `doc/cells/CELL.rst` | the datasheet of each `[library]` cell of `signoff/ahv.toml`, with its layout picture `doc/cells/CELL.svg`, generated by `make report` after both sign-off runs |
| `doc/design_review.rst` | the failing cases found in the plan, their fixes and the test or run that covers each |

### Datasheets

`python -m ahv.views.datasheet` writes a page for every cell that `[library]` of `signoff/ahv.toml` lists, so a new cell gets its datasheet as soon as it is listed there. The pages are written from the report of a whole `signoff run signoff/ahv.toml`, and a partial run is refused. Each page gives, in this order:

1. what the cell does and where you use it,
2. its pins, with direction and function from the Verilog model and the Liberty,
3. a picture of its layout, drawn from `build/gds/CELL.gds` through gdstk on nwell, diff, tap, poly, li1 and met1, with the width in sites and the area,
4. the capacitance of each input at tt_025C_3v30,
5. each arc's delays and output slew at tt_025C_3v30 and tt_025C_1v80 for 100 ps and 10 fF, and at the slowest of the four corners,
6. the energy of each arc and the leakage of each input state at tt_025C_3v30,
7. its limits: `max_capacitance`, the drive rule, the rows of the specification and the goals that name the cell, the CARRY hazard where it applies, and the open items of `signoff/pending` and the listed misses that name the cell,
8. its ratios beside the kit cell of the comparison, where it has one.

A part that does not apply, such as the timing of a tap cell, says so and why. Every figure names the run or the file that it comes from.

The capacitance of a pass-through input with every output at its `max_capacitance` comes from `python -m ahv.views.pin_load`, which runs the characteriser's own transients on the extracted netlist at tt_025C_3v30, over every side state and edge and at both ends of the slew index, and writes `build/pin_load.json`. It fails unless its figure at the smallest load lies within 2% of the Liberty's, because the extracted netlist and the committed Liberty would then come from different builds. The listed misses are the strict xfail cases of `tests`, which the writer collects with pytest. A non-strict xfail fails the writer, because it could pass unseen.

## Planted faults

The sign-off plants each fault of `signoff/ahv.toml` in a copy of the project and expects a named check to fail. The patches are in `tests/faults/`. Each cuts an inner net where one stage drives the next, because a full adder is symmetric in its inputs and a swapped input would prove nothing.

| fault | what it cuts | must fail |
|---|---|---|
| `xor_cut_layout` | the XOR net of `ahv_cmp32_1` between the XOR-XNOR module and the gates it drives, in the layout only | `lvs` |
| `xor_cut_design` | the same net in the schematic and the layout, so that the views agree | the `truth` row of `ahv_cmp32_1` |
| `xor42_cut_layout` | the XOR net `xor12_b` of the second stage of `ahv_cmp42_1` between its XOR-XNOR module and the gates it drives, in the layout only | `lvs` |
| `xor42_cut_design` | the same net in the schematic and the layout | the `truth` row of `ahv_cmp42_1` |
| `fa_carry_cut_layout` | the inverted carry `coutb` of `ahv_fa_1` between the carry stage and the gates of the sum stage, in the layout only | `lvs` |
| `fa_carry_cut_design` | the same net in the schematic and the layout | the `truth` row of `ahv_fa_1` |
