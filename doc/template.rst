Cell template
=============

Every Elstak cell stands on one frame: a 0.42 um grid in x and y, rows of 12 tracks (5.04 um), NMOS in the lower half and PMOS in the upper half, and thick gate oxide over the whole cell. The engine draws to the numbers in ``engine/src/template.rs``, which hold the values below, and to the kit rules in ``engine/src/tech.rs``. Rule names are those of the SG13G2 layout rules as the kit's KLayout deck reports them.

Each value was confirmed by ``signoff`` drc (the kit's deck with every cell placed between TAPs) and abutment (every pair of row cells in every flip, 36 junctions in 10 rows) on INV_S1, TIEHI, TAP and FILL, in CI run 0bc6068 (see ``budget.rst``). Rows marked *not yet drawn* are in the template but in no cell yet, so the DRC has not confirmed them.

Frame
-----

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Item
     - Value
     - Reason
   * - Grid
     - 0.42 um in x and y
     - Metal1 pitch of the kit's technology LEF
   * - Site
     - ElstakSite, 0.42 x 5.04 um, CORE, SYMMETRY Y
     - one grid column wide
   * - Row height
     - 12 tracks, 5.04 um
     - the vertical budget below
   * - Rails
     - Metal1, 0.44 um wide, centred on both edges
     - shared by abutting and mirrored rows
   * - Thick gate oxide
     - exactly the cell box
     - merges along and across rows (TGO.e 0.86 um)
   * - NWell
     - y = 2.02 um to 0.31 um above the top edge
     - NW.c1 and NW.d1 (0.62 um to each active), and the overhang merges with the mirrored row
   * - pSD
     - y = 2.02 um to the top edge
     - merges with the mirrored row
   * - Cell sides
     - active 0.27 um and gate 0.34 um from a side
     - TGO.a and TGO.c where a side ends a row
   * - DigiBnd
     - not drawn
     - the general NWell rules hold everywhere

The vertical budget is 0.40 + 1.00 + 0.62 + 0.62 + 2.00 + 0.40 = 5.04 um. The 0.40 um below the NMOS covers TGO.c (0.34 um) in a block's bottom row and pSD.j1 (0.40 um from pSD to an NFET gate) against any pSD that reaches the shared edge. The two 0.62 um steps are NW.d1 and NW.c1 to the NWell edge. The 0.40 um above the PMOS is pSD.i1 (pSD enclosure of a PFET gate) in a block's top row and under a mirrored TAP, whose tie has no pSD. The row has no slack, so a device that needs more width takes more fingers, never more height.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Item
     - Value
     - Reason
   * - Gate length
     - 0.45 um on both devices
     - Gat.a3 (Gat.a4 allows 0.40 um on the PFET)
   * - Gate columns
     - every second grid column, pitch 0.84 um
     - 0.42 - 0.08 - 0.225 = 0.115 um to a contact, against Cnt.f 0.11 um
   * - NMOS active
     - y = 0.40 to 1.40 um at most (W up to 1.00 um)
     - pSD.j1 below, NW.d1 above
   * - PMOS active
     - y = 2.64 to 4.64 um at most (W up to 2.00 um)
     - NW.c1 below, pSD.i1 above
   * - Diffusion contacts
     - 0.16 um at a 0.34 um pitch, 0.07 um inside the active
     - Cnt.a, Cnt.b and Cnt.c give three contacts in 1.00 um and six in 2.00 um
   * - Contact straps
     - Metal1 0.16 um wide, 0.05 um past the end contacts
     - M1.a, M1.c1
   * - First contact column
     - x = 0.42 um, active from 0.27 um
     - meets TGO.a exactly
   * - Stack
     - two gate columns with an uncontacted middle diffusion
     - 0.39 um of diffusion between the gates

Gate contacts and pins
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Item
     - Value
     - Reason
   * - Shared gate contact
     - one per column, on track 4 (y = 1.68 um)
     - 0.20 um from the NMOS active, against Cnt.e 0.14 um
   * - Gate contact pad
     - Metal1 0.16 x 0.62 um, upright, centred on the contact
     - M1.d 0.09 um2; a pad lying flat would come 0.03 um from the next contact strap
   * - Split gate contacts
     - y = 1.62 um (NMOS) and 2.42 um (PMOS)
     - Cnt.e 0.14 um to each active exactly, poly pads 0.50 um apart (Gat.b 0.18 um); *not yet drawn*
   * - Input pin tracks
     - Metal1 tracks 4 and 5
     - over the gate contacts
   * - Routing tracks
     - Metal1 tracks 2 to 10
     - tracks 1 and 11 are blocked by the rails (M1.b)
   * - Metal2 in cells
     - none so far
     - only where a cell cannot be wired on Metal1

A shared-gate column can carry one contact only. Pads on tracks 4 and 5 would be 0.12 um apart, under Gat.b, and the split contacts at 1.62 and 2.42 um serve columns whose NMOS and PMOS gates carry different signals. The engine draws them (its unit test ``different_gate_nets_split_the_column``), but no cell of the library uses them yet. That item stays open as ``plan:engine:split_gate_cell``.

TAP and FILL
------------

TAP is four sites (1.68 um) wide. Its P+ substrate tie (y = 0.27 to 0.71 um, three contacts) sits just above the VSS rail in the PWell, 1.31 um from the NWell (NW.f1 0.62), with pSD 0.03 um around it (pSD.c1). Its N+ well tie (x = 0.62 to 1.06 um, y = 3.99 to 4.73 um, two contacts) lies 0.62 um inside the NWell on every side, including the cell's own sides, so that NW.e1 holds where the TAP ends a row. pSD strips of 0.31 um (pSD.a) run along both sides of the TAP's upper half, so that a neighbour's PFET gate, 0.34 um from its own side, keeps pSD.i1. In the plan's design review, a probe TAP of two sites failed NW.e1 at a row end and pSD.b between two TAPs, so four sites is the least.

FILL is one site of rails, NWell, pSD and thick gate oxide. It fills gaps in a row, because an empty gap breaks TGO.e and NW.b.

Measured size
-------------

.. list-table::
   :header-rows: 1
   :widths: 14 8 20 14 44

   * - Cell
     - Sites
     - Width x height
     - Area
     - Run
   * - INV_S1
     - 6
     - 2.52 x 5.04 um
     - 12.70 um2
     - CI run 0bc6068, ``signoff`` lvs
   * - TIEHI
     - 4
     - 1.68 x 5.04 um
     - 8.47 um2
     - CI run 0bc6068, ``signoff`` lvs
   * - TAP
     - 4
     - 1.68 x 5.04 um
     - 8.47 um2
     - CI run 0bc6068, ``signoff`` lvs
   * - FILL
     - 1
     - 0.42 x 5.04 um
     - 2.12 um2
     - CI run 0bc6068, ``signoff`` lvs

The row height, 5.04 um, is the size that ``signoff`` lef read from every abstract in the same run.
