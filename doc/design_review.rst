Design review
=============

Before any design work, the plan went through a design review that looked for failures in ordinary operation, at limits and mode changes, and against the budgets. A second reading of the plan and the specification added the case at the end. The tables hold each finding, its fix and what covers it today. A finding whose part is not built yet points at its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - With only the release 1 cells, OpenROAD's clock_tree_synthesis stops (RSZ-0110, RSZ-0022), and ORFS needs TIELO and buffers.
     - The release 1 block is placed and routed by the project's own script with no CTS, port buffering or repair. ORFS takes over in release 2.
     - not built yet: ``elstak:routed``, ``plan:block:bist``
   * - 2
     - serious
     - The critical-charge study takes about 43 minutes on 2 cores and would run twice.
     - The ``signoff`` bench is the only run. Runs start from .ic and last 5.5 ns, and one whole run is timed before the budget is fixed.
     - not built yet: ``plan:study:hardening``, ``plan:study:qcrit_budget``
   * - 3
     - serious
     - A logical-effort check at the fit's own h = 4 point cannot fail, because tau cancels.
     - Tau is checked against an INV_N1 ring oscillator, g of INV_S1 against a hand calculation, and INV_N1's rise over fall against its current ratio.
     - not built yet: ``plan:study:effort``
   * - 4
     - serious
     - Bisecting until Q settles finds the capture cliff, a 213 ps setup where CLK to Q is 896 ps against 606 ps.
     - Constraints are taken at a 10% push-out of CLK to Q, and an own test simulates at the Liberty values.
     - not built yet: ``plan:char:dffr_constraints``
   * - 5
     - serious
     - A short in the stack that restores the slave node raises its critical charge, so the fault's effect depends on the device.
     - The stack_short fault names the off device next to the slave node, the struck middle node, clock high and 1 stored.
     - not built yet: ``plan:fault:stack_short``
   * - 6
     - serious
     - One stacked stage on VDDL cannot meet pd_delay and pd_peak together, because the input edge couples onto Y.
     - The output stage is driven from a VDDL-level stage. Topology and sizes come from a sweep at both corners.
     - not built yet: ``plan:cell:PD_S1``
   * - 7
     - serious
     - A gate column holds one contact, because pads on tracks 4 and 5 are 0.12 um apart, under Gat.b.
     - Split contacts at y = 1.62 and 2.42 um, with poly pads 0.50 um apart.
     - ``signoff`` drc, abutment and lvs on the probe CINV_S1 (``signoff/probe.toml``), in CI run dbd4725; DFFR_S1 is not drawn yet: ``plan:cell:DFFR_S1``
   * - 8
     - serious
     - DFFR_S1 may be wider than the 36 um TAP pitch.
     - Its width is measured before the pitch is fixed, and it carries its own ties if it does not fit.
     - not built yet: ``plan:block:taps``
   * - 9
     - minor
     - ``tapcell -distance 36`` places a checkerboard with 71.82 um between TAPs inside the block.
     - ``-distance 18`` gives 36 um in every row.
     - not built yet: ``plan:block:bist``
   * - 10
     - minor
     - Active 0.105 um from a side fails TGO.a at a row end, and a two-site TAP fails NW.e1 and pSD.b.
     - Active 0.27 um and gate 0.34 um from every side, and TAP has four sites.
     - ``SIDE_TO_ACTIV``, ``SIDE_TO_GATE`` and ``TAP_SITES`` in template.rs, held by ``signoff`` drc and abutment in CI run dbd4725
   * - 11
     - minor
     - At Wp/Wn = 2 a stacked inverter's rise is 1.45 times its fall.
     - CLKBUF_S4 takes its own finger ratio, held by the locked row clkbuf_balance.
     - not built yet: ``plan:cell:CLKBUF_S4``, ``elstak:spec:clkbuf_balance``
   * - 12
     - minor
     - ORFS's remove_buffers takes out instantiated buffers, and repair may swap twins.
     - GPL_TIMING_DRIVEN = 0 and dont_touch on the block's instances.
     - not built yet: ``plan:block:orfs``

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 32 28

   * - #
     - Case
     - Rule
     - State
   * - 1
     - The critical-charge study leaves D free. If D equals the stored value, a strike on a clock node reopens a latch that reloads the same value, so the node reads "> 10 pC" and qcrit_gain never counts it.
     - In all four states D is held at the opposite of the stored value, with the master settled to the clock phase. This adds no runs.
     - holds for the plan as written; not built yet: ``plan:study:qcrit_d_opposite``

The case was found by reading and has not been simulated, because DFFR_S1 and DFFR_N1 are not drawn yet.
