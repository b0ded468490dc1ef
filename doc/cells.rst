Cells
=====

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 28 6 10 8 10

   * - Cell
     - Function
     - Ports (.subckt order)
     - Devices (W/L in um)
     - Sites
     - Area
     - Wiring
     - Measured in
   * - INV_S1
     - Y = !A, stacked
     - A Y VDD VSS
     - two NMOS 1.00/0.45 in series, two PMOS 2.00/0.45 in series
     - 6
     - 12.70 um2
     - 1.70 fF
     - CI run dbd4725
   * - NAND2_S1
     - Y = !(A & B), stacked
     - A B Y VDD VSS
     - four NMOS 1.00/0.45 in series (B, B, A, A from VSS), two stacks of two PMOS 2.00/0.45 in parallel
     - 10
     - 21.17 um2
     - 3.06 fF
     - CI run dbd4725
   * - TIEHI
     - Y = 1
     - Y VDD VSS
     - NMOS 1.00/0.45 as a diode, PMOS 2.00/0.45
     - 4
     - 8.47 um2
     - 1.17 fF
     - CI run dbd4725
   * - DFFR_S1
     - rising-edge D flip-flop, Q cleared while RN is low, stacked
     - CLK D RN Q VDD VSS
     - DFFR_N1's 32 devices, each two in series at its width; the master keeper's pull-up stacks MK_PB and MK_PC at two fingers (68 fingers)
     - 82
     - 173.58 um2
     - 50.83 fF
     - CI run 5e61b19
   * - DFFR_N1
     - rising-edge D flip-flop, Q cleared while RN is low, not stacked
     - CLK D RN Q VDD VSS
     - 16 NMOS 1.00/0.45, 16 PMOS 2.00/0.45
     - 40
     - 84.67 um2
     - 28.30 fF
     - CI run 5e61b19
   * - TAP
     - well and substrate ties
     - VDD VSS
     - none
     - 4
     - 8.47 um2
     - 0.17 fF
     - CI run dbd4725
   * - FILL
     - continuous wells and rails
     - VDD VSS
     - none
     - 1
     - 2.12 um2
     - 0.15 fF
     - CI run dbd4725

Every logic cell is built from sg13_hv_nmos and sg13_hv_pmos with L = 0.45 um, and stacked cells replace each transistor with two in series on the same gate. Sizes and areas are those that ``signoff`` lvs matched and measured, and the wiring capacitance is the total that ``signoff`` pex extracted, in the run that the last column names (see the Budget page). Every cell is 5.04 um high.

INV_S1
------

The two NMOS devices share an uncontacted middle diffusion, and so do the two PMOS devices. Both gate columns carry A and meet on track 4, which is the input pin. Y runs upright on the last contact column from the NMOS drain to the PMOS drain.

NAND2_S1
--------

The NMOS chain runs from VSS through the two B devices and the two A devices to Y, so A is the input next to the output. The PMOS row holds the B stack and the A stack side by side, with Y contacted between them and VDD at both ends. Every gate column therefore carries one signal on both devices, and the cell needs no split gate contact. A and B are joined on track 4 over their gate contacts and are the input pins. Y runs on track 2 from the NMOS drain at the right side to the middle column, and up that column to the PMOS drain. The cell is wired on Metal1 alone.

TIEHI
-----

A diode-connected NMOS holds the internal node TN near VSS, and TN turns on the PMOS that drives Y to VDD, so no gate connects to a rail. The cell is not stacked, because neither node can be struck away from its level. Y carries only the PMOS's P+ drain, and a strike there pulls it towards VDD. TN carries only the NMOS's N+ drain, and a strike there pulls it towards VSS.

DFFR_N1 and DFFR_S1
-------------------

Both flip-flops are master-slave flip-flops of clocked-inverter latches, with an asynchronous clear. Their circuit, from ``cells/DFFR_N1.spice`` and ``cells/DFFR_S1.spice``, is described on the Hardening page, which also gives their critical charges. One cell family draws both: ``elstak cell DFFR --stack off`` gives DFFR_N1 and ``--stack on`` (the default) gives DFFR_S1. The family has drive 1 only, and a drive or a spacing that it lacks is refused with one line.

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock; D is captured on the rising edge
   * - D
     - input
     - data
   * - RN
     - input
     - active-low clear: while RN is low, Q is low in either clock phase
   * - Q
     - output
     - the stored value

CLK, D and RN end on gate contacts on track 4, which are their pins. Q is the drain column of the output inverter, upright from the NMOS to the PMOS, so it crosses the pin tracks too.

Each row of devices is written in ``engine/src/cells/dffr.rs`` as a chain of diffusion nodes and gates, and the stacked row repeats each gate with an uncontacted middle. The chains share diffusion wherever a series chain or a common drain allows. In DFFR_N1 the NMOS row runs in four pieces: the clock inverters, the master's input and keeper chains (which share VSS and meet at MA), the master inverter with the slave's input and keeper chains, and the slave inverter with the output inverter. The PMOS row follows it gate for gate. The parallel devices of each clocked NAND (MI_PD and MI_PR, MK_PB and MK_PR, SK_PB and SK_PR) leave their shared node (MP1, MP2, SP2) contacted at both ends of a VDD contact, and the router joins the two. Four gate columns carry different signals on their NMOS and PMOS gates (C on one and CN on the other) and take split gate contacts.

DFFR_S1 keeps that order, except that the master inverter ends the master's piece and the output inverter starts the slave's. Its master keeper's pull-up has two fingers on each stack, and the fingers share one middle net in the schematic (M_MK_PB, M_MK_PC), so those middles are contacted and wired. The single PMOS row then holds 36 fingers and needs four diffusion breaks, and the cell is 82 sites wide. Eight gate columns are split. Horizontal Metal1 between the rows has only tracks 4 to 6, and the contact straps block the tracks over the devices, so the router jumps the long nets over them on Metal2: 21 jumpers in DFFR_N1 and 29 in DFFR_S1, most of them on the clocks C (6 and 5) and CN (5 and 7), the rest on MB, RN, SA and the shorter nets. Every Metal2 shape and Via1 lies under OBS in the LEF, and none within 0.21 um of a pin's access point or the Metal2 path from it to the nearer cell edge (see "Pin access" on the Template page). The router keeps D's access point on column 16 of DFFR_S1 and 10 of DFFR_N1, RN's on columns 74 and 32, CLK's on column 2 of both and Q's on columns 51 and 39; the counts above are those of this routing, from commit 5e61b19.

Against the kit's flip-flop with clear, sg13g2_dfrbp_1 (52.6 um2, thin oxide at 1.2 V, Q and QN), DFFR_N1 takes 1.61 times the area and DFFR_S1 3.30 times. Both flip-flops are in both Liberty files, with the arcs and constraints described under `Flip-flop timing`_ below, and their Verilog models (``cells/DFFR_N1.v``, ``cells/DFFR_S1.v``) carry specify blocks generated from the typical Liberty file.

In CI run d179223, and again after the re-routing for pin access in CI run 5e61b19, both flip-flops passed the kit's DRC, abutment with every other row cell in every flip, LVS (32 devices in DFFR_N1, 64 in DFFR_S1 after the fingers of each m=2 device are merged), pex, LEF, original and logic at tt and ss against their Verilog models. Four faults are planted in DFFR_S1 by ``signoff`` (see the Hardening page for stack_short):

- stack_short: XSI_NC1 shorted drain to source; lvs fails;
- d_rn_swap: D and RN exchanged in the layout; lvs fails;
- d_rn_swap_both: D and RN exchanged in the layout and the schematic, which still match; logic fails against the Verilog model;
- stack_node_cut_dffr: every stack's middle diffusion cut (the stack_node_cut patch); lvs fails.

TAP and FILL
------------

Row cells carry no ties. TAP holds a P+ tie to VSS and an N+ tie to VDD, and every row starts and ends with one. The layout of both is described in ``template.rst``.

The rows tap_isolation and fill_isolation hold the current from VDD to VSS under 1 nA at 3.3 V, at tt and ss. Both benches (``benches/tap.sp``, ``benches/fill.sp``) printed 0 nA in CI run dbd4725. Note that Magic extracts only wiring capacitance from these cells, because ties count as wires and the NWell-to-substrate junction is no device of the extracted netlist. The figure therefore shows that no device or short joins the supplies. It does not include the reverse leakage of the NWell junction.

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - View
     - File
     - Made by
   * - Layout
     - build/gds/CELL.gds (not committed)
     - ``elstak library``
   * - Abstract
     - lef/CELL.lef, lef/site.lef
     - ``elstak library``, copied by ``make lef``
   * - Schematic
     - cells/CELL.spice
     - written as source
   * - Verilog
     - cells/CELL.v
     - the function written as source; the specify block generated by ``elstak specify`` from the typical Liberty file
   * - Liberty
     - lib/elstak_typ_3p30V_25C.lib, lib/elstak_slow_3p30V_125C.lib
     - ``elstak char`` on the netlists of ``signoff extract``, copied by ``make lib``
   * - Datasheet table
     - doc/figures.rst
     - ``elstak datasheet`` from both Liberty files and the kit's typical one

The abstracts give every pin on Metal1 and cover all other Metal1, and any Via1 and Metal2, with OBS. They carry no antenna areas yet. That stands in ``signoff/pending``, as does the missing junction leakage (``plan:bench:well_junction``).

``signoff`` holds every generated view to the one that CI rebuilds ([[rebuilt]]): the Liberty files within 1% of each figure, the Verilog models and the datasheet table as they are. After a change to a layout or to the characteriser, run ``make lef`` and ``make lib`` to copy the rebuilt views over the committed ones.

Timing and power
----------------

``elstak char`` characterises every cell at each corner of the specification (tt: mos_tt, 3.3 V, 25 C; ss: mos_ss with res, cap and hbt at wcs, 3.3 V, 125 C). It simulates the netlist that ``signoff extract`` writes, with the kit's models and the same model sections that ``signoff`` loads, so a table entry and ``signoff``'s fresh simulation measure the same circuit.

How each figure is measured:

- **Delay and transition.** Every input edge is a straight rail-to-rail ramp whose 20% to 80% time is the table's input slew. A delay runs from 50% of the input to 50% of the output, and a transition from 20% to 80% of VDD, as the Liberty header states. Each table is 7 by 7 over input slew (0.02, 0.08, 0.2, 0.5, 1.2, 2.4 and 4 ns) and output load (1, 3, 7, 14, 30, 70 and 200 fF). Where several states of the other inputs let an edge through, each entry is the worst of them.
- **Input capacitance.** The charge that the input's source gives over the whole edge, over the swing, at 100 ps and the lightest load, in every state of the other inputs. Liberty gives the greatest for each sense and their greater as ``capacitance``.
- **Internal energy.** The energy that VDD gives over the run, less its static current over the same time, and, on a rising output, less the load's C V\ :sup:`2`. On a falling output of INV_S1 and NAND2_S1 it is negative at sharp inputs: the rising input's charge through the PMOS gates to their well returns to VDD. Rise plus fall is what a full cycle costs.
- **Leakage.** The current from VDD at the operating point of every input state, times VDD; ``cell_leakage_power`` is their mean. The NWell-to-substrate junction is not part of the extracted netlist, so its reverse leakage is not included (``plan:bench:well_junction``).

Index ranges. The input slews are 0.02, 0.08, 0.2, 0.5, 1.2, 2.4 and 4 ns, and the loads 1, 3, 7, 14, 30, 70 and 200 fF (see `Tables between their points`_ below). The largest load, 200 fF, is about 18 inputs of INV_S1, or eight inputs and 110 fF of wire, which is more than any net of the release 1 block drives. It is ``max_capacitance`` of every output. The largest slew, 4 ns, is ``max_transition``, and it covers every output edge that a load up to 200 fF gives: at ss the slowest is NAND2_S1's falling output from A, 3.79 ns at 4 ns and 200 fF (at tt, 2.79 ns). ``elstak char`` refuses a table whose measured transition passes the largest slew, so a cell that drives another can never be read off the end of its tables.

``elstak char`` runs each arc (cell, input, output edge, corner) as one ngspice process that sweeps its 49 points in a control loop, and each cell's pins and leakage as one more. The pool runs as many processes as there are cores, each with one thread and in a run folder of its own under build/char/CORNER/. A run that ends with an error, stops short of its end time, passes 20,000 time points or writes a line that does not parse fails the whole characterisation, and no Liberty file is written.

Tables between their points
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A timing tool reads a table between its points by bilinear interpolation, so the index is chosen for that, not only for its range. Delay and transition bend most at light loads, where the output already moves while the input still ramps, and with a slow input the delay of INV_S1's falling edge passes through zero. The earlier index (0.02, 0.1, 0.25, 0.5, 1, 2 and 4 ns by 1, 10, 20, 40, 80, 140 and 200 fF) read up to 38 ps early between its first two loads. The points now in use came from a scan of INV_S1 and NAND2_S1 at tt and ss on a fine grid of 28 slews by 36 loads, run with the characteriser's decks outside the project's tests and not kept, as the 7 by 7 choice with the fewest points of the scan over the bar of max(5%, 2 ps): 124 of them, against 1129 for the earlier index. No 7 by 7 index met the bar at every point of the scan; the best by its worst point was still 1.6 times over. A finer scan of 55 slews by 71 loads put 8 by 8 points at 1.37 times the bar and 9 by 9 at 1.09, and 11 slews by 9 loads (0.02, 0.065, 0.1125, 0.175, 0.25, 0.35, 0.75, 1.4, 2.2, 3.0 and 4 ns by 1, 2, 3.25, 5, 7, 13, 30, 75 and 200 fF) met it everywhere, with a worst of 0.82. That index doubles the runs of every table, the flip-flops' included, which the budget of the characterisation does not allow, so the library keeps 7 by 7 and lists its misses.

The own test ``char/tests/between.rs`` simulates INV_S1 and NAND2_S1 at tt and ss a quarter and half of the way between every pair of neighbouring index points on both axes (12 slews by 12 loads, 3456 points over every arc's delay and transition), with the characteriser's own decks and measurements, and interpolates the Liberty files that ``make char`` wrote. It also runs both flip-flops' CLK to Q arcs at tt and ss at every slew of the index, at 1 and 3 fF on the grid and at 2 and 5 fF between the first three loads, where Q's edge is fastest (448 points). These runs use the characteriser's decks from their snapshots with a tighter truncation-error tolerance (0.1), so that the grid points themselves are checked as well. Each table with points over the bar stands in ``signoff/pending`` under ``plan:char:between:CELL:CORNER:``, with every such point named. It took 161 s on two cores in CI run da96e58.

In that run the flip-flops' 448 points all lie within the bar, the worst at 0.26 of it (DFFR_N1's rising transition at ss, 0.08 ns and 1 fF, 0.73 ps). Of the combinational cells' points, 43 in eight tables lie over it, all at loads under 9 fF, where the edges bend most.

Flip-flop timing
~~~~~~~~~~~~~~~~

``elstak char`` measures DFFR_N1 and DFFR_S1 as sequential cells (``char/src/sequential.rs`` and ``char/src/constraint.rs``). Liberty gives each an ``ff (IQ, IQN)`` group with ``clocked_on : "CLK"``, ``next_state : "D"`` and ``clear : "!RN"``, and Q = IQ.

Every run starts from the state that a real clock cycle leaves, not from a DC operating point. A run of the cycle (CLK rises, captures the old value, falls, and D takes its new value) saves the level of every net of the extracted netlist at a fixed time in the clock's low phase, and the runs that follow load that snapshot with ``.ic``. Each snapshot is taken before the first edge that any run from it moves.

- **CLK to Q, rising and falling**: 7 by 7 tables over CLK slew and Q's load, on the same index as the combinational cells; D has held its new value since just after the falling clock edge, 3 ns before the measured edge. The ``timing_type`` is ``rising_edge``. These runs, and those of the clear, tighten the solver's truncation-error tolerance from ngspice's 7 to 0.5, because at a light load Q's edge lasts less than the runs' largest step of 50 ps and the solver crossed it in too few steps (see below). The energy of these runs, less the load's C V\ :sup:`2` on a rising Q, is Q's ``internal_power`` from CLK. A run from a snapshot starts while currents that the last cycle left still flow, so no standing current is taken off; the leakage over a run is a few pW.
- **RN to Q**: the clear arc, Q falling from 1, as a 7 by 7 table over RN slew and load (``timing_type : clear``), in three side states: CLK low with D at 1 and at 0, and CLK high, where the clear must pass through the master first. Each side state is first run at the four corners of the grid. Where one of them is the slowest at all four by at least 5%, its table alone is run; otherwise all three are, and each point takes the side state with the longest delay, with its transition and energy, as ``signoff`` judges a delay by its slowest side state. CLK high is the slowest at every corner of both flip-flops at both corners of the specification, by 13% to 94%.
- **Setup and hold of D, recovery and removal of RN**: 3 by 3 tables over the data (or RN) slew and the CLK slew, at 0.02, 0.5 and 4 ns of the library's index. Each is bisected on the data or reset edge to 1 ps, against CLK to Q with ample margin (D or RN changed just after the falling clock edge): a bisection that only asks whether Q settles would find the capture cliff instead. Setup and hold share one 10% contour. Setup is met where CLK to Q has grown by at most 5% with D staying, and hold is bisected with D's arriving edge at that setup until CLK to Q has grown by 10% in all. Recovery keeps the whole 10%. A removal run passes where Q stays below 10% of VDD until the clock edge plus 1.5 times the ample-margin CLK to Q, and it ends there: RN released after the edge leaves Q low for the whole cycle, so there is no push-out to measure. Each point has one settling run that takes a snapshot and an ample-margin run for each of its three families (D rising first, D falling first, RN released), and one ngspice for each family keeps the models loaded between the bisection's runs. Removal lies close to minus the recovery of the same point, so its bracket starts 16 ps either side of that value and widens by doubling steps until its ends hold, which halves its runs and ends on the same 1 ps as a bracket over the whole range.
- **Hold at the slowest data edges**: a window, setup plus hold, is never narrower than the full ramp of the data edge (its slew over the 60% of the swing that it spans, 6.667 ns at 4 ns), because no full-swing pulse is narrower, and the characteriser refuses a pair under it. The earliest return that the runs place starts as the arriving edge ends. Where even that return meets the hold, the table holds that bound, the full ramp less the setup plus 1 ps.
- **Minimum pulse width** of CLK high, CLK low and RN low, as ``min_pulse_width`` groups over the constrained pin's slew at 0.02, 0.5 and 4 ns (``rise_constraint`` for a high pulse, ``fall_constraint`` for a low one). Each pulse starts from a snapshot of its state, taken after a clock cycle stored the value that the pulse must change: CLK high with D at 1 and at 0 (Q takes D and the slave must keep it once CLK falls), CLK low with D changed while CLK was high (the master must take D before CLK rises again), and RN low with 1 stored, with CLK low and D at 1 and with CLK high and D at 0. A pulse meets where the delay of Q from its measured edge is within 10% of that of a pulse 4 ns longer and Q ends within 10% of VDD of its new level, one ample delay after the pulse. The width, from 50% to 50% of the pulse, is bisected to 1 ps. The narrowest pulse has its two ramps touching, and where that pulse already meets, as at 4 ns of slew for every pulse, the width is the full ramp (6.667 ns), as in the kit's tables. Each figure is the greatest over its states. At tt and a 0.02 ns edge DFFR_S1 needs 721 ps of CLK high, 1151 ps of CLK low and 784 ps of RN low, and DFFR_N1 228, 344 and 235 ps (commit 0430de6).
- **Pin capacitance and the energy of an input edge that switches no output**: CLK pulsed with D equal to Q (0 and 1), D moved with CLK low and high, and RN pulsed low with Q at 0, each edge at 0.1 ns. The charge of the pin's source and the supply's energy less its standing current are read in a window from just before the edge to 2 ns after it; each is the greatest over the pin's runs. These energies are the scalar ``internal_power`` of each input pin; the energy of a clock edge that switches Q is in Q's ``internal_power`` from CLK, from the CLK to Q runs, and that of the clear in Q's from RN.
- **Leakage**: every state that can hold, twelve in all (RN low leaves Q at 0), each set by a clock cycle and then held for 10 ms from its snapshot, because the floating middles of the stacks settle over milliseconds (after 100 us some states still leaked four times their settled current). The supply current at the end is the state's leakage. A DC operating point could not serve: a flip-flop has two in most states, and one started from the state's levels with ``.nodeset`` came out in the other state in two states of DFFR_S1 at ss.

Setup and hold depend on each other, because DFFR_S1's master is still settling long after its setup time, so neither can be taken alone. A hold taken with D 10 ns early passes D pulses that the cell loses. The previous method took the hold with D arriving at a setup that had already spent the whole 10%, which left the hold nothing to resolve: CLK to Q climbed 0 to 0.16 ps per ps of the return, neighbouring points of a hold table lay far apart (DFFR_S1 at ss, 0.221 ns at 0.02/0.02 ns and 2.064 ns at 0.5/0.02 ns), and DFFR_N1's datasheet hold of 411 ps stood above its own CLK to Q fall of 406 ps. The plan's ninth review measured these figures and the slopes on the extracted cells ("Design review of the library plan", Ninth review). With the setup at 5%, the hold is well conditioned, and a shift register of either flip-flop meets hold at every stage (see Own checks). The price is a larger setup where CLK to Q climbs slowly: DFFR_S1 at 0.02 ns data and 4 ns clock slew, D falling, went from 8 ps to 224 ps at tt.

The hold tables before and after the change, over both data edges and all nine slew pairs (18 points a flip-flop), are given below. "Before" is the Liberty of commit 56e945d, and "after" is that of commit 0430de6. A point at the ramp bound holds the full ramp less the setup plus 1 ps.

==========  ======  ==================  ==================  ========================
Flip-flop   Corner  Hold before, ns     Hold after, ns      At the ramp bound
==========  ======  ==================  ==================  ========================
DFFR_N1     tt      0.225 to 6.342      -0.168 to 6.341     11 before, 12 after
DFFR_S1     tt      0.343 to 6.025      0.013 to 5.860      6 before, 9 after
DFFR_N1     ss      0.066 to 6.375      0.002 to 6.179      10 before, 12 after
DFFR_S1     ss      0.221 to 6.146      0.007 to 5.930      5 before, 6 after
==========  ======  ==================  ==================  ========================

Every point at 4 ns of data slew is at the bound, and so is every point of DFFR_N1 at 0.5 ns and, at tt, DFFR_S1's rising return at 0.5 ns. At 4 ns of data slew the holds stay large (5.08 to 6.34 ns) by design. They are the full 6.667 ns ramp less the setup, the price of one pair that a timing tool can apply to every path. With D 10 ns early the same cells hold -0.3 to -0.9 ns there, as the ninth review's probe found.

Every flip-flop run, bisections included, uses the solver's relative tolerance of 1e-4. At 1e-3, the tolerance that ``signoff`` uses when it simulates again, the ample-margin CLK to Q of DFFR_N1 came out 455.1 ps against 448.6 ps at tt (0.02 ns slews, 10 fF), a 1.5% error that the setup's 5% cannot bear, and the 20% to 80% transition of its Q at 20 fF 8% long. DFFR_S1 moved by under 1 ps. In runs of ``elstak char --jobs 6`` on one machine, the code of commit 0430de6 took 232 s and that of commit 56e945d, at 1e-3, 268 s, so the tighter tolerance costs no time that these runs can see. The Budget page gives the time in CI.

The table runs keep the largest step of 50 ps and tighten the solver's truncation-error tolerance instead. A probe with decks of its own had found the flip-flops' CLK to Q transitions too long at light loads on the grid itself, by up to 13.4%. The characteriser's CLK to Q rise decks of commit 7be5dfa at tt (49 runs each) were therefore run again with only the step or the tolerance changed, and compared with the same decks at steps of at most 2 ps:

=====================================  ===========================  =======================  =================
Table runs                             Worst transition, N1 / S1    Worst delay, N1 / S1     Time points
=====================================  ===========================  =======================  =================
50 ps, tolerance 7 (before)            +13.2% / +10.8%              2.45 / 4.86 ps           12324 / 11781
10 ps, tolerance 7                     +6.7% / +1.3%                0.73 / 0.26 ps           53046 / 53032
5 ps, tolerance 7                      +1.6% / +0.3%                0.18 / 0.15 ps           105224 / 105203
50 ps, tolerance 1                     +2.8% / +2.2%                0.80 / 1.69 ps           14374 / 14225
50 ps, tolerance 0.5 (now)             +1.6% / +1.3%                0.63 / 1.10 ps           15533 / 15534
50 ps, tolerance 0.1 (own test)        +0.4% / +0.5%                0.29 / 0.49 ps           19424 / 20237
=====================================  ===========================  =======================  =================

A smaller step buys the same accuracy only at four to eight times the time points, because it also shortens every quiet stretch of a run, while the tolerance shortens the steps only where Q moves. The worst points that the probe named moved onto their reference: DFFR_N1's rising transition at tt, 1.2 ns and 1 fF went from 42.7 ps to 38.3 ps (37.9 ps in the own test's run), and DFFR_S1's at ss, 0.5 ns and 1 fF from 147.7 ps to 138.8 ps (137.5 ps). The combinational decks keep ngspice's tolerance, because their step already follows the input's ramp and their tables agree with a finer deck within 0.2 ps on the grid.

``signoff`` compares the hold tables with a definition of its own, in which it takes the hold with the setup at ample margin and finds the cell working at 70% of these values. ``signoff/elstak.toml`` therefore declares the hold as differing (``models.differs``), and the own D-pulse and shift-register tests below stand in for it. ``signoff`` checks the setup, recovery, removal and pulse widths at one grid point: the cell works at each and is disturbed 30% short of it.

Own checks
~~~~~~~~~~

The constraints and widths come from ``signoff``'s re-simulation only at one grid point, so the characteriser's figures are also checked by its own tests on the extracted flip-flops (``char/tests/flip_flop_points.rs``, ``char/tests/short_long.rs`` and ``char/tests/shift_register.rs``). Every ngspice run of these tests starts at time 0 and passes a real clock cycle, never a snapshot. The figures below come from these tests run on the Liberty of commit e1fae5c, which is the committed Liberty.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Result
     - Bar
   * - DFFR_S1 at tt, 0.5 ns slews, 10 fF: CLK to Q with D rising and falling at its Liberty setup
     - +5.34% and +5.11% over the table; the other edge's table would fail both
     - within 10% of the table
   * - The same with RN released at its Liberty recovery
     - +10.31%: a listed miss (``plan:char:second_sim:tt:recovery``)
     - within 10% of the table
   * - RN to Q in each side state, the slowest against the clear table
     - +0.09% (CLK high, 1838.5 ps)
     - within 10%
   * - Growth of DFFR_S1's CLK to Q from 80 to 200 fF against the load's charge to VDD/2 over the output stack's current
     - falling +5.7%, rising -0.8%; the other stack's current would miss by 34% and 60%
     - within 25%
   * - A full-swing D pulse at the Liberty setup and hold together, high and low, at 0.5 and 0.02 ns slews, at tt and ss, on both flip-flops (16 pulses)
     - 5 of 16 within 10%; 11 land 0.02% to 0.69% past the bar (listed misses ``plan:char:d_pulse:*``)
     - within 10% of the table
   * - The same pulses arriving 0.3 ns and 1 ns earlier, with the same return (32 pulses)
     - all within 10%, the worst +0.96%
     - within 10% of the table
   * - Each constraint at the four corner points of DFFR_S1's tables at tt, bisected again with long runs from time 0
     - 24 of 24 agree, every one within 0.003 ps
     - within 1 ps
   * - Shift registers of four stages of each flip-flop, Q to D, timed in OpenSTA with the committed Liberty at tt and ss and clock slews of 0.02, 0.5 and 4 ns
     - every stage holds; the least slack is DFFR_N1's at tt and 0.02 ns, 133.8 ps
     - a positive hold slack at every stage

A check at a Liberty value reads the table against its own bar. The recovery is bisected to exactly 10% over the ample-margin run's CLK to Q, and a D pulse at the setup and hold together lands on the same 10%, because the hold is bisected to 10% in all. The table, read at the constraint runs' 10 fF between its 7 and 14 fF points, lies up to 0.7% under the ample-margin run, because the table runs follow Q's edge at a tighter truncation-error tolerance than the bisections, so these checks land up to 0.7% past 10% over the table. Each setup has 5% of room and passes. The pulses that arrive earlier than the setup are the ones that the one contour was made for: a pair taken with D 10 ns early loses them.

The short-against-long check prints, beside each point, how fast CLK to Q climbs there (ps per ps of offset), because a bisection where CLK to Q climbs slowly moves far for a small change of its bar. At DFFR_S1's falling setup with 0.02 ns data and 4 ns clock slew it climbs 0.12 ps per ps, and at the holds 2.5 to 8.1 ps per ps. At 4 ns of data slew the holds are at the ramp bound, where the bisection stops after two runs. The long bisection starts its bracket at the short value and widens it until both ends hold, so it ends on the same 1 ps grid.

The shift-register test also runs a Liberty written for it, with DFFR_N1's hold raised above its CLK to Q (``tests/cases/shift_register``), on which every stage must show a negative slack, and it fails on a missing Liberty with one line.

``elstak specify`` gives each flip-flop a specify block: CLK to Q and RN to Q at a 0.1 ns edge into four D pins, ``$setup``, ``$hold``, ``$recovery`` and ``$removal``, each the worse of its Liberty tables at the middle of their index, and ``$width`` of CLK high, CLK low and RN low at the middle of theirs. The datasheet table below sets both flip-flops beside sg13g2_dfrbp_1 at the kit's typical corner: CLK's capacitance, CLK to Q at a 0.1 ns clock edge into four D pins, setup and hold at 0.1 ns on both edges (the worse of rising and falling D, interpolated in each library's own index), the energy of a clock cycle that switches no output, and ``cell_leakage_power``. The Liberty files behind both tables are those of commit e1fae5c, which CI run da96e58 characterised again and ``signoff``'s rebuilt check found within 1% of them.

FO4 figures
~~~~~~~~~~~

The table below compares each cell at tt and ss with the kit's thin-oxide cell of the same function (sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_tiehi, 1.2 V) at the kit's typical corner. All figures are read from the Liberty files, by ``elstak datasheet``:

- **FO4 delay**: the delay read from the tables into the capacitance of four copies of the input that the row names, at the slews where each edge's input slew is the table's transition of the edge before it. The tables' inputs are ramps, and a chain of real cells is slower on its rising edges, by more than a tenth for NAND2_S1 from B at tt and at ss and by 8% for INV_S1 at tt (the own test at the end of this section).
- **Energy**: the internal energy per output transition at that point, the mean of the rising and falling one. The load's C V\ :sup:`2` is not in it.
- **Leakage**: ``cell_leakage_power``.
- **Input**: the pin's ``capacitance``.

The figures of the Elstak cells come from the Liberty files that CI run 1dbaadb characterised, and which it found equal to the committed ones.

.. include:: figures.rst

INV_S1's FO4 delay is 8.3 times the kit inverter's on the rising edge and 6.6 times on the falling edge. Its input takes 3.8 times the charge and its internal energy per transition is 18 times as large. Three things add up to this. The thick-oxide devices are 0.45 um long against 0.13 um, each stack halves the drive, and the energy scales with (3.3 / 1.2)\ :sup:`2` = 7.6. At ss the delays grow by 38% (rise) and 42% (fall), and the leakage grows by two orders. At both corners it stays below the kit inverter's 63 pW.

The flip-flops are slower than sg13g2_dfrbp_1 by a larger factor than the inverter: DFFR_S1's CLK to Q is 6.7 times the kit's rising and 6.0 times falling at tt, and DFFR_N1's 2.2 and 1.8 times. Setup is 632 ps for DFFR_S1 and 140 ps for DFFR_N1 against the kit's 126 ps. The holds are not comparable: the kit's -41 ps comes from its own definition, and Elstak's are measured with D arriving at the setup value, which makes them long (696 and 242 ps). A clock cycle that switches no output costs DFFR_S1 856 fJ, 28 times the kit's, because its clocks drive about twice as many thick-oxide gates as DFFR_N1's (488 fJ), at 3.3 V. Leakage at tt is 2.3 pW for DFFR_S1 and 4.1 pW for DFFR_N1, against the kit's 567 pW. These figures come from the Liberty files of commit c2bb642, which CI run c2bb642 characterised again and found within 1% of them.

Two own tests check these figures against the transistors (``char/tests/second.rs``; the figures below are what they printed on a clean clone of commit 1dbaadb with ``cargo test -- --nocapture``). INV_S1's table delay into 200 fF from a 20 ps input, 1032 ps falling and 1646 ps rising at tt, lies within 4% of the load's charge from VDD to VDD/2 over the stack's measured on-current (332 uA NMOS, 206 uA PMOS). A chain of INV_S1 in ngspice, each stage driving four, gives FO4 delays of 558 ps rising and 401 ps falling, within 8% of the figures above. The chain test runs INV_S1 only. Both bounds are tight enough to catch a factor of two or a swapped edge, because the edges differ by 39%.
