Budget
======

CI must end within 60 minutes on a machine with 2 cores, and within 45 minutes while the library holds its combinational cells and the two flip-flops with their sequential arcs (30 minutes before them). Characterising the whole library at both corners must take at most 12 minutes on 2 cores; before the flip-flops were characterised, INV_S1, NAND2_S1 and TIEHI (with TAP and FILL) had 4 minutes. The critical-charge bench must take at most 10 minutes on 2 cores for both corners. Drawing every cell must take less than 10 seconds on one core. Each stage below was timed by ``.ci/run`` itself, which prints the table at the end of every run, and ``make test`` prints the time of each of its parts.

Runs
----

A run is named by the commit it checked out.

=================  ==========================================================================
Run                What ran
=================  ==========================================================================
CI run 0bc6068     ``.ci/run`` on a clean clone of commit 0bc6068, 2026-12-20, held to two
                   cores with ``taskset -c 0,1``, with an empty HOME and an empty cargo
                   registry, so the engine build includes fetching its crates
CI run dbd4725     the same on commit dbd4725, 2026-12-20, with NAND2_S1, the router and
                   the template probes
CI run 1dbaadb     the same on commit 1dbaadb, 2026-12-20, with the characteriser, both
                   Liberty files and the generated specify blocks
CI run 4ae4a37     the same on commit 4ae4a37, 2026-12-20, with the flip-flops' schematics
                   and the critical-charge bench behind qcrit_gain
CI run d179223     the same on commit d179223, 2026-12-20, with both flip-flops drawn, the
                   bench on their extracted netlists, five faults and the stack-short test
CI run e0422a9     the same on commit e0422a9, 2026-12-21, on the machine of the next run, as
                   its baseline
CI run 45c1344     the same on commit 45c1344, 2026-12-21, with the critical-charge bench
                   held to 1 pC and the clock-node test
CI run 5e61b19     the same on commit 5e61b19, 2026-12-21, with the pin-access test and the
                   flip-flops re-routed to keep every pin's access point
CI run c2bb642     the same on commit c2bb642, 2026-12-21, with the flip-flops characterised
CI run c8a79d0     the same on commit c8a79d0, 2026-12-21, with the pulse widths and the own
                   checks of the flip-flops; it stopped in the own tests, at the test between
                   grid points, which the index of the next run answers
CI run 391fee7     the same on commit 391fee7, 2026-12-21, with the index chosen for
                   interpolation
CI run 0430de6     the same on commit 0430de6, 2026-12-21, with setup and hold on one 10%
                   contour, every flip-flop run at reltol 1e-4 and the shift-register test
CI run da96e58     the same on commit da96e58, 2026-12-21, with the flip-flops' table runs
                   at a truncation-error tolerance of 0.5 and the test between index points
                   on four cells at two corners
CI run 885bedb     the same on commit 885bedb, 2026-12-21, with the release 1 block built
                   by ``make block`` and judged by ``signoff``'s routed check
=================  ==========================================================================

Stage times
-----------

================================  ========  ================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
Stage                             Budget    CI run 0bc6068    CI run dbd4725  CI run 1dbaadb  CI run 4ae4a37  CI run d179223  CI run e0422a9  CI run 45c1344  CI run 5e61b19  CI run c2bb642  CI run 391fee7  CI run 0430de6  CI run da96e58  CI run 885bedb
================================  ========  ================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
install and engine build          5 min     68 s              82 s            89 s            109 s           76 s            105 s           119 s           96 s            115 s           120 s           67 s            74 s            51 s
draw all cells                    10 s      below 1 s         below 1 s       below 1 s       below 1 s       6 s             7 s             8 s             4 s             5 s             5 s             2 s             3 s             2 s
``signoff extract``               1 min     not built         not built       not timed       4 s             4 s             5 s             5 s             4 s             5 s             5 s             2 s             3 s             2 s
characterisation, 2 corners       12 min    not built         not built       49 s            58 s            49 s            64 s            66 s            56 s            1153 s          1021 s          575 s           739 s           414 s
block synthesis, place and route  5 min     not built         not built       not built       not built       not built       not built       not built       not built       not built       not built       not built       not built       16 s
stack-short extraction            none set  not built         not built       not built       not built       112 s           102 s           113 s           93 s            97 s            116 s           61 s            73 s            46 s
pin-access test                   none set  not built         not built       not built       not built       not built       not built       not built       105 s           106 s           132 s           54 s            49 s            36 s
own tests                         5 min     part of the next  7 s             25 s            102 s           198 s           227 s           281 s           217 s           268 s           592 s           339 s           512 s           340 s
template probes                   none set  not built         24 s            34 s            40 s            31 s            35 s            33 s            35 s            31 s            46 s            24 s            18 s            16 s
``signoff run``                   31 min    36 s              38 s            57 s            359 s           444 s           719 s           726 s           839 s           1071 s          1008 s          637 s           553 s           405 s
total                             45 min    104 s             151 s           258 s           674 s           921 s           1294 s          1387 s          1553 s          2955 s          3182 s          1827 s          2082 s          1380 s
================================  ========  ================  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============

CI run 885bedb builds the release 1 block before the own tests (``make block``: synthesis, place and route, the GDS and the timing at tt and ss), in 16 s against the 5 minutes of its stage, and ``signoff``'s routed check took 33 s on it. The block's own tests (``make block-tests``: the signature tests and the cases of the synthesis, placement, timing and hand checks) ran untimed between the pin-access test and the unit tests; run alone on two cores of the same machine they took 17 s, and from the next run ``make`` times them apart. Characterisation took 414 s (6.9 minutes), against 739 s for the same characteriser in CI run da96e58 and 643 s in the CI run of commit 5624ae9, so the machine was faster, and the stage is within its 12 minutes in the last two runs; ``plan:budget:char`` is removed. The own tests took 340 s against 5 minutes (``plan:budget:own_tests``), the test between index points 113 s of them and the long bisections 76 s. The ``signoff`` arcs check took 245 s, logic 173 s, spec 162 s and faults 159 s with the two block faults, side by side in 405 s. The whole run took 1380 s (23 minutes) against 45.

CI run da96e58 runs the flip-flops' CLK to Q and clear tables at a truncation-error tolerance of 0.5 (the Cells page, "Flip-flop timing"). Its characterisation took 739 s (12.3 minutes), over the 12 minutes of the budget, and this miss stands in ``signoff/pending`` (``plan:budget:char``). A first run on commit e1fae5c, which stopped in the own tests at a command-line test that still used ``--corner`` as an option that ``char`` does not take, had characterised in 709 s. To part the change from the machine, ``elstak char --jobs 2`` of commit 7be5dfa and of commit da96e58 ran side by side on the same netlists, each held to two other cores of the same machine with ``taskset``: 604 s and 651 s, so the tighter tolerance costs about 47 s on two cores, and the rest of the difference from CI run 0430de6 lies with the machine. Each wrote, byte for byte, the Liberty committed at its own commit, and so did CI runs e1fae5c and da96e58. The own tests took 512 s against 5 minutes (``plan:budget:own_tests``): the test between index points, now over INV_S1, NAND2_S1 and both flip-flops at tt and ss, took 161 s of them, against the 3 minutes that it may take on two cores, and the long bisections 116 s. The side-by-side runs above ran on four other cores from the fourth minute of the own tests to the middle of ``signoff run``, so both stages shared the machine with them. The ``signoff`` arcs check took 334 s, logic 256 s, spec 236 s and faults 217 s, side by side in 553 s. The whole run took 2082 s (35 minutes) against 45.

CI run 0430de6 puts setup and hold on one 10% contour and runs every flip-flop run at the solver's relative tolerance of 1e-4, where CI run 391fee7 ran bisections at 1e-3. Its characterisation took 575 s (9.6 minutes), within the 12 minutes of the budget. A clean clone of commit 56e945d, also held to two cores, had taken 539 s, and in side-by-side runs of ``elstak char --jobs 6`` on one machine the tighter tolerance cost no time that could be seen (232 s against 268 s). The own tests took 339 s against 5 minutes, and this miss stands in ``signoff/pending`` (``plan:budget:own_tests``). Their slowest parts were the long bisections (123 s), the stack-short test (43 s), the flip-flop points with their 48 D-pulse runs (35 s) and the shift-register test (under 2 s). The whole run took 1827 s (30 minutes) against 45. The ``signoff`` spec check at 322 s, logic at 323 s and arcs at 411 s ran side by side in 637 s.

CI run 391fee7 adds the pulse widths, the own checks of the flip-flops (the runs at the Liberty values, the D pulse, the hand calculation, 24 long bisections and the test between grid points) and the index chosen for interpolation. Its characterisation took 1021 s (17 minutes) against the 12 minutes of the budget, the own tests 592 s against 5 minutes (the long bisections 225 s of them, the stack-short test 76 s and the function bench 58 s), and the whole run 3182 s (53 minutes) against 45, within the 60 minutes that CI must keep. Its ``signoff run`` took 1008 s: arcs 608 s, spec 484 s, logic 386 s and faults 357 s ran beside each other on the two cores. A second CI run of the next commit ran on two other cores of the machine from 12:42, during its own tests and ``signoff run``. The misses stood in ``signoff/pending`` (``plan:budget:char``) until CI run 0430de6.

CI run c2bb642 characterises the flip-flops. Its characterisation took 1153 s (19 minutes) against the 12 minutes of the budget, and the whole run 2955 s (49 minutes) against 45; both misses stood in ``signoff/pending`` (``plan:budget:char``). Its ``signoff run`` took 1071 s: arcs took 645 s, because it now simulates the flip-flops' tables and constraints, and logic 419 s, faults 425 s and spec 359 s ran beside it on the two cores. The machine ran nothing else during the run.

CI run 5e61b19 adds the pin-access test (``make pin-access``: its bad-input cases, then OpenROAD's pin access and detailed router on one instance of every row cell in four orientations), which took 105 s. Its "draw all cells" stage took 4 s against 8 s, because the router now finds the shapes near a wire by their position instead of reading every shape of the cell, and draws the same cells: on the same engine, with and without that lookup, every GDS and LEF came out byte-identical. Drawn alone on one core (``taskset -c 5 target/release/elstak library``, three times on the machine of CI run 5e61b19 while that run held two other cores), the library took 3.25 to 3.60 s, against the budget's 10 s; the engine of commit 4e16192, timed once the same day with ``taskset -c 3``, took 7.56 s. Its ``signoff run`` took 839 s, against 726 s in CI run 45c1344: logic 449 s, arcs 436 s, spec 409 s and faults 388 s ran side by side on the two cores, and the machine ran other work on its other cores. The total of 1553 s (26 minutes) is within the 30 minutes.

CI runs e0422a9 and 45c1344 ran one after the other on the same machine, with nothing else running, and the figures of CI run e0422a9 are the baseline for the change. That machine was slower than the one of CI run d179223: logic and arcs took about 50% longer (439 s against 291 s, and 441 s against 282 s), though commit e0422a9 changes only documents and one check of the engine that draws the same cells. Against the baseline, CI run 45c1344 took 54 s longer in the own tests, which now include the clock-node test (two bisections of DFFR_S1's CN on the extracted netlist, about 40 s), and its spec check, which holds the critical-charge bench at tt and ss, took 471 s against 487 s. The total of 1387 s (23 minutes) is within the 30 minutes.

In CI run d179223 the "draw all cells" stage includes compiling nothing; DFFR_S1 alone takes most of its 6 s, because the router searches 81 columns for its 17 nets. The stack-short extraction (``make stack-short``) copies the project, applies the stack_short patch, builds the engine in a target folder of its own from no cached crates, draws DFFR_S1 and extracts it; its figure also holds the regeneration of the views, a few seconds, which ``make test`` does not time apart. The own tests include the stack-short test, which bisects two strikes on extracted netlists (about 50 s), and the function bench on five schematics at both corners. In ``signoff run`` the checks ran side by side on the two cores: logic took 291 s, arcs 282 s, spec 266 s (the critical-charge bench at tt and ss on the extracted flip-flops) and faults 152 s (five patches, each built and checked in a copy).

In CI run 4ae4a37 the own tests include the flip-flops' function bench on four schematics at both corners and the critical-charge tests, whose hand calculation bisects two pairs. ``signoff run`` ran the critical-charge bench at tt and ss side by side with drc, logic and arcs on the two cores; its spec check took 337 s. The figures it printed equal those of the bench run alone (see below).

In CI run 1dbaadb the "char, tests and signoff" stage of ``.ci/run`` took 169 s, and ``make test`` timed its parts within it. Characterisation ran 30 ngspice processes, 15 a corner (two arcs of INV_S1, four of NAND2_S1 and one pins-and-leakage job for each of the five cells), two at a time; it used 93 CPU-s. The own tests include compiling them, and the two that run ngspice (``char/tests/second.rs``) took 8 s of them. The slowest ``signoff`` checks were arcs (36 s), abutment (34 s), logic (31 s) and spec (29 s), which run side by side, and the stack_node_cut fault took 19 s.

In CI run dbd4725 the own tests include compiling them. The slowest ``signoff`` checks of the library were logic (29 s), abutment (27 s), spec (26 s) and drc (23 s), which run side by side, and the stack_node_cut fault took 9 s. The probes' run (``signoff/probe.toml``) covers drc, abutment, lvs, pex, lef and original on CINV_S1 and TGMUX_S1.

Flip-flop characterisation
--------------------------

``elstak char`` with the flip-flops was first run on this project's machine with ``taskset -c 2-7`` and ``--jobs 6``, on the netlists that ``signoff extract`` wrote from the layouts of commit 5e61b19, while other work ran on its other cores. It took 8.3 minutes and 42.4 CPU minutes, so about 21 minutes on 2 cores. Each constraint point of DFFR_S1 took 60 to 114 s of one core, and of DFFR_N1 19 to 46 s: 60 to 97 short runs a point.

The characteriser of commit c8a79d0, which adds the pulse widths, was then held to two cores (``taskset -c 0,1``) on an otherwise idle machine and took 621 s (10.4 minutes, 20.1 CPU minutes). Summed over the flip-flops' tasks, in seconds of one core: constraint points 702 (their settling runs 133), pulse widths 125, CLK to Q tables 134, the clear 97, pins and leakage 64; the combinational cells took about 75. Against the first run, four changes took most of the time out:

- A bisection's runs end 10 ps past the latest Q crossing that meets, instead of half the clock's ramp and 20% of CLK to Q later, which takes 3.4 ns off every run at 4 ns of clock slew.
- Every run of a bisection, which reads only a 50% crossing, uses the solver's relative tolerance of 1e-3, as ``signoff`` does.
- The clear's table is run in its slowest side state only, once that state is the slowest at all four corners of the grid by 5%.
- Removal starts its bracket at minus the recovery, and one settling run serves the three families of a point.

The same code took 838 s (14 minutes, 27.2 CPU minutes) in CI run c8a79d0, on the same two cores of the same machine a few minutes later, with 35% more CPU time for the same runs. The index of commit 391fee7 has as many points, and CI run 391fee7 took 1021 s (17 minutes, 32.7 CPU minutes) for it, with its constraint points alone 20% slower than in CI run c8a79d0 although their runs did not change. The machine's speed varies from hour to hour: one short run of DFFR_S1 from a snapshot, timed alone on one core, took 0.35 s and 0.53 s of ngspice analysis in two runs at 09:30 and 0.53 to 0.55 s in three runs during CI run 391fee7 (see also CI runs e0422a9 and d179223). The characterisation met the 12 minutes in the run at 10:32 and missed them by 2 and 5 minutes in the two CI runs after it; the miss stood in ``signoff/pending`` (``plan:budget:char``) until CI run 0430de6 met the budget.

Critical-charge bench
---------------------

``elstak qcrit`` was timed alone on a clean clone of commit b1a90d4, held to two cores (``taskset -c 2,3``, ``--jobs 2``), once for each corner, on the flip-flops' schematics:

========================  ==========  ==========  ==================
Flip-flops                tt          ss          strike runs (tt, ss)
========================  ==========  ==========  ==================
DFFR_N1 and the twin      122 s       143 s       102, 106
DFFR_N1 and DFFR_S1       220 s       184 s       139, 131
========================  ==========  ==========  ==================

The chosen pair takes 404 s (6.7 minutes) for both corners, within the bench's budget of 10 minutes. Each strike run of DFFR_S1 lasts about twice as long as one of DFFR_N1, and DFFR_S1's weakest node is bisected later in the order than the twin's, so more pairs upset at the least charge of their round and are bisected. Inside ``signoff run`` the bench runs once for each corner, side by side with the other checks.

Once the bench stopped striking above 1 pC, it was timed on the extracted netlists of the drawn flip-flops against the bench of commit e0422a9, which struck first at 10 pC. Both ran at the same time on one machine, each held to two cores (``taskset -c 2,3`` and ``taskset -c 4,5``, ``--jobs 2``), once for each corner:

==========================================  ==========  ==========  ==========  ==================
Bench (extracted DFFR_N1 and DFFR_S1)       tt          ss          both        strike runs (tt, ss)
==========================================  ==========  ==========  ==========  ==================
commit e0422a9, first strike at 10 pC       216.7 s     194.7 s     411 s       131, 123
commit 45c1344, no strike above 1 pC        208.6 s     193.1 s     402 s       129, 122
==========================================  ==========  ==========  ==========  ==================

Both printed the same least critical charges and gains. Commit a2777f6 had placed the bisection's probes on a grid from 1 fC to 1 pC instead. That moved the figures by up to 0.4% and took 138 and 140 strike runs, because more pairs fell within 1% of the least so far and were bisected to it again, and timed side by side with the earlier bench it took 237.3 s against 219.1 s at tt and 246.5 s against 201.5 s at ss. The bench therefore keeps the earlier grid (see the Hardening page).

On one core (``taskset -c 0``) and timed with GNU time, the engine drew all five library cells in under 0.01 s, and TGMUX_S1, the heaviest probe with its three Metal2 jumpers, in under 0.01 s too, on the build of CI run dbd4725. With the flip-flops, all seven library cells took 4.5 s on one core (``taskset -c 3``, GNU time) on the build of commit d179223, within the 10 s budget; DFFR_S1 takes most of it.
