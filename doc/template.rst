Cell template
=============

Every Elstak cell stands on one frame: a 0.42 um grid in x and y, rows of 12 tracks (5.04 um), NMOS in the lower half and PMOS in the upper half, and thick gate oxide over the whole cell. The engine draws to the numbers in ``engine/src/template.rs``, which hold the values below, and to the kit rules in ``engine/src/tech.rs``. Rule names are those of the SG13G2 layout rules as the kit's KLayout deck reports them.

Each value was confirmed by ``signoff`` drc (the kit's deck with every cell placed between TAPs) and abutment (every pair of row cells in every flip) on INV_S1, NAND2_S1, TIEHI, TAP and FILL in CI run dbd4725, and again with DFFR_N1 and DFFR_S1 in CI run d179223 (see ``budget.rst``). The flip-flops are the first library cells with split gate contacts and Metal2 jumpers. Both were confirmed first on two probe cells, described under `Probes`_ below.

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
     - Cnt.e 0.14 um to each active exactly, poly pads 0.50 um apart (Gat.b 0.18 um), Metal1 pads 0.18 um apart (M1.b)
   * - Input pin tracks
     - Metal1 tracks 4 and 5
     - over the gate contacts
   * - Routing tracks
     - Metal1 tracks 2 to 10
     - tracks 1 and 11 are blocked by the rails (M1.b)
   * - Metal2 in cells
     - straight jumpers, 0.20 um wide, only where Metal1 is blocked; covered by OBS; never over a pin's access point
     - Mn.a, Mn.b; the block router sees every cell Metal2 shape as an obstruction
   * - Pin access
     - every signal pin keeps one access point: a Via1 on a grid column at a Metal1 track, with its Metal1 landing clear of other nets and its Metal2 clear to the nearer cell edge
     - OpenROAD's detailed router stops (DRT-0073) on a pin with no access point; see `Pin access`_

A shared-gate column can carry one contact only. Pads on tracks 4 and 5 would be 0.12 um apart, under Gat.b, and the split contacts at 1.62 and 2.42 um serve columns whose NMOS and PMOS gates carry different signals. The NMOS pad (1.31 to 1.93 um) covers track 4 and the PMOS pad (2.11 to 2.73 um) covers track 6, and both block track 5 in their column.

Routing
-------

The engine routes each cell after placing its devices. You name the nets of a cell family in order, and the router joins the pieces of each net (contact straps, gate pads and, for the supplies, the rails) by a shortest-path search on the 0.42 um grid. It works between grid columns 1 and the last but one, so no Metal1 wire comes nearer a cell side than 0.34 um and no Via1 pad or Metal2 jumper nearer than 0.275 um.

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Item
     - Value
     - Reason
   * - Metal1 wires
     - 0.16 um wide on the grid, horizontal runs on tracks 2 to 10 only
     - M1.a; tracks 1 and 11 lie 0.12 um from the rails (M1.b)
   * - Pin tracks 4 and 5
     - horizontal runs only for nets that end on a gate contact
     - keeps outputs and supplies off the input pins' tracks
   * - Space to other nets
     - 0.18 um, 0.22 um to a line wider than 0.30 um over more than 1.0 um
     - M1.b, M1.e
   * - Wires that stop short of their own net
     - stretched along their length to meet it
     - a gap under 0.18 um within one net is a notch under M1.b
   * - Metal2 jumpers
     - straight, two grid steps at least, 0.20 um wide, 0.145 um past each Via1 centre
     - Mn.a, M2.c1; two steps keep the Metal1 pads 0.55 um apart and the jumper over 0.144 um2 (Mn.d)
   * - Via1 and its Metal1 pad
     - 0.19 um cut, 0.29 um square pad
     - V1.a, V1.c1 on every side
   * - Via1 space
     - 0.22 um
     - V1.b

Each jumper's Via1 pads, cut and Metal2 bar are also checked against the shapes that its own path has drawn before it, with the same rules. Without that check, two jumpers of one net could land one grid step apart, and their pads left a 0.13 um notch (M1.b) on each side of the wire between them. The feasibility draw of DFFR_N1 met this on net CN. Landings two steps apart, 0.55 um between pads, are legal and still taken.

The router fails with the names of the nets that it could not join, after trying again with those nets first. A routed cell is then extracted from its shapes alone: Metal1, Via1 and Metal2 are joined where they touch, and the nets found are compared with the pieces drawn before routing, so an open, a short or floating metal stops the engine with an error instead of a cell. The router's cases in ``tests/cases/router`` cover a net that must climb to Metal2 over a wall, two nets that cross, a pin on a blocked track, a pin that only a blocked track reaches (which fails and names its net), a net walled in on both layers (which fails and names its net), a split-gate column, and a net that must jump two walls, once where the cheapest landings stand one step apart (``jumpers_one_step_apart``, which failed before the router checked its own path) and once where they must stand exactly two steps apart (``jumpers_two_steps_apart``).

Pin access
----------

A block router reaches a pin through a Via1 from Metal2. The block's tracks (``block/tracks.tcl``) put Metal1 tracks on the cells' 0.42 um grid in y and Metal2 tracks on it in x, so every grid column of a placed cell is a Metal2 track in every orientation. The router keeps one access point of each signal pin free while it wires the rest of the cell:

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Item
     - Value
     - Reason
   * - Access point
     - a Via1 centred on a grid column and a Metal1 track (2 to 10), on an upright 0.16 um strip of the pin that spans the landing's height
     - Metal2 track of the block in x, Metal1 track in y
   * - Metal1 landing
     - 0.21 x 0.29 um, upright, as the kit's Via1_YY; it reaches 0.025 um past each side of the pin
     - V1.c 0.01 um and V1.c1 0.05 um on a 0.19 um cut
   * - Clear Metal1 beside the pin
     - no Metal1 of another net within 0.18 um of the landing: 0.205 um on each side of a 0.16 um pin
     - M1.b; a 0.29 um jumper pad on the next column stood 0.195 um from DFFR_N1's D pin, and left 0.17 um
   * - Metal2 corridor
     - the landing's Metal2 pad (0.20 x 0.29 um) and a 0.20 um wire from it along the column to the nearer cell edge (down from tracks 2 to 5, up from tracks 6 to 10); no Metal2 of the cell, the pin's own included, within 0.21 um of it
     - Mn.b; the cell's Metal2 is OBS to the block router whatever its net
   * - Via1 beside the access point
     - no Via1 of the cell within 0.22 um of the cut
     - V1.b

The router takes, for each pin in the order that the family names, the first candidate point that fits beside the points of the pins before it: points with the shorter corridor first, then those nearer a cell side, where fewer of the cell's own jumpers have to pass. It then routes the whole cell with every chosen point kept. Where the cell does not route, each pin in turn tries its other points, and the first set with which the whole cell routes is kept. A pin with no candidate point fails the engine with a line that names it. DFFR_N1 takes its RN point on column 32 after column 8 left net C unrouted, and the probe TGMUX_S1 its S point on column 4 after column 2 left SN unrouted; every other cell routes with its first points.

The repair changed only the flip-flops. INV_S1, NAND2_S1, TIEHI, TAP and FILL came out byte-identical in GDS and LEF, because their wiring already kept a point of every pin. DFFR_S1 stays at 82 sites and DFFR_N1 at 40. The unit test ``every_library_cell_and_probe_passes_the_same_checks`` prints each cell's access points and checks each against the drawn cell, and the router case ``jumper_past_a_kept_pin`` puts a jumper where the cheapest path would cross a kept corridor.

``make pin-access`` checks the rule the way the block router sees it. ``block/pin_access.sh`` runs ``block/pin_access.tcl`` in OpenROAD, which places one instance of every row cell in each of the four orientations (R0, MX, MY and R180, in DEF N, FS, FN and S) abutted on ElstakSite, with the block's tracks, puts every signal pin on a net to a port of its own, and runs ``pin_access``. Because ``pin_access`` names only the first pin without an access point in each instance, the test disconnects each named pin and runs it again until none is named. It then routes the placement with ``global_route`` and ``detailed_route`` and fails on any named pin, any violation (counted by type from the router's report, which must agree with the router's own count) and any net without wires. Before the repair it named DFFR_N1 D and DFFR_S1 D and RN in all four orientations, 12 pins in all, and routed the rest to no violation. The reader of that report (``block/route_report.tcl``) has cases of its own in ``block/route_report_test.tcl``: a report of six violations that the router wrote when stopped after its first iteration (``tests/fixtures/pin_access``) reads as one short, one cut short and four rechecks, and a router count of 5 or 7 against it, an empty report against a count of 1, a violation without a type and a missing report each fail. ``block/pin_access_cases.sh`` runs its bad inputs, each of which must fail with its own line: a missing LEF, a LEF that holds no macro of the cell's name, a garbled LEF, OpenROAD missing from PATH, and the case LEF ``tests/cases/pin_access/CASE_UNDER_OBS.lef``, whose input lies wholly under Metal1 and Metal2 obstructions and must be named in all four orientations.

Probes
------

Two cells that are not in the library prove what no library cell uses yet. ``make probe`` draws them with ``elstak cell`` and runs ``signoff run signoff/probe.toml`` on the drawn checks (drc, abutment, lvs, pex, lef and original). Logic, Liberty and the specification rows are not run on them, because they have no Verilog model and are never placed in a block. Their schematics are in ``tests/cases/probe``.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Probe
     - Circuit
     - What it proves
   * - CINV_S1
     - stacked clocked inverter, A on shared gates, CK on the NMOS and CKN on the PMOS of two split columns, 10 sites
     - split gate contacts at 1.62 and 2.42 um, and CK and CKN joined on tracks 4 and 6
   * - TGMUX_S1
     - two stacked transmission gates onto Y, every gate column split, 10 sites
     - three Metal2 jumpers, where S and SN cross each other and Y

In CI run dbd4725 both probes passed the kit's DRC (with TAPs beside them), abutment, LVS, pex, LEF and original.

TAP and FILL
------------

TAP is four sites (1.68 um) wide. Its P+ substrate tie (y = 0.27 to 0.71 um, three contacts) sits just above the VSS rail in the PWell, 1.31 um from the NWell (NW.f1 0.62), with pSD 0.03 um around it (pSD.c1). Its N+ well tie (x = 0.62 to 1.06 um, y = 3.96 to 4.70 um, two contacts) lies at least 0.62 um inside the NWell on every side, including the cell's own sides, so that NW.e1 holds where the TAP ends a row. pSD strips of 0.31 um (pSD.a) run along both sides of the TAP's upper half, so that a neighbour's PFET gate, 0.34 um from its own side, keeps pSD.i1, and a band of 0.31 um runs along its top edge, 0.03 um above the N+ tie (pSD.d1). In the plan's design review, a probe TAP of two sites failed NW.e1 at a row end and pSD.b between two TAPs, so four sites is the least.

The top band was added when NAND2_S1 joined the library. With the new cell, ``signoff`` abutment placed two TAPs three sites apart in mirrored rows, and the open pSD of each TAP met the other's at the shared VDD edge in a neck 0.20 um wide, which failed pSD.a. With the band, every cell meets the row above with pSD over its whole width.

FILL is one site of rails, NWell, pSD and thick gate oxide. It fills gaps in a row, because an empty gap breaks TGO.e and NW.b.

TAP pitch
---------

Row cells carry no ties, so TAPs must stand close enough along every row. Two limits set the pitch. The widest row cell must fit between two TAPs with two sites to spare, and no diffusion may lie more than 20 um from a tie of its well (LU.a for P+ in the NWell to the N+ tie, LU.b for N+ in the substrate to the P+ tie), with at least 1 um of margin counting only the ties of its own row.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - TAP pitch, inner rows
     - 88 sites (36.96 um), from one TAP's start to the next
   * - tapcell options
     - ``-distance 18.48``, with TAP as ``-tapcell_master`` and ``-endcap_master``
   * - Between two TAPs
     - 84 sites (35.28 um), inner rows; 40 sites in the top and bottom rows, whose pitch is 44 sites
   * - Widest cell
     - DFFR_S1, 82 sites (34.44 um), two sites to spare
   * - Worst distance to the N+ tie (LU.a)
     - 18.26 um, 1.74 um inside 20 um
   * - Worst distance to the P+ tie (LU.b)
     - 17.91 um, 2.09 um inside 20 um

OpenROAD's tapcell places TAPs only at whole multiples of the TAP's width (1.68 um), so the pitches it can make near the limit are 35.28, 36.96 and 38.64 um. Any ``-distance`` from 18.48 to 19.31 um gives 36.96 um in the inner rows and 18.48 um in the top and bottom rows. Rows start and end with a TAP only when TAP is also the endcap master.

The worst distances come from the drawn TAP. Its N+ tie is 0.44 um wide and its P+ tie 1.14 um, both centred in the cell, so a Y-flipped TAP puts them in the same place. Two TAPs one pitch apart leave 36.96 - 0.44 = 36.52 um between their N+ ties and 35.82 um between their P+ ties. The point farthest from both ties lies halfway, 18.26 um and 17.91 um from them. The actives of the row cells overlap the ties' heights (NMOS 0.40 to 1.40 um against the P+ tie's 0.27 to 0.71 um, PMOS 2.64 to 4.64 um against the N+ tie's 3.96 to 4.70 um), so the distance is horizontal. Every cell with diffusion can stand at that point. The next pitch, 38.64 um, would give 19.10 um and keep only 0.90 um of margin. The unit test ``the_tap_pitch_keeps_the_latch_up_margin_and_the_next_pitch_does_not`` reads both ties from the drawn TAP and checks these figures, and ``the_widest_cell_fits_between_taps_with_two_sites_to_spare`` checks the pitch against every drawn cell of the library.

DFFR_S1 came out at the 82 sites of the feasibility draw, so it carries no ties of its own. At 82 sites it stands only in the inner rows, and DFFR_N1 (40 sites) fills the 40 sites between TAPs in the top and bottom rows exactly. The kit's DRC deck grows ties through the NWell that two abutted rows share, so it would pass a pitch twice as long. The block's flow therefore checks every row's TAP positions itself. The release 1 block proves the pitch: its 16 rows pass that check, and the kit's LU.a and LU.b hold on its routed GDS in ``signoff`` routed (the Block page, CI run 885bedb).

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
     - CI run dbd4725, ``signoff`` lvs
   * - NAND2_S1
     - 10
     - 4.20 x 5.04 um
     - 21.17 um2
     - CI run dbd4725, ``signoff`` lvs
   * - TIEHI
     - 4
     - 1.68 x 5.04 um
     - 8.47 um2
     - CI run dbd4725, ``signoff`` lvs
   * - TAP
     - 4
     - 1.68 x 5.04 um
     - 8.47 um2
     - CI run dbd4725, ``signoff`` lvs
   * - FILL
     - 1
     - 0.42 x 5.04 um
     - 2.12 um2
     - CI run dbd4725, ``signoff`` lvs
   * - DFFR_N1
     - 40
     - 16.80 x 5.04 um
     - 84.67 um2
     - CI run d179223, ``signoff`` lvs
   * - DFFR_S1
     - 82
     - 34.44 x 5.04 um
     - 173.58 um2
     - CI run d179223, ``signoff`` lvs

The row height, 5.04 um, is the size that ``signoff`` lef read from every abstract in the same run.
