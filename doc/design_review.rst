Design review
=============

Before any design work, the plan went through a design review that looked for failures in ordinary operation, at limits and mode changes, and against the budgets. A second review of the plan's hardening study added findings 13 to 20. The tables hold each finding, its fix and what covers it today. A finding whose part is not built yet points at its row in ``signoff/pending``.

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
     - the bench behind qcrit_gain, timed on 2 cores on the Budget page; the full table is not built yet: ``plan:study:hardening``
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

Second review
-------------

The second review read the hardening study once more, with short schematic simulations of a clocked-inverter flip-flop at ss. Findings 13 to 15 are built: the critical-charge bench (``elstak qcrit``) and the choice of DFFR_S1's circuit, described on the Hardening page.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - serious
     - D was left free. With D equal to the stored value, a strike that opens a latch reloads the same value, so a clock node reads "> 10 pC" and qcrit_gain never counts it.
     - In all four states D is held at the opposite of the stored value, with the master settled to the clock phase.
     - the bench's settle deck and strike decks; the unit test ``a_strike_deck_holds_d_opposite_the_stored_value``. In the runs on the Hardening page, the clock nodes C and CN are struck in every state.
   * - 14
     - serious
     - DFFR_S1 was to be drawn before the study that may change it. The equal-width stack can lose to the plain flip-flop in bulk, because a strike on a storage node's own junction is not blocked and the stack halves the restoring current.
     - DFFR_S1's circuit is chosen on schematics first. The equal-width twin is always reported, wider restoring stacks or split storage nodes are the further candidates, and the margin is 1.10 at both corners.
     - the Hardening page: the twin reaches 1.07 at tt and misses, and the chosen circuit widens the master keeper's pull-up. ``char/tests/dffr.rs`` holds the twin to DFFR_N1 and the chosen circuit to its candidate.
   * - 15
     - serious
     - The study did not fit CI: 2,480 runs a corner would take 26 to 36 minutes on 2 cores for both corners.
     - The sign-off bench finds each flip-flop's weakest node exactly. It strikes each pair once at the least charge so far and bisects only the pairs that upset. The full table runs outside CI.
     - the bench's time on 2 cores on the Budget page; the full table is not built yet: ``plan:study:hardening``
   * - 16
     - serious
     - The stack_short fault could not show a drop: with the clock high the slave is transparent, and a split storage node does not upset from one strike at all.
     - The shorted device is chosen once the circuit is fixed, next to a node that upsets on its own in a state where its latch holds. The clean and patched netlists are bisected in that state.
     - not built yet: ``plan:fault:stack_short``, which comes with DFFR_S1's layout
   * - 17
     - serious
     - Added corners would break the 60-minute CI: four corners would take 72 to 82 minutes.
     - A corner is locked only after a CI run on 2 cores with every corner ends within 60 minutes.
     - not built yet: ``plan:corner:ff``, ``plan:corner:ss_3v0``
   * - 18
     - minor
     - No release can be tagged while later releases' rows are pending.
     - None: the rule stands, and the releases are milestones of work until the list is empty.
     - ``signoff/pending`` itself
   * - 19
     - minor
     - The faults were scheduled a release after DFFR_S1.
     - All four [[fault]] entries come with DFFR_S1's layout.
     - not built yet: ``plan:fault:stack_short``, ``plan:fault:d_rn_swap``, ``plan:fault:d_rn_swap_both`` (stack_node_cut is built)
   * - 20
     - minor
     - The guard on DFFR_N1's widths compared DFFR_N1 with itself, so halving its keeper would lower the bar.
     - DFFR_N1's widths are fixed in a table before any candidate runs, at the full row width unless function needs less, and an own test compares the schematic with the table.
     - ``tests/cases/dffr/DFFR_N1.widths`` and the test ``dffr_n1_has_the_widths_of_its_table``
