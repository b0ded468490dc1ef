# Elstak

Elstak is a thick-oxide standard-cell library for IHP SG13G2 at 3.3 V. Every cell is built from sg13_hv_nmos and sg13_hv_pmos with L = 0.45 um on a 0.42 um grid in 5.04 um rows, and every logic cell comes stacked (each transistor two in series) and non-stacked. The library serves a radiation-hardened control block beside the sg13g2_io pad ring, and it measures what stacking buys in bulk silicon.

A Rust engine (engine/, cli/) draws each cell from symbolic transistor columns, wires it with a maze router on the 0.42 um grid (Metal1, and Metal2 where Metal1 is blocked), and writes GDS and LEF. Schematics and Verilog models in cells/ are written apart from the layout, so that LVS compares two independent views. A characteriser (char/) runs ngspice on the netlists that `signoff extract` writes and produces one Liberty file for each corner of the specification, from which the Verilog models' specify blocks are generated.

## Building and testing

On a fresh machine with the tools below, build the library with

    make

which writes build/gds/CELL.gds, build/lef/CELL.lef and build/lef/site.lef. Run the tests with

    make test

which extracts the cells (`signoff extract`), characterises them at tt and ss (`elstak char`; the flip-flops' constraint bisections make this the longest stage, see doc/budget.rst), regenerates the views made from the committed Liberty (`elstak specify`, `elstak datasheet`), builds the release 1 block (`make block`: synthesis, place and route on ElstakSite, its GDS and its timing at tt and ss, see doc/block.rst), extracts DFFR_S1 with its stack_short fault for the own test of that fault (`make stack-short`), runs the pin-access test (`make pin-access`: OpenROAD's pin access and detailed router on one instance of every row cell in each orientation, and the test's bad-input cases), runs the block's signature tests and the cases of its own checks (`make block-tests`), and runs the own tests, the template probes (`signoff run signoff/probe.toml` on the drawn checks only) and then `signoff run signoff/elstak.toml`, and fails when any of them fails. The probes are two cells that are not in the library, CINV_S1 and TGMUX_S1, drawn to put the split gate contacts and the router's Metal2 jumpers through the kit's DRC and LVS before a library cell needs them.

## Sign-off

The project needs the `signoff` command, which judges the cells in the kit's DRC and LVS, extracts them, simulates them again in ngspice and compares every view. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, which CI prints at the end of every run. That file also lists each part of the plan that is not built yet, so the library is complete only when it is empty.

## The release 1 block

The test block `bist` (block/) is a 12-bit pattern generator and signature register that uses every row cell. After `make`, build it and look at it with

    make block            # build/block: synth.v, 6_final.odb, 6_final.gds, report.txt, timing.txt
    make block-picture    # build/block/bist.png

doc/block.rst describes it, with its cell counts, area and slack at tt and ss.

## Tools

| tool | use |
|---|---|
| signoff | sign-off of every view |
| cargo (Rust 1.95) | the engine and its tests |
| ngspice 45 | the characteriser, and signoff |
| OpenROAD, with OpenSTA (sta) | the block's place and route and timing, the pin-access test (block/), and the flip-flops' shift-register hold test |
| Yosys, Icarus Verilog, python3 | the block's synthesis and check, its signature tests and model |
| KLayout | the block's GDS and picture |
| Magic, Netgen | called by signoff |
| IHP SG13G2 PDK in $PDK_ROOT/ihp-sg13g2 | rules, models and kit cells |
| make, patch, git | the build, and planting faults in copies |

## Layout of the repository

| folder | contents |
|---|---|
| engine/, char/, cli/ | layout engine, characteriser and the `elstak` command |
| cells/ | schematics (.spice) and Verilog models (.v) |
| benches/ | ngspice testbenches behind the specification rows |
| lef/ | committed abstracts, equal to the rebuilt ones |
| lib/ | committed Liberty, elstak_typ_3p30V_25C.lib and elstak_slow_3p30V_125C.lib, within 1% of the rebuilt ones |
| signoff/ | elstak.toml, probe.toml, the locked elstak.limits.toml and pending |
| doc/ | template, cells (with the generated datasheet table figures.rst), the release 1 block, design review and budget |
| block/ | the release 1 block (RTL, model, testbench, synthesis, place and route, GDS, timing and their checks), the routing tracks and the pin-access test |
| tests/cases/ | the block's synthesis, placement and timing cases, router cases, the pin-access case LEF, a Liberty with a hold above CLK to Q for the shift-register test, the probes' schematics, DFFR_N1's width table, the DFFR_S1 candidates and the study reference DFFR_N1_keeper, and stand-ins for a broken ngspice |
| tests/faults/ | deliberate test bugs that signoff and the block's signature test plant in copies |

The `elstak` command draws one cell or the whole library:

    elstak library --out build
    elstak cell INV --drive 1 --stack on --spacing 0 --out build
    elstak cell DFFR --stack off --out build

`--stack` takes the family's first setting when it is left out: on for INV, NAND2 and DFFR, so `elstak cell DFFR` draws DFFR_S1 and `--stack off` draws DFFR_N1.

Bad input (an unknown family, a drive or stack setting the family lacks, a negative or unparsable spacing, a kit other than ihp-sg13g2) ends with one line that names the bad value and a non-zero exit, and writes no file.

The characterising commands read and write these files by default:

    elstak char --extracted build/extracted --limits signoff/elstak.limits.toml --out build --jobs N
    elstak specify --lib lib/elstak_typ_3p30V_25C.lib --verilog cells --out build/verilog
    elstak datasheet --lib lib/elstak_typ_3p30V_25C.lib --slow lib/elstak_slow_3p30V_125C.lib --out build/doc/figures.rst

The critical-charge bench strikes every node of DFFR_N1 and DFFR_S1 in four states and finds each flip-flop's weakest node; `signoff` runs it behind the row qcrit_gain, and `make qcrit` runs it alone at both corners:

    elstak qcrit --plain cells/DFFR_N1.spice --stacked cells/DFFR_S1.spice --corner tt --out build/qcrit --jobs N

It strikes no pair above 1 pC: a pair that holds at 1 pC reads "> 1 pC". It writes each pair's outcome to OUT/CORNER/qcrit.txt and every strike to OUT/CORNER/strikes.txt.

`elstak char` runs as many ngspice processes as there are cores (or N), each with one thread, in run folders under build/char, and writes build/lib/*.lib only when every run has been measured. After a change to one cell, you can characterise that cell alone, or one corner:

    elstak char --cell DFFR_N1 --corner tt

`--cell` may be given more than once. A run that leaves out a cell or a corner writes its Liberty to build/partial/ instead of build/lib/, so that it is never taken for the whole library, and a cell or corner that the library does not have ends with one line that lists the known names, before anything is written. It measures DFFR_N1 and DFFR_S1 as sequential cells: CLK to Q and RN to Q tables, setup, hold, recovery and removal bisected to 1 ps from snapshots of a real clock cycle, the least widths of CLK high, CLK low and RN low, pin capacitance, input energy and the leakage of every state (doc/cells.rst, "Flip-flop timing"). Its own checks at one point (char/tests/flip_flop_points.rs, char/tests/short_long.rs and char/tests/between.rs) read the Liberty that `make char` wrote under build/lib, and char/tests/shift_register.rs times four-stage shift registers of each flip-flop in OpenSTA with the committed Liberty and requires a positive hold slack at every stage. A case that misses stays in as a listed row of signoff/pending under its own key, and the test fails on a miss without its row and on a row without its miss. After a layout or characteriser change, `make lef` and `make lib` copy the rebuilt abstracts, Liberty, Verilog models and datasheet table over the committed ones, which `signoff`'s rebuilt check compares.
