Hardening
=========

DFFR_S1 is the library's stacked flip-flop and DFFR_N1 its plain twin. In bulk silicon, stacking does not by itself make a flip-flop harder. A strike on a storage node's own drain junction is not blocked by the stack, and the stack halves the current that restores the node. DFFR_S1's circuit was therefore chosen by critical charge, on schematics, before it was drawn. This page describes the bench that measures it, the candidates it judged, the circuit it chose, and the figures of both drawn flip-flops.

The critical-charge bench
-------------------------

``elstak qcrit`` strikes every node of both flip-flops and finds each one's weakest node. ``signoff`` runs it at tt and ss behind the specification row qcrit_gain, which requires DFFR_S1's least critical charge to be at least 1.02 times DFFR_N1's, on the netlists that ``signoff extract`` writes from the drawn cells. You can run it alone with ``make qcrit``, or on other netlists:

.. code-block:: text

   elstak qcrit --plain cells/DFFR_N1.spice --stacked tests/cases/dffr/DFFR_S1_twin.spice --corner ss --jobs 2

It prints the gain and each flip-flop's least critical charge, with the node and state that gave it, the number of strike runs and the highest charge struck. It writes every pair and its outcome to OUT/CORNER/qcrit.txt, and every strike (charge asked for and passed, the node's farthest level, Q at the end and the verdict) to OUT/CORNER/strikes.txt. Under ``signoff`` both files are in the bench's run folder.

The states. Each flip-flop is settled in four states: the clock low and the clock high, each with 0 and with 1 stored. In every state D is held at the opposite of the stored value and RN is high. The master is settled to the clock phase, so with the clock low it is transparent and shows D. A strike that opens a latch then loads the wrong value, and the upset is seen. The settling run clocks the value in at 1 ns, turns D over at 2.5 ns, brings the clock low again at 3 ns for the low states, and reads every net at 6 ns. Q must hold the stored value by then, or the bench fails.

The nodes. Every net with a diffusion on it is struck, the middle nodes of the stacks included, except the inputs and supplies, which sources drive. A node at 1 is struck through an n+ junction, which pulls it towards VSS. A node at 0 is struck through a p+ junction, which pulls it towards VDD. A node that lacks the junction for its level in a state is not struck in that state: a middle node of an NMOS stack that sits at 0 V has no p+ diffusion, and an n+ strike cannot move it further. On the schematics that leaves 37 node and state pairs in DFFR_N1 and 45 in DFFR_S1.

The strike. Each run starts from the settled levels (.ic) with the inputs held. A double-exponential current (ngspice EXP) that rises in 50 ps and falls in 200 ps starts at 0.5 ns, and the run ends at 5.5 ns, so no run clocks its state in. The current passes a 0 V source, whose integral must be within 2% of the charge asked for. An upset means that Q ends on the other rail. Q ending between 10% and 90% of VDD is an undecided result, and it fails the bench.

The search. Pairs are taken in order of rising node capacitance, estimated from the widths of the gates and diffusions on the node (5 fF/um2 of gate, 1 fF/um of diffusion width); the estimate sets only the order. Each pair is struck once at the least critical charge found so far for its flip-flop (1 pC at first):

- A pair that does not upset is reported as "> Q", never as a number. A pair that holds at 1 pC reads "> 1 pC".
- A pair that upsets is bisected on a log scale between 1 fC and the charge at which it upset, to 1%, in at most 10 runs.
- A probe at or above a charge known to upset counts as an upset without a run, so the result does not depend on the order.

The probes lie on one fixed grid, the log midpoints from 1 fC to 10 pC, which was the bench's range before it stopped at 1 pC. No probe above the charge that upset is run, so the grid only places the probes. It keeps them where the earlier runs had them, so those runs' figures still stand. A bisection never reports more than the charge at which the pair upset.

If no pair of DFFR_S1 upsets at 1 pC, the gain is 1 pC over DFFR_N1's least, and the bench prints ``gain_is_bound = 1`` with a line that says it is a lower bound. No strike goes above 1 pC, and a strike outside 1 fC to 1 pC fails the bench. The reason is given in `The bench's range`_.

Two pairs of each flip-flop are struck side by side at the same least charge, so the report is the same on any number of cores. Each pair runs in one interactive ngspice process with one thread, which keeps the models loaded between its runs. The two flip-flops share the cores.

A run that does not converge, an ngspice error line, ngspice ending early, a node that the netlist lacks, a missing or garbled figure or a charge off by more than 2% fails the bench. So does a flip-flop that fails its function bench.

The bench's range
-----------------

The strike is an ideal current source, so a charge of a few pC drives the struck node tens of volts past the rails. There, a hold bounds nothing and a run can stop on its time step. The fifth design review (see the Design review page) found two pairs of DFFR_S1's extracted netlist that show this, with a second simulation and with the bench's own decks, and they are why the bench no longer starts at 10 pC:

- CN, struck down with the clock low and 0 stored, holds at 7, 8, 9 and 10 pC (CN reaches -37.6 V) but upsets at 5 and 6 pC. Its critical charge is 241 fC. A bench that starts at 10 pC reads this pair as "> 10 pC", a bound that is 40 times too high.
- m_mi_nc, struck down with the clock low and 1 stored, was the first DFFR_S1 pair of every earlier CI run at 10 pC. That run converges as the bench writes the deck, and stops at 0.55 ns with "Timestep too small" when the source's amplitude is rounded at the eighth digit. A small change of parasitics could then fail CI at a charge that has no bearing on the gain.

The CN case was run again on this project's build: the strike deck that the test below writes, on the extracted DFFR_S1 of commit a2777f6 at tt, with the strike source altered to 10, 7, 5 and 1 pC in turn in one ngspice batch run. It held at 10 and 7 pC (CN at -37.6 V and -23.5 V) and upset at 5 and 1 pC. At 1 pC, CN upsets and the bisection finds its critical charge. The own test ``the_clock_node_bisects_alike_from_one_pc_and_from_half_a_pc`` (``char/tests/qcrit.rs``) strikes this pair on the extracted DFFR_S1 at tt from 1 pC and from 0.5 pC, and requires both to upset and to bisect to the same charge within 2%. In CI run 334c562, whose log holds the figures that passing tests print, both gave 241.4 fC in 10 runs. Both searches probe the same charges once they are below 0.5 pC, so the test shows that starting at 1 pC loses nothing on this pair.

The method rests on no pair turning back to a hold below 1 pC. A pair that upsets only between, say, 240 fC and 0.99 pC holds at 1 pC and reads "> 1 pC", and the unit test ``a_window_that_ends_just_below_one_pc_is_not_seen`` states that limit. The evidence for the rule is the review's: it struck 40 chosen pairs at tt, the bench's first pairs (DFFR_N1 mn1, DFFR_S1 m_mi_nc) at tt and ss, and every clock-node pair at ss, at 10 pC and then down to 0.1 pC where they held, and CN was the only pair that turned back. Apart from the CN run above, the project has not repeated those strikes above 1 pC. The full table will (see below). The unit tests ``a_window_past_one_pc_bisects_to_its_lower_end`` and ``a_window_wholly_above_one_pc_reads_above_one_pc`` give ``examine`` oracles that upset only inside a window: 240 fC to 6.5 pC and 240 fC to 1 pC bisect to 240 fC within 1%, and 4 to 5.5 pC reads "> 1 pC".

The function bench
------------------

Before any strike, each flip-flop runs a function bench at its corner, with Q loaded by 10 fF:

- D = 1 and D = 0 are each captured on a rising edge of CLK.
- Q holds over the falling edges at 10 and 20 ns while D already has the other value, once holding a 1 against D = 0 and once a 0 against D = 1.
- RN low at 36 ns clears Q while CLK is high, Q stays clear with CLK low and over a rising edge with D = 1, and RN low at 61 ns clears Q again while CLK is low.
- Q stays clear after RN rises until the next rising edge, which captures D again.

Every sample must lie within 10% of its rail, on either side. ``char/tests/dffr.rs`` runs the bench on DFFR_N1 and on every DFFR_S1 candidate at tt and ss. All pass, so no candidate was dropped.

The bench must also fail three broken circuits, each DFFR_N1 with one fault, in ``tests/cases/dffr``: a latch that passes D while CLK is high (``broken_latch.spice``), a flip-flop that captures on the falling edge (``broken_falling_edge.spice``), and one whose reset waits for the clock to go low (``broken_reset_clock_high.spice``). The test ``the_function_bench_fails_a_latch_a_falling_edge_and_a_reset_that_waits_for_the_clock`` runs them at tt. The first bench cleared Q with RN falling at 30 ns, where CLK also fell, so it never cleared Q with CLK high, and the third circuit passed it. A review's mutation draw found the gap from another side: moving D's fall from 7 to 14 ns passed every test. The unit test ``the_bench_holds_each_value_against_the_other_d_over_a_falling_edge`` now holds the stimulus to it.

The flip-flops
--------------

DFFR_N1 (``cells/DFFR_N1.spice``, 32 devices) is a master-slave flip-flop of clocked-inverter latches. Two inverters make CN and C from CLK.

- The master's input is a clocked NAND of D and RN, on while CLK is low.
- MB = !MA, and the master's keeper is a clocked NAND of MB and RN, on while CLK is high.
- The slave's input is a clocked inverter of MB, on while CLK is high.
- SB = !SA, and the slave's keeper is a clocked NAND of SB and RN, on while CLK is low.
- Q = !SA.

RN low holds MA and SA high in both clock phases, so Q stays low whichever latch is open. In each clocked gate, the clock devices sit next to the output node. Every device has the template's full row width (Wn 1.00 um, Wp 2.00 um), because no function needs a narrower one: each keeper is clocked and never fights its latch's input. The widths were fixed in ``tests/cases/dffr/DFFR_N1.widths`` before any candidate was simulated, and the test ``dffr_n1_has_the_widths_of_its_table`` holds the schematic to that table.

DFFR_S1 candidates are in ``tests/cases/dffr``:

- DFFR_S1_twin.spice, the equal-width twin: every device of DFFR_N1 is two in series at its width, on the same gate. The test ``the_twin_stacks_every_device_of_dffr_n1_at_its_width`` checks that.
- DFFR_S1_keeper.spice: the twin, with the master keeper's pull-up stacks (MK_PB and MK_PC, four devices) at two fingers each.

The choice
----------

DFFR_S1 is the smallest candidate whose weakest node clears 1.10 times DFFR_N1's at both corners on schematics. This leaves margin for the extracted netlists, which the drawn cells now give (see `The drawn flip-flops`_). The figures come from bench runs on a clean clone of commit b1a90d4, on 2 cores (``taskset -c 2,3``, ``--jobs 2``). ``signoff run`` gave the same figures for DFFR_N1 and the chosen circuit in CI run 4ae4a37.

================  =========  ======  ===============================  ===========  =====  ===============================  ===========  =====
circuit           devices    sites   weakest at tt                    Qcrit tt     gain   weakest at ss                    Qcrit ss     gain
================  =========  ======  ===============================  ===========  =====  ===============================  ===========  =====
DFFR_N1           32         34      MN3, clock high, 0 stored, down  105.5 fC     -      MN3, clock high, 0 stored, down  85.8 fC      -
twin              64         66      MN3, clock high, 0 stored, down  113.4 fC     1.075  MN3, clock high, 0 stored, down  101.8 fC     1.186
keeper (chosen)   64 (68)    74      MA, clock high, 1 stored, up     127.5 fC     1.208  MA, clock high, 1 stored, up     114.4 fC     1.334
================  =========  ======  ===============================  ===========  =====  ===============================  ===========  =====

Devices counts the devices of the schematic, with the fingers in brackets where there are more. Sites is the estimate made before the layouts: two sites for each gate column, one column for each NMOS or PMOS finger (whichever kind has more), and two sites more. It gives INV_S1's 6 sites and NAND2_S1's 10, but it leaves out the diffusion breaks that the flip-flops' parallel PMOS devices need. The drawn cells have 40 sites (DFFR_N1) and 82 sites (DFFR_S1): DFFR_N1's three diffusion breaks and DFFR_S1's four each add two sites to the estimate.

The equal-width twin clears 1.10 at ss (1.186) but not at tt (1.075). Its weakest node at both corners is MN3, the middle node of the master keeper's NMOS chain, with the clock high and 0 stored. MA is high, held by the keeper's pull-up through MK_PB and MK_PC. A strike on MN3 pulls MA down through the clock device, which is on. The twin halves that pull-up's current, and the stack between MN3 and MA adds too little resistance to make up for it.

The chosen circuit gives the two pull-up stacks two fingers each. That raised the twin's weakest pair from 113.4 to 216.7 fC at tt. The weakest node is now MA itself, with the clock high and 1 stored, held low by the keeper's chain of six NMOS devices: 127.5 fC at tt and 114.4 fC at ss, a gain of 1.208 and 1.334.

What it costs. Four more PMOS fingers make four more gate columns, about 8 sites (3.4 um) over the twin's estimated 66, or 12%. That is the least widening that the bench showed to clear 1.10 at tt, where the twin misses it. The twin is not drawn, so the drawn cost is not known.

Against the TAP pitch. The pitch was set from the drawn width: TAPs stand 88 sites (36.96 um) apart, which leaves 84 sites between two of them, and DFFR_S1's 82 sites fit with the two sites to spare that the template asks. The Template page gives the pitch and its latch-up margin.

On schematics, no node of DFFR_S1 has a critical charge, or a bound, that is not above DFFR_N1's weakest. At tt every pair of DFFR_S1 reads 127.5 fC or more, or "> Q" with Q at least 127.5 fC, against DFFR_N1's 105.5 fC. At ss the figures are 114.4 fC against 85.8 fC.

Stacking apart from the wider keeper
------------------------------------

The chosen DFFR_S1 changes more than the stacking: its master keeper's pull-up has two fingers, which DFFR_N1 lacks. ``tests/cases/dffr/DFFR_N1_keeper.spice`` is DFFR_N1 with the same change (MK_PB and MK_PC at m=2), a study reference and not a library cell. The test ``the_keeper_reference_is_dffr_n1_with_the_wider_keeper`` holds it to DFFR_N1 in every other device, and the function bench passes on it at tt and ss. Its figures come from ``elstak qcrit --plain tests/cases/dffr/DFFR_N1_keeper.spice --stacked cells/DFFR_S1.spice`` on the files of commit d179223, once for each corner:

==========================  ===============================  ===========  ===============================  ===========
flip-flop (schematic)       weakest at tt                    Qcrit tt     weakest at ss                    Qcrit ss
==========================  ===============================  ===========  ===============================  ===========
DFFR_N1                     MN3, clock high, 0 stored, down  105.5 fC     MN3, clock high, 0 stored, down  85.8 fC
DFFR_N1 with the keeper     MA, clock high, 1 stored, up     116.5 fC     MA, clock high, 1 stored, up     95.6 fC
DFFR_S1                     MA, clock high, 1 stored, up     127.5 fC     MA, clock high, 1 stored, up     114.4 fC
==========================  ===============================  ===========  ===============================  ===========

The wider keeper alone raises DFFR_N1's least critical charge by 10% at tt and 11% at ss, and moves its weakest node from MN3 to MA, as it does in the stacked circuit. With the bench's pulse (50 ps rise, 200 ps fall), DFFR_S1 gains 1.094 at tt and 1.197 at ss over the reference. That is what stacking buys apart from the keeper at that pulse, against 1.208 and 1.334 over DFFR_N1 itself. A slower pulse is treated under `The drawn flip-flops`_. Both flip-flops are weakest at MA held low with the clock high, where a p+ strike on the node's own drain is not blocked by any stack.

The drawn flip-flops
--------------------

Both flip-flops are drawn by one family (``elstak cell DFFR --stack off`` and ``--stack on``), described on the Cells page. ``signoff`` runs the bench on their extracted netlists, with Magic's wiring capacitance, in every CI run. Since commit 5e61b19 the router keeps an access point of every pin free for the block router (see "Pin access" on the Template page), which re-routed both flip-flops at the same widths. In CI run 5e61b19, on the re-routed cells and with the bench's pulse (50 ps rise, 200 ps fall), it printed:

=====================  ===============================  ===========  =====  ===============================  ===========  =====
flip-flop (extracted)  weakest at tt                    Qcrit tt     gain   weakest at ss                    Qcrit ss     gain
=====================  ===============================  ===========  =====  ===============================  ===========  =====
DFFR_N1                mn3, clock high, 0 stored, down  102.7 fC     -      mn3, clock high, 0 stored, down  82.8 fC      -
DFFR_S1                ma, clock high, 1 stored, up     123.0 fC     1.197  ma, clock high, 1 stored, up     108.4 fC     1.310
=====================  ===============================  ===========  =====  ===============================  ===========  =====

The run struck 129 times at tt and 122 times at ss (``strikes.txt``), the highest strike 1 pC. The extracted netlists give 37 node and state pairs in DFFR_N1 and 46 in DFFR_S1 at tt, and 38 and 45 at ss: a stack's middle node that sits near a rail in one corner and not in the other is struck in one only. The weakest pairs are those of the schematics. Every critical charge is 2.6 to 5.2% lower than on the schematic, and the gain falls from 1.208 to 1.197 at tt and from 1.334 to 1.310 at ss, well above the row's 1.02. Net names are lower case in the extracted netlists. No node of DFFR_S1 has a critical charge, or a bound, that is not above DFFR_N1's weakest at either corner, so ``signoff/pending`` gains no row for such a node.

The gain holds for the bench's pulse, the only pulse at which the row qcrit_gain is judged. Charge collection in bulk silicon commonly lasts hundreds of picoseconds, and for such a pulse the gain fails at tt. With a 100 ps rise and a 500 ps fall, DFFR_S1's weakest node (MA, clock high, 1 stored) upsets at a lower charge than DFFR_N1's weakest, so DFFR_S1 is not the harder flip-flop for slow collection. A critical charge is roughly the node's charge to the switching point plus the restoring current times the pulse's length. Stacking gains on the first term and halves the second, so the longer the pulse, the more the halved restoring current of MA's keeper chain decides.

The routing before the repair gave 101.8 and 120.8 fC at tt (gain 1.186) and 82.0 and 107.5 fC at ss (gain 1.310), in CI runs d179223 to 4e16192. The re-routing raised the least critical charges by 0.9 to 1.8%, and moved the gain at ss by less than 0.0001.

The stack_short fault
---------------------

The fault shorts XSI_NC1 drain to source in DFFR_S1's layout. XSI_NC1 is the device next to SA in the slave input's NMOS stack (SA, XSI_NC1, the middle, XSI_NC2, SN1), so the stack's middle diffusion joins SA. SA is the slave's storage node, and it upsets on its own with the clock low, when the slave holds. Then C is low, so the slave input is off and does not restore SA, and the stack is what keeps a strike on its middle from reaching SA. A short in the slave keeper, which restores SA in that state, would raise SA's critical charge instead, so it is not the fault.

``signoff`` plants the patch (``tests/faults/stack_short.patch``) and requires DFFR_S1's lvs to fail. The own test ``the_short_lowers_the_critical_charge_of_the_stack_middle`` (``char/tests/stack_short.rs``) strikes the stack's middle diffusion with the clock low and 0 stored, where SA is at 1, through its n+ junction, at tt. On the clean extracted netlist the middle is m_si_nc; on the patched one it is SA. The test finds it as the terminal of the NMOS on C next to SN1, and fails with a clear error on a netlist that lacks that device. ``signoff extract`` refuses a layout that does not match its schematic, so ``make stack-short`` extracts the patched layout against a copy of the schematic with the same short. On the netlists of CI run 5e61b19 the test printed 474.0 fC for the clean middle and 137.0 fC for the patched one (469.8 and 137.0 fC in CI run d179223, before the re-routing): the stack keeps a strike on its middle 3.5 times further from an upset.

Checks at one point
-------------------

Two figures that ``signoff`` does not simulate again are compared with a second calculation (``char/tests/qcrit.rs``):

- The charge of a 20 fC strike on DFFR_N1's SA, integrated from the sense source's current in the same run, lies within 2% of the charge asked for. In the same test, a strike pulls SA down from 1 and up from 0.
- DFFR_N1's slave storage node SA, with the clock low, is bisected in both stored states, and the weaker gives 121.9 fC at tt (0 stored, SA high). The hand figure adds two terms. C V / 2 comes from SA's small-signal capacitance at 1 GHz (17.06 fF), which gives 28.1 fC. The restoring current comes from the slave keeper at SA = VDD/2 with SB held (195.3 uA), over the pulse's 250 ps (rise plus fall), which gives 48.8 fC. The sum is 77.0 fC. The ratio is 1.58, outside the factor of 1.5 that the plan allows. This miss is listed in ``signoff/pending`` as ``plan:study:qcrit_hand``. The test passes while the row stands, and fails once the figures agree and the row is still there. The bisected figure suggests that the keeper restores for about twice the 250 ps: the node stays displaced after the strike's current has fallen. The hand model was fixed before the run, and it is kept as it is.

What the bench does not cover yet
---------------------------------

- The full table bisects every pair from 1 fC to 1 pC, and it is not built yet (``plan:study:hardening``). It will strike a pair that holds at 1 pC again at 2, 5 and 10 pC and print each outcome as an observation, not a bound. So are the distances between node pairs that must both be struck (``plan:study:spacing``).
- The reference with the wider keeper is a schematic only, so its figures compare with DFFR_S1's schematic, not with the extracted cell.
