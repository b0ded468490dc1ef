Release 1 block
===============

The release 1 block, ``bist``, is a built-in self-test pair: a 12-bit pattern generator (an LFSR) drives a little combinational logic, whose 12 outputs a 12-bit signature register (a MISR) compresses on every clock. It is small (162 logic cells), and it is written so that synthesis uses every logic cell of the library. It is placed and routed on ElstakSite with TAP and FILL, and its GDS, drawn from the library's own cells, passes the kit's DRC and LVS in ``signoff``'s routed check. You can use it as a worked example of a block built with the library.

Ports and registers
-------------------

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - clock, rising edge; routed as an ordinary net
   * - ``rst_n``
     - input
     - asynchronous reset, active low, into every flip-flop's RN
   * - ``pattern``
     - output
     - the LFSR's bit 11, the serial test pattern
   * - ``started``
     - output
     - the start flag, 0 in reset and 1 from the first clock edge after it
   * - ``signature[11:0]``
     - output
     - the MISR

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Register
     - Reset value
     - Next state
   * - ``lfsr``
     - 0x001
     - shifted towards bit 11, with bit 11 ^ bit 10 ^ bit 9 ^ bit 3 into bit 0 (x^12 + x^11 + x^10 + x^4 + 1, period 4095)
   * - ``misr``
     - 0x000
     - shifted towards bit 11, reduced by x^12 + x^6 + x^4 + x + 1 (0x053) when bit 11 leaves, then XORed with the response
   * - ``start_flag``
     - 0
     - 1

Every flip-flop of the library clears to 0, so an LFSR that is only reset would stay at zero. The LFSR's bit 0 therefore resets to 1: Yosys maps it to DFFR_S1 with INV_S1 on D and Q. The start flag is the one DFFR_N1, instantiated by name in block/bist.v. Its D is tied high through TIEHI, so an upset of its state lasts only until the next clock edge writes 1 again, and it needs none of the stacked flip-flop's hardening. Every other register is DFFR_S1.

The testbench (block/bist_tb.v) releases reset between clock edges, reads the LFSR's reset state from ``pattern`` over the first 12 clocks, and fails when that state is all zero or differs from the model's. After 100 clocks it compares ``signature`` with the value of block/bist_model.py, a model of the registers written apart from the RTL. The RTL and the synthesised netlist must both give 0xaac, from a reset state of 0x001.

Building the block
------------------

Draw the cells first (``make``), then run::

    make block           # synthesis, place and route, GDS and timing into build/block
    make block-tests     # the signature tests and the cases of the block's own checks
    make block-picture   # build/block/bist.png, drawn by KLayout in batch mode

``make block`` runs four steps, and each stops with one line that starts with the step's name when it fails.

#. **Synthesis** (block/synth.sh, Yosys): ``synth -flatten``, then ``dfflibmap -dont_use DFFR_N1`` onto DFFR_S1, ``abc -g NAND`` with a techmap onto NAND2_S1 and INV_S1 (block/cells_map.v), and ``hilomap -hicell TIEHI Y``. Yosys's ``abc -liberty`` cannot map onto this library, and ``dfflibmap`` alone would take the smaller DFFR_N1 for every register. The synthesis check (block/synth_check.py) lets Yosys read the netlist and fails unless each of INV_S1, NAND2_S1, DFFR_S1, DFFR_N1 and TIEHI is used, and on any other cell, a constant left on a pin or port (the library has no TIELO), an open pin or a warning.
#. **Place and route** (block/flow.sh and block/flow.tcl, OpenROAD, one thread): the floorplan, tapcell with TAP as tap and endcap master at ``-distance 18.48``, the TAP-row check, Metal1 rails and Metal4 straps, two passes of global placement with the pins placed between them, detailed placement, FILL, global and detailed routing. The script stops on any route violation, an unplaced instance or port, an unrouted net, or a count of zero for any of the seven row cells. It writes build/block/6_final.odb, the DEF, the routed netlist and the SPEF, and block/gds.py writes build/block/6_final.gds in KLayout from the DEF, taking every cell from build/gds.
#. **Timing** (block/timing.sh and block/timing.tcl, OpenSTA): the routed netlist with both Liberty files and the SPEF, at tt and ss, with the clock propagated.

The block stage took 16 s in CI run 885bedb, on two cores.

Floorplan and power
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Die
     - 159.60 x 90.72 um, with 5.04 um around the core for the pins
   * - Core
     - 149.52 x 80.64 um, 16 rows of 356 sites
   * - TAP pitch
     - 88 sites inside, 44 in the top and bottom rows; every row starts and ends with a TAP
   * - Power
     - VDD and VSS rails on Metal1 along every row, joined by 1.84 um Metal4 straps at a 36.96 um pitch
   * - Pins
     - on Metal2 (top and bottom edges) and Metal3 (left and right)
   * - Routing
     - Metal2 to Metal5, on the tracks of block/tracks.tcl

The core is four TAP pitches and an endcap wide, so that tapcell places the same checkerboard in every pair of rows. DFFR_S1 (82 sites) fits only between the TAPs of the inner rows, 84 sites apart, and the top and bottom rows take the smaller cells. Without the straps each pair of rows would be a VDD net of its own, and LVS would fail.

The kit's DRC deck grows ties through the NWell that two abutted rows share, so it cannot see a row that is short of ties on its own. After tapcell the flow therefore reads the TAP positions of every row (block/checks.tcl) and stops unless each row starts and ends with a TAP and no two neighbouring TAPs stand further apart than the pitch. The kit's LU.a and LU.b, which ``signoff`` runs in its DRC of the routed block, hold on top of that.

Results
-------

The figures below come from ``make block`` in CI run 885bedb, and ``signoff``'s routed check from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cell
     - Count
   * - INV_S1
     - 38
   * - NAND2_S1
     - 98
   * - DFFR_S1
     - 24
   * - DFFR_N1
     - 1
   * - TIEHI
     - 1
   * - TAP
     - 95 (32 of them end a row)
   * - FILL
     - 2096

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Cell area, FILL left out
     - 7620.48 um2 (DFFR_S1 4165.9 um2, TAP 804.4 um2)
   * - Utilisation of the core
     - 63.2%
   * - Wire length, detailed route
     - 4425 um
   * - Route violations
     - 0
   * - ``signoff`` routed
     - DRC clean (LU.a and LU.b included), LVS 2506 devices matched, every row cell used as now drawn

Timing
------

The clock period is 20 ns (50 MHz). The reset's release arrives at most 4 ns and at least 0 ns after the clock edge, the outputs are required 4 ns before the next edge and 0 ns after it, each output carries 20 fF, and the inputs have a 0.2 ns ramp (block/bist.sdc). The library has no buffer, so the clock port drives all 25 flip-flops over one routed net.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - tt
     - ss
   * - Worst setup slack
     - 13.790 ns (output ``signature[11]``)
     - 12.852 ns (D of a MISR flip-flop)
   * - Worst hold slack
     - 0.272 ns (removal at ``start_flag``)
     - 0.339 ns (removal at ``start_flag``)
   * - Worst hold slack at a D pin
     - 0.580 ns
     - 0.815 ns
   * - Clock arrival at the flip-flops
     - 8 to 29 ps, a spread of 20 ps
     - 8 to 28 ps, a spread of 20 ps

The longest register-to-register path at ss arrives 6.21 ns after the clock edge and needs 0.96 ns of setup, about 7.2 ns of the 20 ns. The timing step stops unless every driver with a load carries parasitics from the SPEF (164 of 164 here), and on an unconstrained endpoint, an infinite slack or a negative setup or hold slack at either corner. Recovery and removal on RN count as setup and hold. OpenROAD's extraction alone annotates nothing in OpenSTA, so the flow writes the SPEF and the timing step reads it back. The kit's RC rules hold one process corner, so the ss figures use typical wire RC. The full report is build/block/timing.txt.

Checks at one point
-------------------

``signoff`` does not time the block, so ``make block`` ends with block/hand_check.py, which recomputes one figure of each kind from the files that the flow and the Liberty give, with a calculation of its own, and stops when the two disagree. The figures below come from a run of ``make block`` on two cores of this project's machine, 2026-12-21, whose block report and timing figures equal those of CI run 885bedb.

.. list-table::
   :header-rows: 1
   :widths: 34 38 14 14

   * - Figure
     - Hand calculation
     - Report
     - Hand
   * - Cell area, FILL left out
     - the counts times each cell's LEF size
     - 7620.48 um2
     - 7620.48 um2
   * - Utilisation
     - that area over the core
     - 63.2%
     - 63.20%
   * - Wire length
     - the routed segments of the DEF's nets, summed point to point
     - 4425 um
     - 4425.66 um
   * - CLK to Q of the launching DFFR_S1 on the worst register-to-register path at ss (rise)
     - cell_rise of the ss Liberty, interpolated at the path's CLK slew and the load summed from the SPEF and the pin capacitances
     - 3.064 ns
     - 3.072 ns
   * - INV_S1 after it (fall)
     - cell_fall at the driver's slew and summed load, with the SPEF's Elmore wire delay taken off the report's line
     - 1.085 ns
     - 1.087 ns
   * - NAND2_S1 after that (rise, pin A)
     - cell_rise of the A arc, the same way
     - 0.500 ns
     - 0.501 ns
   * - Clock arrival at the latest flip-flop at tt
     - ln 2 times the Elmore constant of the clock net in the SPEF, with the pin capacitances
     - 29 ps
     - 28.6 ps
   * - Clock net load
     - the SPEF's wire capacitance plus 25 CLK pins
     - 0.321 pF
     - 0.321 pF

A cell delay must agree within 1% or 1 ps, the clock arrival within 10% and the report's 0.5 ps rounding, the wire length within the report's 1 um, and the areas within the report's rounding. The tables are read at the load summed from the SPEF, because the report rounds loads to 1 fF, which alone moves the NAND2_S1 stage by 1.1%; the report's load must equal that sum within its rounding. The cases of ``make block-tests`` double each figure, swap CLK to Q's edge, move each just past its bar and garble or remove each input, and every one fails.
