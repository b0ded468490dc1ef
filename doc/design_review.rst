Design review
=============

Before any design work, the plan went through a design review that looked for failures in ordinary operation, at limits and mode changes, and against the budgets. A second review of the plan's hardening study added findings 13 to 20, a third, after a feasibility draw of both flip-flops, added findings 21 to 26 on the router and the TAP pitch, a fourth, after a routed probe, added findings 27 to 31 on pin access, a fifth added findings 32 to 35 on the critical-charge bench's range, a sixth added findings 36 to 40 on the method and cost of the flip-flops' constraints, an eighth, before the release 1 block was built, added findings 46 to 48, and a ninth, after the hold tables could not be used, added findings 49 to 52 on setup and hold as one contour. The tables hold each finding, its fix and what covers it today. A finding whose part is not built yet points at its row in ``signoff/pending``.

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
     - block/flow.tcl, whose block ``signoff`` routed passes in CI run 885bedb (the Block page); the ORFS flow is not built yet: ``plan:block:orfs``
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
     - ``constraint::within_push_out`` and its unit tests, and the runs at the Liberty setup and recovery in ``char/tests/flip_flop_points.rs``
   * - 5
     - serious
     - A short in the stack that restores the slave node raises its critical charge, so the fault's effect depends on the device.
     - The stack_short fault names the off device next to the slave node, the struck middle node, clock high and 1 stored. Finding 16 moved the state to the clock low.
     - the [[fault]] stack_short (``signoff`` faults) and the own test ``the_short_lowers_the_critical_charge_of_the_stack_middle`` (see finding 16)
   * - 6
     - serious
     - One stacked stage on VDDL cannot meet pd_delay and pd_peak together, because the input edge couples onto Y.
     - The output stage is driven from a VDDL-level stage. Topology and sizes come from a sweep at both corners.
     - not built yet: ``plan:cell:PD_S1``
   * - 7
     - serious
     - A gate column holds one contact, because pads on tracks 4 and 5 are 0.12 um apart, under Gat.b.
     - Split contacts at y = 1.62 and 2.42 um, with poly pads 0.50 um apart.
     - ``signoff`` drc, abutment and lvs on the probe CINV_S1 (``signoff/probe.toml``), in CI run dbd4725, and on DFFR_N1 and DFFR_S1, with four and eight split columns, in CI run d179223
   * - 8
     - serious
     - DFFR_S1 may be wider than the 36 um TAP pitch.
     - Its width is measured before the pitch is fixed, and it carries its own ties if it does not fit.
     - superseded by finding 23
   * - 9
     - minor
     - ``tapcell -distance 36`` places a checkerboard with 71.82 um between TAPs inside the block.
     - ``-distance 18`` gives 36 um in every row.
     - superseded by findings 23 and 24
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
     - XSI_NC1, next to SA in the slave input's NMOS stack, which is off with the clock low. The own test ``the_short_lowers_the_critical_charge_of_the_stack_middle`` strikes the stack's middle diffusion with the clock low and 0 stored, on both extracted netlists: 469.8 fC clean, 137.0 fC patched, at tt in CI run d179223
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
     - ``signoff`` faults in CI run d179223: stack_short, d_rn_swap and stack_node_cut_dffr caught by lvs of DFFR_S1, d_rn_swap_both by logic of DFFR_S1, and stack_node_cut by lvs
   * - 20
     - minor
     - The guard on DFFR_N1's widths compared DFFR_N1 with itself, so halving its keeper would lower the bar.
     - DFFR_N1's widths are fixed in a table before any candidate runs, at the full row width unless function needs less, and an own test compares the schematic with the table.
     - ``tests/cases/dffr/DFFR_N1.widths`` and the test ``dffr_n1_has_the_widths_of_its_table``

Third review
------------

A feasibility draw of both flip-flops, with a scratch family of the same column kinds at main d5435d4, gave DFFR_N1 40 sites and DFFR_S1 82 sites, and the plan's TAP pitch was set from it. The change was read against the requirements with stand-in cells placed by OpenROAD's tapcell. A second simulation of the critical-charge bench, with decks written apart from the project's, reproduced both weakest pairs at tt within 1%. Findings 21 to 24 were built with the flip-flops, and the block's own TAP check of findings 25 and 26 with the release 1 block.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 21
     - serious
     - Two Metal2 jumpers of one net could land one grid step apart. Their Via1 pads then left a 0.13 um Metal1 notch on each side of the wire between them, under M1.b, because the router checked a step only against shapes already in the cell, not against its own path.
     - The router checks each jumper's pads, cut and bar against the shapes that its own path has drawn, as it does against the cell's.
     - the router cases ``jumpers_one_step_apart`` (failed before the repair) and ``jumpers_two_steps_apart`` (landings exactly two steps apart still route), the unit test ``a_jumper_keeps_the_space_from_its_own_path_and_one_nm_less_is_refused``, and ``signoff`` drc on DFFR_N1 and DFFR_S1 in CI run d179223
   * - 22
     - serious for the study
     - DFFR_S1 was compared only with a DFFR_N1 that lacks its wider master keeper, so the gain mixed what stacking buys with what the wider keeper buys.
     - DFFR_N1 with the same two-finger keeper is kept as a study reference, not a library cell, and its critical charge is reported beside the others. DFFR_N1 keeps the widths of its table.
     - ``tests/cases/dffr/DFFR_N1_keeper.spice``, held to DFFR_N1 by ``the_keeper_reference_is_dffr_n1_with_the_wider_keeper``, and its bench runs on the Hardening page
   * - 23
     - serious
     - Tapcell makes pitches only in whole TAP widths (1.68 um): 35.28, 36.96 and 38.64 um. A pitch near 38 um cannot be made, and 38.64 um keeps only 0.90 um of the 1 um latch-up margin in one row.
     - The pitch is 88 sites (36.96 um, ``-distance 18.48``), with 84 sites between TAPs. DFFR_S1's 82 sites are a hard limit (finding 29).
     - the unit tests ``the_tap_pitch_keeps_the_latch_up_margin_and_the_next_pitch_does_not`` and ``the_widest_cell_fits_between_taps_with_two_sites_to_spare`` (DFFR_S1 is drawn at 82 sites), the Template page, and the routed block, whose rows keep the pitch under the flow's TAP-row check and pass the kit's LU.a and LU.b in ``signoff`` routed in CI run 885bedb
   * - 24
     - serious
     - Finding 9's ``-distance 18`` gives 35.28 um, which leaves 80 sites between TAPs, and 32 stand-in DFFR_S1 cells failed detailed placement there (DPL-0034).
     - Findings 8 and 9 are superseded by finding 23.
     - the routed block's placement at ``-distance 18.48``: 24 DFFR_S1 among 162 logic cells place legally (``check_placement`` in block/flow.tcl) in CI run 885bedb
   * - 25
     - minor
     - The kit's deck grows ties through the NWell that two abutted rows share, so it passes a pitch of 73.92 um inside rows and cannot see the one-row latch-up limit.
     - The block's flow reads every row's TAP positions after tapcell and stops when a row does not start and end with a TAP or two neighbouring TAPs stand further apart than the pitch.
     - ``tap_row_problems`` in block/checks.tcl, run by block/flow.tcl after tapcell, and its cases in tests/cases/block/placed (``make block-tests``): rows exactly at the pitch pass, and an inner row 89 sites apart, a bottom row 45 sites apart, a row without a TAP at its start and one without a TAP at its end fail
   * - 26
     - minor
     - Without an endcap master, a flipped inner row's first TAP stood 36.96 um in, and a PMOS at the row's start was 37.3 um from a tie of its own row.
     - TAP is also tapcell's ``-endcap_master``.
     - block/flow.tcl, whose TAP-row check of finding 25 passes on all 16 rows of the block in CI run 885bedb, with 32 TAPs as row ends

Fourth review
-------------

A probe routed a design written outside the project with the drawn library at main e0422a9: several hundred cells, 35 of them DFFR_S1, placed on ElstakSite with the committed LEF. Detailed routing stopped at pin access on DFFR_S1's D and RN and DFFR_N1's D, and with those pins left open the block routed to no violation and passed the routed check's DRC and LVS. The plan gained a pin-access row in the template and a pin-access test. Findings 27, 29, 30 and 31 are built with the router's access points, described under "Pin access" on the Template page, and finding 28 with the release 1 block.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 27
     - serious
     - A rule that asks for Metal1 enclosure inside the pin rejects every pin that routes: a pin is a 0.16 um strip and the kit's least Via1 landing is 0.21 x 0.29 um. Checking clearance on Metal2 alone would pass DFFR_N1's D, which fails on Metal1 (0.17 um left against M1.b).
     - The landing overlaps the pin and keeps M1.b from every Metal1 shape of another net: 0.205 um of clear Metal1 on each side of a 0.16 um pin.
     - the router's access points and the unit test ``other_nets_keep_m1b_from_the_landing_and_one_nm_less_is_refused`` (0.205 um kept, 0.204 and 0.195 um refused); the pin-access test (``make pin-access``) on every row cell in four orientations, which passes in CI run 5e61b19
   * - 28
     - serious
     - ``dfflibmap`` picks the smaller DFFR_N1 for every register, so the hardened block would hold no DFFR_S1, and ``abc -liberty`` ends with status B on this library.
     - ``dfflibmap -dont_use DFFR_N1``, the one DFFR_N1 register instantiated by name, ``hilomap -hicell TIEHI Y``, and ``abc -g NAND`` with a techmap onto INV_S1 and NAND2_S1.
     - the synthesis check (block/synth_check.py), which finds all five logic cells in the block's netlist (24 DFFR_S1 and the named DFFR_N1) and refuses its cases without DFFR_N1 and with a foreign cell; the flow's count of all seven row cells, and ``signoff`` routed in CI run 885bedb
   * - 29
     - serious
     - Ties of its own would not let a wider DFFR_S1 into the rows: the inner rows leave 84 sites between TAPs, and the next pitch keeps only 0.90 um of latch-up margin.
     - 82 sites is a hard limit for DFFR_S1, and the fallback of finding 23 is removed.
     - the unit test ``the_widest_cell_fits_between_taps_with_two_sites_to_spare``; DFFR_S1 stays at 82 sites and DFFR_N1 at 40 after the repair
   * - 30
     - minor
     - A Metal2 jumper at y 1.58 to 1.78 um also ran over DFFR_N1's D pin; access appeared only with the Metal1 pads and that Metal2 both removed.
     - The access point keeps both clear: other nets' Metal1 off the landing, and all Metal2 of the cell off the corridor from the landing to the nearer cell edge.
     - the unit test ``every_metal2_keeps_m2b_from_the_corridor_and_one_nm_less_is_refused``, the router case ``jumper_past_a_kept_pin``, and the pin-access test
   * - 31
     - minor
     - ``pin_access`` names only the first blocked pin of each instance: with five cells in four orientations it named D on all eight flip-flops and never RN of DFFR_S1.
     - The test disconnects each named pin and runs again until none is named, then lists them all.
     - the pin-access test, which named DFFR_N1 D and DFFR_S1 D and RN, 12 pins in four orientations, in its first commit (ac112d1), before the repair

Fifth review
------------

A second simulation of the critical-charge bench on the extracted flip-flops at main e0422a9, with decks written apart from the project's, reproduced the four least critical charges within 0.8% and found nothing weaker among 328 struck pairs. It also found a pair whose upset does not grow with charge, and a review that replayed the bench's own decks found a strike that converged only by chance. All four findings are built in the bench, described under "The bench's range" on the Hardening page, except the parts that belong to the full table.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 32
     - serious
     - The bench's first strike of DFFR_S1, m_mi_nc at 10 pC with the clock low and 1 stored, converged only as written. With the amplitude rounded at the eighth digit the run stopped at 0.55 ns with "Timestep too small", so a small change of parasitics could fail CI.
     - The bench starts its least-so-far at 1 pC, so CI never strikes above 1 pC. The full table retries a stopped strike above 1 pC once with a tenth of the maximum step, and fails if it stops again.
     - ``least_so_far`` and the unit test ``the_first_strike_is_at_one_pc_and_later_ones_at_the_least_so_far``; ``Session::strike`` refuses a charge outside 1 fC to 1 pC (``no_strike_goes_past_one_pc_or_below_one_fc``); ``signoff run`` in CI run 45c1344 printed a highest strike of 1 pC for both flip-flops at tt and ss, with the least critical charges of CI run d179223. The retry waits for the full table: ``plan:study:hardening``
   * - 33
     - serious for the study
     - A hold at each step of a ladder above 1 pC bounds nothing between the steps. CN holds at 7 to 10 pC and upsets at 5 and 6 pC, and a split-node DFFR_S1 could claim a gain of 98 where 21.6 is true.
     - No bound above 1 pC. A pair that holds at 1 pC reads "> 1 pC", and strikes at 2, 5 and 10 pC are printed as observations.
     - the window-oracle unit tests of ``examine``: ``a_window_wholly_above_one_pc_reads_above_one_pc`` and ``a_window_that_ends_just_below_one_pc_is_not_seen``; the observations wait for the full table: ``plan:study:hardening``
   * - 34
     - minor
     - A test on CN alone cannot tell the rule from a likely slip. A bisection that kept its known-upset shortcut at a held charge still gives CN 241 fC, but gives a window of 4 to 5.5 pC 10 pC instead of 4 pC.
     - Unit tests with window oracles.
     - ``a_window_past_one_pc_bisects_to_its_lower_end`` (240 fC to 6.5 pC and 240 fC to exactly 1 pC bisect to 240 fC within 1%) and ``a_window_wholly_above_one_pc_reads_above_one_pc`` (4 to 5.5 pC reads "> 1 pC"); the existing tests of the known-upset shortcut stay
   * - 35
     - minor
     - The plan's evidence overstated what was struck: the second simulation struck 40 chosen pairs at tt only, and not the bench's first two pairs.
     - The plan names the pairs and corners that were struck: the bench's first pairs at tt and ss and every clock-node pair at ss, down to 0.1 pC. CN also turns back at ss (219 fC).
     - the Hardening page, which names them too; the own test ``the_clock_node_bisects_alike_from_one_pc_and_from_half_a_pc`` strikes CN on the extracted DFFR_S1 at tt from 1 pC and from 0.5 pC (241.4 fC from both in CI run 334c562); CN at ss and the other pairs above 1 pC wait for the full table: ``plan:study:hardening``

Sixth review
------------

One reviewer ran about 180 single-thread ngspice runs on the extracted flip-flops at main e0422a9 and broke the first short-run method for the constraints. The method that ``elstak char`` uses is described under "Flip-flop timing" on the Cells page, and its own checks under "Own checks" there. Findings 36 to 40 are built; the checks that miss stand in ``signoff/pending`` as listed misses.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 36
     - serious
     - Short runs from a DC start are not the state that a real clock cycle leaves: floating stack middles of DFFR_S1 sit past the rails for 10 to 20 ns after a cycle, and such runs were 6 to 34 ps optimistic (hold -93.8 ps against -59.5 ps).
     - Each table point has a settling run for each family of its constraints, with a stated clock cycle (CLK high 2 ns, low 3 ns plus the measured edges' ramps) and data lead, whose every net is saved before the first edge that the point's runs move and loaded with ``.ic`` by each of them.
     - the unit test ``every_point_starts_its_short_runs_after_the_falling_clock_edge_and_before_its_edges``, and ``char/tests/short_long.rs``: every setup, recovery and removal at the corner points of DFFR_S1's tables agrees with long runs within 1 ps
   * - 37
     - serious
     - A check of CLK to Q within 1% at one point cannot fail on these errors: near the 10% point CLK to Q climbs 4 to 10 ps per ps of offset.
     - Compare the constraints themselves: short against long bisection within 1 ps at tt, at the four corner points of each of DFFR_S1's tables.
     - ``char/tests/short_long.rs``, which since finding 49's fix agrees at all 24 points and prints how fast CLK to Q climbs at each (finding 51); the hold of a rising return that differed by 36 ps sat on a judge with under 1 ps of room, which the one contour replaced
   * - 38
     - serious
     - Hold depends on how early D arrived: +100 to +125 ps with D 0.8 ns ahead, -59.5 ps with D 10 ns ahead, so a pair of 625 ps setup and -94 ps hold would pass a D pulse that the cell loses.
     - Hold is measured with D's arriving edge at that point's setup value (``Check::Hold``), and an own test drives a D pulse that just meets setup and hold.
     - replaced by finding 49's one contour: the hold runs of ``constraint_point`` with the setup at 5%, the D-pulse test in ``char/tests/flip_flop_points.rs`` on both flip-flops with arrivals 0.3 and 1 ns earlier, and the shift-register test; ``signoff`` judges hold by a definition of its own, so it is declared as differing
   * - 39
     - minor
     - Removal has no push-out: RN released up to 1 ns after the clock leaves Q at or below 12 mV, and a run that ends once Q settles cannot see a capture 1.4 ns later.
     - A removal run passes where Q stays below 10% of VDD until the clock edge plus 1.5 times the ample-margin CLK to Q, and ends there.
     - the unit test ``removal_passes_below_ten_percent_and_fails_just_past_it_or_short_of_its_end``, and ``run_end``
   * - 40
     - minor
     - The plan's 10 ps figure was low: an 8 ns run of DFFR_S1 took 3.7 to 3.8 s at a 10 ps step, and the constraints take about 7 minutes as short runs.
     - The figures corrected; the runs use a 50 ps maximum step.
     - the Budget page, with the measured time of the characterisation

Eighth review
-------------

One reviewer worked the block's plan through with short runs: a small LFSR and MISR synthesised and simulated in Icarus Verilog, OpenROAD's extraction and OpenSTA on a copy of a routed probe, and a tapcell sweep over core widths of 133 to 212 sites. The TAP check and the block's 5-minute budget held, and three findings followed. All three are built with the block, described on the Block page.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 46
     - serious
     - Swapping a NAND2_S1's inputs changes nothing, so a netlist with that fault gave the clean signature in 40 of 40 cycles. Every DFFR also clears to 0, so an XOR LFSR that is only reset stays at zero.
     - The fault moves one NAND2_S1 input to another net, planted in a copy by a script that finds the instance by its nets and fails if nothing changed, and the model predicts the changed signature. The LFSR's bit 0 resets to 1 (DFFR_S1 with INV_S1 on D and Q), and the testbench fails on an all-zero reset state.
     - block/signature.sh (``make block-tests``): the RTL and the netlist give 0xaac after 100 clocks as the model does; tests/faults/nand_input_moved.py moves the lfsr[7] input of the lfsr[5] and lfsr[7] NAND2_S1 to lfsr[9], and the netlist then gives 0x5ef, as the model predicts; tests/faults/lfsr_zero_reset.patch makes the RTL test fail on the all-zero state; both are ``signoff`` faults, caught in CI run 885bedb
   * - 47
     - serious
     - The timing step had no pass condition. ``extract_parasitics`` alone left 602 drivers unannotated in OpenSTA and no wire on the clock, an ideal clock hid a 16 to 94 ps spread, and flip-flops without arcs gave an infinite slack with exit status 0.
     - The SPEF is written and read back, and every driver with a load must be annotated. The clock is propagated. The step stops on an unconstrained endpoint, an infinite slack and a negative setup or hold slack at either corner, and states the ss figure's RC corner.
     - block/timing.tcl on the routed block (164 of 164 drivers annotated, slack at tt and ss on the Block page), and its cases (block/timing_cases.sh): an unannotated driver, flip-flops without arcs, a negative setup and a negative hold slack 5 ps past zero, an unconstrained output, a clock delayed behind two inverters, and missing or garbled inputs each fail
   * - 48
     - minor
     - TAP and FILL are in the Liberty but never in the synthesised netlist, and ``signoff``'s routed check only notes a missing cell without devices.
     - The synthesis check covers the five logic cells, and the flow counts all seven row cells in the final database and stops on a zero.
     - ``row_cell_counts`` in block/checks.tcl, run by block/flow.tcl, and the placed case without FILL (tests/cases/block/placed/no_fill.def), which fails

Ninth review
------------

The hold tables ran from 0.07 to 6.4 ns with neighbouring points far apart, and DFFR_N1's datasheet hold (411 ps) stood above its own CLK to Q fall (406 ps), so a shift register of it failed hold by 44 ps in OpenSTA. A probe on both extracted flip-flops found the hold of findings 37 and 38 ill-conditioned, and the plan moved setup and hold onto one 10% contour. One reviewer read the change with the probe's decks and a few runs of its own at tt. Findings 49 to 52 are built, and the method is described under "Flip-flop timing" on the Cells page.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 49
     - serious
     - A shortest-pulse hold can pair with a setup into a window narrower than the data ramp: at tt and 0.5 ns slews, DFFR_N1 (173.1 ps, -139.9 ps) leaves 33.2 ps under an 833.3 ps ramp, and a pulse with those crossings is lost.
     - Setup is met at 5% with D staying, hold at 10% in all with D arriving at that setup, and a window is never less than the full ramp: where the earliest full-swing return already meets, the hold is the full ramp less the setup plus 1 ps.
     - the unit tests ``a_window_under_the_ramp_is_refused_and_one_exactly_at_it_is_kept`` and ``a_hold_is_the_ramp_bound_only_where_the_earliest_return_already_meets``, ``constraint::full_window`` on every characterised pair, and the D-pulse test at 0.5 ns slews, where DFFR_S1's low pulse sits at the bound at tt
   * - 50
     - serious
     - The shortest-pulse search has no missing end at 4 ns data and 0.02 ns clock slew, so its bracket cannot hold.
     - The search is not built; the one contour needs none.
     - the bisection's refusal of a bracket met at both ends (``a_bracket_that_does_not_hold_the_constraint_is_refused``, ``a_setup_met_at_the_bottom_of_its_bracket_is_refused_not_bounded``)
   * - 51
     - minor
     - The 5% setup is less well conditioned where CLK to Q climbs slowly: at 0.12 ps per ps a 1 ps change of the bar moves DFFR_N1's setup by up to 25 ps.
     - The bar stays; the short-against-long check prints the slope beside each point.
     - ``char/tests/short_long.rs``, whose log gives 0.12 ps per ps at DFFR_S1's falling setup with 0.02 ns data and 4 ns clock slew, where short and long runs agree to 0.003 ps
   * - 52
     - minor
     - The shortest-pulse runs were not in the budget.
     - None are run; the one contour costs the same runs as the method before it.
     - the Budget page, with the characterisation time of CI run 0430de6
