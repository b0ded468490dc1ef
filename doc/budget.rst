Budget
======

CI must end within 60 minutes on a machine with 2 cores, and within 20 minutes while the library holds only its first cells. Each stage below was timed by ``.ci/run`` itself, which prints the table at the end of every run.

Runs
----

A run is named by the commit it checked out.

=================  ==========================================================================
Run                What ran
=================  ==========================================================================
CI run 0bc6068     ``.ci/run`` on a clean clone of commit 0bc6068, 2026-12-20, held to two
                   cores with ``taskset -c 0,1``, with an empty HOME and an empty cargo
                   registry, so the engine build includes fetching its crates
=================  ==========================================================================

Stage times
-----------

==============================  ===========  ================
Stage                           Budget       CI run 0bc6068
==============================  ===========  ================
install and engine build        5 min        68 s
draw all cells                  1 min        below 1 s
own tests and ``signoff run``   36 min       36 s
total                           20 min       104 s
==============================  ===========  ================

In CI run 0bc6068, the slowest ``signoff`` checks were abutment (27 s) and logic (19 s), and the stack_node_cut fault took 4 s. Stages of the plan that are not built yet (extraction for the characteriser, characterisation, the block) are not in the table.
