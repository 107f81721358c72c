Design review
=============

Before any design work, readers who had no part in the plan were given only the requirements
and the plan, and asked to break it. Each finding below names a failing case, the fix taken
into the plan and the test or run that covers it as of this release. Where nothing covers a
part yet, the entry says not covered and names the row of ``signoff/pending`` that stands for
it. A second reading of the plan added case R2-1, a review of the revised plan, worked on the
extracted netlists of the 21-site compressor, added cases R3-1 to R3-4, and a review of the
changed plan added case R4-1. Cases R5-1 and R5-2 were found in the characterised library.

The figures of the last column come from the whole runs of ``signoff run signoff/ahv.toml``
and ``signoff run signoff/hd_reference.toml`` (signoff 1.6c) that the datasheets of this
release were generated from, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR1
     - An XOR-XNOR module that passes a level through one thick-oxide device gives about 1.86 V
       of 3.3 V and 0.71 V of 1.8 V. At 3.3 V the off transmission gate then conducts between
       the data inputs, and at 1.8 V the selected gate never turns on.
     - high
     - The module of ``ahv_cmp32_1`` is a transmission-gate XOR (X2 inverter, a transmission gate
       passing X1, and a pair fed from X2 and its complement) with an inverter for XNOR, so every
       level is passed by a complementary pair or restored. The schematic was simulated at all
       four corners before layout.
     - ``swing`` bench rows ``swing_high`` and ``swing_low`` at every corner on the extracted
       layout, in every ``signoff run signoff/ahv.toml`` (100% and 0% of VDD at all four
       corners), and ``test_operating_point_matches_benches`` in
       ``tests/test_second_simulation.py``, which holds the levels of the ``truth`` bench and the
       supply current of the ``swing`` bench at one input state against an operating point of its
       own. The simulation of the schematic before layout is not repeated in CI
   * - DR2
     - ``ahv_inv_1`` driving X1 of ``ahv_cmp32_1`` with 10 fF on CARRY. CARRY is charged by the
       driver of X1 through the transmission gate, which tables made with ideal side inputs
       leave out, so OpenSTA reads 20 to 40% fast.
     - high
     - Drive rule taken from the schematic (every input that reaches a source or drain needs an
       x4 restoring driver), ``max_capacitance`` on SUM and CARRY, and a one-sided ``chain``
       bound (OpenSTA at most 2% faster, at most 25% slower than ngspice).
     - the drive-rule netlist check (``python -m ahv.block.drive_rule``, with its cases in
       ``tests/test_drive_rule.py``), run on the routed block by ``make block-check``, and the
       one-sided bound on the routed block's OpenSTA timing against ngspice on its extracted
       layout, judged by ``make block-compare`` at tt_025C_3v30 and tt_025C_1v80. There OpenSTA
       read up to 3.55% and 3.46% fast, on buffer-only paths as much as on paths through a
       driver and a compressor, and both misses stand in ``signoff/pending``. The Liberty
       capacitance of a pass-through input is the sign-off's own measure, at the smallest load,
       with no ``[models] differs`` entry. The datasheet of ``ahv_cmp32_1`` gives each input's
       capacitance with 30 fF on both outputs as well (``python -m ahv.views.pin_load``, X3
       11.41 fF against 41.12 fF)
   * - DR3
     - Characterising ``ahv_cmp42_1`` over every side state in one process takes 12,000 to
       14,000 transients a corner, past the CI limit.
     - high
     - Work split by cell, corner and input pin, one ngspice process a job. Every side state is
       screened on a 3 x 3 grid of the table (the first, middle and last slews and loads). At
       each other point, a state is simulated only where it comes within 5% of the slowest delay
       or the greatest slew at a corner of its grid cell, and of states whose delays and slews
       lie within 0.5% at all nine grid points only the slowest is simulated. ``ahv_cmp42_1``
       takes tables of five points a side, the other cells seven. The transients run at
       ``trtol=0.3``, with a largest step of a quarter of the ramp or 2% of the window.
     - ``test_chosen_states_near_the_slowest_delay_or_slew``, ``test_twins_within_the_tolerance_in_both_orders``
       and ``test_transient_options_against_the_resimulation_tolerance``, the ``arcs`` check of
       every cell, and the characteriser's job count and core-seconds, printed by ``make lib`` in
       every CI log. In ``make`` on branch i16-land the library took 104 jobs and 2,603
       core-seconds in the pin jobs (1,787 of them for ``ahv_cmp42_1`` at four corners), 479 s
       wall on 8 cores shared with other runs. Against the greatest delay over every state in a
       run of the old characteriser, which gave nearly every state full tables at ``trtol=0.15``,
       the delays lie within -0.56% and +0.16% for ``ahv_cmp42_1`` and within -0.82% and +0.35%
       for ``ahv_cmp32_1``, ``ahv_fa_1`` and ``ahv_ha_1``, at every corner (a scratch comparison
       of the two runs' tables, not committed)
   * - DR4
     - A cut XOR node floats near mid-rail, where a 50% threshold reports no mismatch, so the
       planted fault is missed.
     - medium
     - ``truth`` counts any output settling outside 10% of a rail as a mismatch and runs from two
       power-up states.
     - ``truth`` bench row ``truth_ahv_cmp32_1`` at every corner (0 mismatches), and the
       ``[[fault]]`` ``xor_cut_design`` of the faults check of ``signoff run
       signoff/ahv.toml``, which fails that row (42 to 55 mismatches over the four corners)
   * - DR5
     - ngspice's default gmin of 1e-12 S puts thousands of times the device leakage across every
       junction.
     - medium
     - gmin is set once, to 1e-15 S, in ``[spice] options`` of ``signoff/ahv.toml``, and the
       characteriser reads it from there.
     - ``test_stated_leakage_is_the_devices`` in ``tests/test_characterise_runs.py``
       (``ahv_cmp32_1`` with all inputs low at ff_n40C_3v60, within a factor of 2 at gmin
       1e-16), in every ``make test``. A listed miss of the same file,
       ``test_inverter_high_state_leakage_is_the_devices``, shows ``ahv_inv_1`` with A high at
       that corner stated at 1.33e-5 nW against 1.76e-6 nW at gmin 1e-16, 7.5 times (pytest run
       of ``.ci/run`` on commit c939044), and the datasheet of ``ahv_inv_1`` lists it
   * - DR6
     - ``tapcell -distance 28`` gives a tap every 55.68 um, and a block narrower than 28.32 um
       gets none, so latch-up rules fail in the routed GDS.
     - medium
     - ``tapcell -distance 14``, stated in ``src/ahv/tech.py``. The tap cell is two sites
       wide, so the tap positions differ from the plan's by up to one site.
     - ``routed`` check of ``signoff run signoff/ahv.toml``, whose Magic and KLayout DRC of the
       4 x 4 block (core 26.88 um wide, 56 sites by 8 rows, from the plan's cell area and the
       utilisation bound of ``src/ahv/tech.py``) found no violation. The Magic rules include the
       latch-up distances LU.2 and LU.3
   * - DR7
     - With met1 rails only, a block of five rows has three VPWR pieces, which LVS rejects.
     - medium
     - Vertical straps with vias to every rail, and VPWR and VGND block pins, pitch in
       ``src/ahv/tech.py``.
     - ``routed`` check of ``signoff run signoff/ahv.toml``, whose LVS of the 4 x 4 block
       matched its 250 devices
   * - DR8
     - Datasheets generated before any bench values exist, or left stale after a resize, would
       pass CI.
     - medium
     - Datasheets generated after ``signoff run`` from that run's report, and compared in CI.
     - the comparison step of ``make check``, which writes the datasheets, the library guide
       and the comparison anew with ``make report DOC=build/report`` from the run just made
       and fails on any difference from ``doc/cells``, ``doc/library.rst`` and
       ``doc/comparison.rst``. The writer refuses a partial run and holds each area to the
       cell's width in its LEF. ``tests/test_datasheet.py`` holds the figures of a made-up
       library against its Liberty and report, and fails on a missing or garbled input
   * - R2-1
     - One ``ahv_inv_4`` drives X1 of four ``ahv_cmp32_1`` cells (a sign-extension bit) with
       10 fF on each CARRY, and X2 switches in all four. The driver then charges four loads
       through four transmission gates, electrically the case of DR2 again, yet the netlist
       check passes because the driver is x4, and ``chain`` passes because it has one cell a
       driver.
     - high
     - The drive rule is tightened: an x4 restoring output may drive one pass-through input and
       nothing else that reaches a source or drain, and the block's netlist check must enforce
       that count. A larger count may only be stated together with a ``chain`` case that
       switches that many cells at once.
     - ``test_x4_driver_on_two_pass_through_inputs_fails`` and
       ``test_x4_driver_on_pass_through_and_gate_fails`` in ``tests/test_drive_rule.py``, and
       ``make block-check``, which runs the check on the routed block
   * - R3-1
     - X1 falls from 111 (111 to 011) on ``ahv_cmp32_1`` with every input driven through
       ``ahv_inv_4`` and CARRY loading one ``ahv_inv_4``. CARRY follows X1 through the multiplexer
       until xor12 switches it to X3, dips past half VDD at every corner, and the next inverter
       passes the pulse on. X1 to CARRY is positive-unate, so no Liberty arc covers CARRY rising
       after X1 falls. In the review's run on the 21-site cell, the recovery at tt_025C_1v80
       (1.30 ns) came after the slowest X1 rise to CARRY rise (1.25 ns). On the 17-site cell the
       ``hazard_recovery`` row gives 2.099 ns there, in ``signoff run signoff/ahv.toml`` on
       commit 19ac4be.
     - medium
     - The ``hazard`` bench measures the dip, its time past half VDD and its recovery for every
       single-input change at every corner, with the library's drivers and loads. Those three
       are stretch rows (``hazard_dip``, ``hazard_past_half``, ``hazard_recovery``), printed and
       gating nothing. The one binding row is ``hazard_timing_margin``: for every change in which
       an output must hold, the Liberty's slowest arc from the changing input to that output, at
       the pin's slew and the load's capacitance, less the time the output takes to come back
       across half VDD, must not be negative. No circuit change was made. Of five variants
       simulated on scratch schematics outside the project's benches, only a mirror majority
       gate in place of the CARRY multiplexer removed the dip, at 8 more transistors and a slower
       fastest arc. On the 17-site cell the binding row failed at every corner (-0.074 ns at
       tt_025C_3v30, -0.294 ns at tt_025C_1v80 in ``signoff run signoff/ahv.toml`` on commit
       19ac4be), and the circuit change of R4-1 removed the crossing.
     - the stretch rows and the binding row ``hazard_timing_margin`` of the ``hazard`` bench at
       every corner, which gives 0.035 to 0.140 ns, and ``test_hazard_matches_bench`` in
       ``tests/test_second_simulation.py``. The datasheet of ``ahv_cmp32_1`` gives the worst
       figures at each corner
   * - R3-2
     - The area goals sat below what can be drawn. 31.3 um2 for ``ahv_cmp32_1`` allows 16 sites,
       against a floor of 17 (33.2112 um2), and 5.86 um2 for ``ahv_inv_1`` is three sites
       (5.8608 um2) rounded down, so neither could be met and no release could pass. A bound
       written at an exact number of sites can also fail on rounding.
     - medium
     - Each goal is a whole number of sites with its bound just above: ``ahv_inv_1`` 5.87 um2
       (3 sites), ``ahv_cmp32_1`` 33.22 um2 (17 sites).
     - the ``goals`` check of ``signoff run signoff/ahv.toml`` on the goals of
       ``signoff/ahv.limits.toml``. Since R4-1 the compressor is 19 sites (37.1184 um2), its floor
       with the new CARRY arrangement, and its goal is now 37.12 um2 (19 sites), which it meets
   * - R3-3
     - A comparison report that sets the kit's Liberty energy and leakage beside the library's
       compares unlike figures. For ``sky130_fd_sc_hd__fa_1``, COUT from A, the kit's Liberty
       gives 2.82 fJ against about 56 fJ from ngspice on its extracted layout by the definition
       used here, and ``sky130_fd_sc_hd__inv_1`` leakage differs by 4x. The kit's delay tables
       also lie about 8% (median) from ngspice, close to the 10% bar of the reference check.
     - medium
     - Every kit figure but area is taken from the project's own characteriser run on the kit's
       extracted cells. The kit's Liberty is shown for delay only, with its gap stated. A kit
       cell that still misses the reference bar after its cause is fixed in the characteriser is
       left out of the reference configuration and listed.
     - ``signoff run signoff/hd_reference.toml``, whose reference check holds the characteriser's
       tables of the five kit cells a median of 7.3% from the kit's own (at most 10%), and
       ``test_delay_in_a_fresh_run`` in ``tests/test_comparison.py``, which holds one delay of the
       comparison against a fresh ngspice run
   * - R3-4
     - The polarity tracking of the block generator assumed that every cell is self-dual. A half
       adder is not: with both inputs inverted its SUM is unchanged and its carry becomes
       NOR(a, b), so a net tagged inverted reads a = 1, b = 0 as carry 1.
     - low
     - The generator restores true polarity in front of every cell that is not self-dual.
     - ``test_cell_that_is_not_self_dual_takes_true_inputs`` and
       ``test_half_adder_block_restores_its_inputs`` in ``tests/test_block_generate.py``, and the
       gate-level testbench of the routed block over all 256 a, b pairs (``make block-check``)
   * - R4-1
     - 000 to 100 on a cell whose module forms xnor12 first, with the X1 pass devices of the
       CARRY multiplexer narrowed: the worst dip was 42 to 47% of VDD with an ``ahv_inv_4`` on
       CARRY, but 50 to 56% on an ``ahv_fa_1`` carry input and 69 to 76% on one ``ahv_inv_1``,
       whose output then went to ground, and 14 mismatch samples at tt_025C_1v80 reached 49.5%.
       The bench of that time loaded CARRY with an ``ahv_inv_4`` alone, so it could not see this.
     - high
     - The hazard rows bind at the lightest load a block gives CARRY and SUM (one ``ahv_inv_1``)
       and at ``max_capacitance``, on the held output and on the gate it drives, with the worst
       dip at nominal at most 40% of VDD and the changes that move a held output more than 10%
       repeated over 30 mismatch samples at both typical corners. Arrangements were tried in
       order of cost on scratch decks outside the project, at the light load: the cell as drawn
       (18 transistors) dipped 95% at tt_025C_3v30 and 98% at tt_025C_1v80 on its schematic
       with 2 fF on each inner net; xnor12 first with narrow X1 pass devices (18) dipped 59 to
       63% over the four corners; X2 taken through two inverters as the agree input (20) dipped 24 to 31% there, but
       37% and 61% on the extracted layout, where CARRY crossed at tt_025C_1v80. With the second
       inverter 0.7 um long (20 transistors, 19 sites) the extracted cell met every row, and it is
       the cell taken. The mirror majority gate (26) was not needed.
     - ``hazard`` rows ``hazard_held_light``, ``hazard_held_heavy``, ``hazard_driven_light``,
       ``hazard_driven_heavy``, ``hazard_dip_nominal`` (worst 32.95% at tt_025C_1v80),
       ``hazard_unsampled`` and ``hazard_timing_margin``, and ``hazard_mc`` rows
       ``hazard_mismatch_held`` and ``hazard_mismatch_driven`` (deepest dip over 60 samples
       36.8%), all passing in ``signoff run signoff/ahv.toml``
   * - R5-1
     - ngspice ran without the kit's start-up file (``ngbehavior=hsa``), so ss and ff tables
       moved: ``ahv_inv_4`` A to Y falling at ss_100C_3v00 read 39.72 against 42.8 ps.
     - high
     - Every ngspice run of the project takes the kit's start-up file.
     - ``tests/test_kit_init.py``
   * - R5-2
     - The documents called a hold check on the block's fastest path safe, but the Liberty keeps
       each arc's slowest side state, and the bench times only OpenSTA's edge (pp2_1 rising).
     - medium
     - The documents state that a hold check with this Liberty is not conservative.
     - not covered by a check
