Design review
=============

Before any design work, readers who had no part in the plan were given only the requirements
and the plan, and asked to break it. Each finding below names a failing case, the fix taken
into the plan and the test or run that covers it. Where the part does not exist yet, the row of
``signoff/pending`` that stands for it is named instead. A second reading of the plan added case R2-1.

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
     - ``swing`` bench rows ``swing_high`` and ``swing_low`` at every corner, on the schematic
       (``signoff sim ... --schematic``) and on the extracted layout (``signoff run``)
   * - DR2
     - ``ahv_inv_1`` driving X1 of ``ahv_cmp32_1`` with 10 fF on CARRY. CARRY is charged by the
       driver of X1 through the transmission gate, which tables made with ideal side inputs
       leave out, so OpenSTA reads 20 to 40% fast.
     - high
     - Drive rule taken from the schematic (every input that reaches a source or drain needs an
       x4 restoring driver), ``max_capacitance`` on SUM and CARRY, and a one-sided ``chain``
       bound (OpenSTA at most 2% faster, at most 25% slower than ngspice).
     - the drive-rule netlist check (``src/ahv/block/drive_rule.py``), run on the routed slice
       by ``make block-check``; not built yet: ``library:bench:chain``
   * - DR3
     - Characterising ``ahv_cmp42_1`` over every side state in one process takes 12,000 to
       14,000 transients a corner, past the CI limit.
     - high
     - Work split by cell, corner and input pin, side states screened at five table points,
       time step chosen for the 2 ps tolerance, budgets in measured core-seconds.
     - not built yet: ``ahv:liberty``, ``ahv:arcs``
   * - DR4
     - A cut XOR node floats near mid-rail, where a 50% threshold reports no mismatch, so the
       planted fault is missed.
     - medium
     - ``truth`` counts any output settling outside 10% of a rail as a mismatch and runs from two
       power-up states.
     - ``truth`` bench row ``truth_ahv_cmp32_1`` at every corner, and the ``[[fault]]``
       ``xor_cut_design``, which fails that row (50 to 56 mismatches over the four corners in
       the ``signoff run`` of this release)
   * - DR5
     - ngspice's default gmin of 1e-12 S puts thousands of times the device leakage across every
       junction.
     - medium
     - gmin is set once, to 1e-15 S, in ``[spice] options`` of ``signoff/ahv.toml``.
     - the ``swing`` bench prints the static current of each input state under that setting;
       the leakage test of the characteriser is not built yet (``ahv:liberty``)
   * - DR6
     - ``tapcell -distance 28`` gives a tap every 55.68 um, and a block narrower than 28.32 um
       gets none, so latch-up rules fail in the routed GDS.
     - medium
     - ``tapcell -distance 14``, stated in ``src/ahv/tech.py``. The tap cell is two sites
       wide, so the tap positions differ from the plan's by up to one site.
     - ``routed`` DRC of the slice (``block/flow.tcl``, core 26.88 um wide), whose Magic rules
       include the latch-up distances LU.2 and LU.3
   * - DR7
     - With met1 rails only, a block of five rows has three VPWR pieces, which LVS rejects.
     - medium
     - Vertical straps with vias to every rail, and VPWR and VGND block pins, pitch in
       ``src/ahv/tech.py``.
     - ``routed`` LVS of the slice
   * - DR8
     - Datasheets generated before any bench values exist, or left stale after a resize, would
       pass CI.
     - medium
     - Datasheets generated after ``signoff run`` from that run's report, and compared in CI.
     - not built yet: ``library:view:datasheets``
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
     - ``tests/test_drive_rule.py`` (an x4 output on two pass-through inputs, and on one
       pass-through input and an inverter gate, each fail the check), and ``make block-check``,
       which runs the check on the routed slice
