name = "try"

[library]
cells = ["ahv_try_1", "ahv_end_1"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
lef = ["lef/{cell}.lef"]
verilog = "verilog/{cell}.v"
tap = "ahv_end_1"

[spice]
options = "gmin=1e-15"

[[corner]]
name = "tt_025C_3v30"
process = "tt"
vdd = 3.3
temp = 25
lib = ["lib/try__tt_025C_3v30.lib"]

[[corner]]
name = "ss_100C_3v00"
process = "ss"
vdd = 3.0
temp = 100
lib = ["lib/try__ss_100C_3v00.lib"]

[[corner]]
name = "ff_n40C_3v60"
process = "ff"
vdd = 3.6
temp = -40
lib = ["lib/try__ff_n40C_3v60.lib"]

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["lib/try__tt_025C_1v80.lib"]

[[goal]]
figure = "ahv_try_1.area_um2"
max = 7.82

[[spec]]
name = "truth_ahv_try_1"
figure = "truth.mismatches_ahv_try_1"
min = 0
max = 0
cell = "ahv_try_1"

[[spec]]
name = "hazard_timing_margin"
figure = "hazard.timing_margin_ns"
min = 0
unit = "ns"
cell = "ahv_try_1"

[[spec]]
name = "hazard_dip"
figure = "hazard.dip_pct"
min = 0
unit = "%"
cell = "ahv_try_1"
stretch = true
