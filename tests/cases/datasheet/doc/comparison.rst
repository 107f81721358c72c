.. A made-up comparison for the datasheet tests.

Comparison with the kit's adders and buffers
============================================

ahv_try_1 beside sky130_fd_sc_hd__ha_1
--------------------------------------

ahv_try_1 takes 0.62 times the area of sky130_fd_sc_hd__ha_1. At tt_025C_1v80, where both run, its slowest arc is 2.75 times as slow as the kit cell's, and its arcs' energy, added up, is 0.18 times as large. At tt_025C_3v30, its own supply, against the kit cell at tt_025C_1v80, the ratios are 1.25 and 0.56.
