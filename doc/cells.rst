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

Every logic cell is built from sg13_hv_nmos and sg13_hv_pmos with L = 0.45 um, and stacked cells replace each transistor with two in series on the same gate. Sizes and areas are those that ``signoff`` lvs matched and measured, and the wiring capacitance is the total that ``signoff`` pex extracted, both in CI run dbd4725 (see ``budget.rst``). Every cell is 5.04 um high.

INV_S1
------

The two NMOS devices share an uncontacted middle diffusion, and so do the two PMOS devices. Both gate columns carry A and meet on track 4, which is the input pin. Y runs upright on the last contact column from the NMOS drain to the PMOS drain.

NAND2_S1
--------

The NMOS chain runs from VSS through the two B devices and the two A devices to Y, so A is the input next to the output. The PMOS row holds the B stack and the A stack side by side, with Y contacted between them and VDD at both ends. Every gate column therefore carries one signal on both devices, and the cell needs no split gate contact. A and B are joined on track 4 over their gate contacts and are the input pins. Y runs on track 2 from the NMOS drain at the right side to the middle column, and up that column to the PMOS drain. The cell is wired on Metal1 alone.

TIEHI
-----

A diode-connected NMOS holds the internal node TN near VSS, and TN turns on the PMOS that drives Y to VDD, so no gate connects to a rail. The cell is not stacked, because neither node can be struck away from its level. Y carries only the PMOS's P+ drain, and a strike there pulls it towards VDD. TN carries only the NMOS's N+ drain, and a strike there pulls it towards VSS.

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
     - written as source

The abstracts give every pin on Metal1 and cover all other Metal1, and any Via1 and Metal2, with OBS. The Verilog models have no specify block yet, no cell has Liberty yet, and the abstracts carry no antenna areas. These stand in ``signoff/pending``, as does the missing junction leakage (``plan:bench:well_junction``).
