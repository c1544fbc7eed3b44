Decks
=====

A deck is a module under etal/decks/ with one entry point, ``python -m etal.decks DECK FILE [options]``. It reads the rule table, the layout and, where it needs them, the metadata and the LEF, prints one line per finding and a summary, writes a KLayout report database for the marker browser and exits with 0 when clean, 1 on findings and 2 when it can't run. Release 0.1 holds the template, bulk and diffusion-input decks, and release 0.2 adds the restoration deck.

Template deck
-------------

``python -m etal.decks template FILE`` judges every row cell of a GDS, that is every cell holding a prBoundary box on 189/4, against the row template in the rule table build/tech/sg13g2_rules.toml (written by ``python -m etal.rules``). The layout is read in database units of 1 nm and every value and comparison is an integer. The boundary's lower-left corner is the origin for every rule except site.origin, so a cell moved as a whole trips only that rule.

.. table:: Options

   ================  ==============================================================================
   option            meaning
   ================  ==============================================================================
   FILE              GDS holding the row cells; every one is judged
   --cell NAME       judge only this row cell
   --library         library mode: findings are reported and the exit code is 0
   --lef LEF         LEF giving the pins of a cell that has no metadata (the kit's in library mode)
   --rules TOML      rule table, default build/tech/sg13g2_rules.toml
   --lyrdb OUT       report database, default build/decks/template/STEM.lyrdb
   --cells DIR       folder of the metadata NAME/NAME.toml, default cells
   --access          also print the Metal2 track access of every signal pin
   --via NAME        Via1 definition to try for --access, repeatable, default every one
   ================  ==============================================================================

Rules
~~~~~

The values are those of the committed table and are read from the table at run time. A side profile is taken in a 1 nm strip inside the left and right edges of the boundary, and the reach is the width of the layer beyond that edge.

.. list-table::
   :header-rows: 1
   :widths: 18 56 26

   * - rule
     - requirement
     - place of the finding
   * - site.height
     - The boundary is 3.780 um high.
     - upper-left corner of the boundary
   * - site.width
     - The boundary width is a multiple of 0.480 um.
     - lower-right corner of the boundary
   * - site.origin
     - The boundary's lower-left corner is at 0,0.
     - that corner
   * - rail.vss, rail.vdd
     - Metal1 8/0 and a pin shape 8/2 cover the full width from y = -0.220 to 0.220 um (VSS) and from 3.560 to 4.000 um (VDD), and a VSS or VDD label 8/25 lies on the rail.
     - lower-left corner of the uncovered part, or of the rail for a missing label
   * - profile.metal1
     - At each side Metal1 spans exactly the two rails and reaches 0 past the side.
     - the side, at the lowest span that differs
   * - profile.activ
     - At each side tap Activ spans -0.150 to 0.150 um and 3.630 to 3.930 um and reaches 0 past the side.
     - likewise
   * - profile.nwell
     - At each side NWell spans 1.750 to 4.170 um and reaches 0.240 um past the side.
     - likewise
   * - profile.psd
     - At each side pSD spans -0.180 to 0.180 um and 1.760 to 3.600 um, each reaching 0.070 um past the side.
     - likewise
   * - tap.contacts
     - Every Cont 6/0 that overlaps a rail is a 0.160 um square centred at x = 0.240 + 0.480 k, from y = -0.080 to 0.080 um under VSS or from 3.700 to 3.860 um under VDD, and each rail has one at least. A contact off the grid is reported against the nearest grid square.
     - centre of the contact
   * - interior.nwell_bottom
     - The lowest NWell edge anywhere in the cell is at 1.750 um.
     - left end of the lowest edge
   * - interior.psd_bottom
     - The lowest edge of the pSD that overlaps NWell is at 1.760 um.
     - left end of the lowest edge
   * - pin.metal1
     - Every signal pin has a label 8/25 inside a pin shape 8/2 that lies wholly on Metal1 8/0, and every label of a signal pin lies on a pin shape. A label on the edge of its shape counts as inside. Each signal label off every pin shape is a finding of its own.
     - the label, or the boundary's origin when there is no label
   * - pin.shared
     - No two labels 8/25 of different names lie on one pin shape, the rails' VSS and VDD included. Pin shapes that overlap or share an edge are one shape, and so are pin shapes on one connected piece of Metal1 8/0.
     - the lowest-left of the labels, one finding per shape
   * - upper.layers
     - No shape on any datatype of Via1, Metal2, Via2, Metal3, Via3, Metal4, Via4, Metal5, TopVia1, TopMetal1, TopVia2 or TopMetal2 (layers 19, 10, 29, 30, 49, 50, 66, 67, 125, 126, 133 and 134 of the kit's sg13g2.lyp).
     - lower-left corner of the layer's shapes, one finding per layer and datatype

Signal pins are the input, output and inout pins of cells/NAME/NAME.toml, or the pins of the LEF macro whose USE is neither POWER nor GROUND. A signal label that lies on no pin shape is reported by pin.metal1 alone, and pin.shared judges only the labels that lie on a pin shape. Two pieces of Metal1 or two pin shapes that meet only at a corner are apart for pin.shared. Note that the extraction of the bulk and diffusion-input decks joins them, as KLayout's LayoutToNetlist does. A cell that is off the site grid is reported by site.origin when its boundary is moved and by site.width when it is stretched, never by both, and the other rules see the same cell in its own frame.

Output
~~~~~~

Each finding is one line, followed by one summary line::

   etal_mux2_1 site.origin at (0.010, 0.000) um: measured (0.010, 0.000) um, expected (0.000, 0.000) um
   template: 1 cells judged, 1 findings in 1 cells (site.origin 1)

The place is in the coordinates of the file, and the measured and expected values are in the boundary's frame. The findings of a cell are printed in the order of the rules table. The report database holds one category per rule, including the rules without findings, and one item per finding with a box marker at the place and the measured and expected text. It opens in KLayout's marker browser with ``klayout FILE -m OUT.lyrdb``.

.. table:: Exit codes

   ====  ========================================================================================
   code  meaning
   ====  ========================================================================================
   0     no finding, or library mode
   1     one finding or more
   2     can't run: a GDS that is missing, unreadable or not in 1 nm units, a layer that the kit's
         sg13g2.lyp does not name, no row cell or no row cell NAME, a row cell with other than one
         boundary box, a cell with neither metadata nor LEF macro, a rule table that is missing, not
         TOML, lacks a key or holds a value that is not a whole number of nm, a missing kit, or any
         other exception
   ====  ========================================================================================

On a single cell or a file of etal cells every rule applies and the exit code gates. In library mode the kit's sg13g2_stdcell.lef gives the pins of every cell that has no metadata, and the findings are reported with exit code 0. Only a run that can't judge exits 2.

Broken copies and clean cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/cases/template/make_copies.py writes the broken copies from build/gds/etal_mux2_1.gds and the blank cells from the rule table alone, under build/template/NAME/. A blank cell has the boundary, both rails with pins and labels, tap Activ, tap contacts on the grid, NWell and pSD, and no device. label_shared moves A1's label to the centre of the bounding box of the pin shape under A0's label, which the script reads from the layout. For a pin shape that does not hold that centre it takes the centre of the shape's lowest-left rectangle instead. A1's own pin shape is then left without a label, which no rule reports, and A1's label still lies on a pin shape over Metal1, so pin.metal1 is satisfied. With ``--out`` the script writes one copy to a given path, which the faults use to replace build/gds/etal_mux2_1.gds.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - copy
     - change
     - result
   * - site_off_10nm
     - every shape, boundary included, moved 0.010 um in x
     - ``etal_mux2_1 site.origin at (0.010, 0.000) um: measured (0.010, 0.000) um, expected (0.000, 0.000) um``
   * - site_off_5nm
     - every shape moved 0.005 um in x
     - ``etal_mux2_1 site.origin at (0.005, 0.000) um: measured (0.005, 0.000) um, expected (0.000, 0.000) um``
   * - nwell_5nm
     - the left NWell edge moved 0.005 um inward
     - ``etal_mux2_1 profile.nwell at (0.000, 1.750) um: measured left [1.750, 4.170] reaching 0.235 um, expected [1.750, 4.170] reaching 0.240 um``
   * - label_shared
     - A1's label moved from (2.415, 1.770) um to (1.430, 1.890) um, the centre of the bounding box of A0's pin shape
     - ``etal_mux2_1 pin.shared at (1.430, 1.770) um: measured labels A0 and A1 on one pin shape 8/2 over (1.265, 0.810; 1.595, 2.970) um, expected one label name per pin shape and its Metal1``
   * - blank_9, blank_18, blank_19
     - blank cells of 9, 18 and 19 sites
     - no finding

tests/test_template.py runs the script and the deck on each copy and asserts the whole finding line, so the rule, the place and the values. It also holds a case just past each limit (a height of 3.785 and 3.775 um, a width 5 nm over and under 9 sites, a tap contact 5 nm either way, a rail pin shape 5 nm short, a missing label, Metal1 5 nm past a side, tap Activ and pSD 5 nm short, NWell and PMOS pSD 5 nm low, a label 5 nm off its pin shape, alone or beside a second label of its pin, a pin shape 5 nm past its Metal1, one shape on Metal2 or Via1). For pin.shared, two pins A and B in a blank cell are clean when their pin shapes and Metal1 are 5 nm apart or meet only at a corner, and are a finding when the shapes share an edge or when Metal1 joins them. A second A label on A's pin shape is clean, and a VDD label on A's pin shape or an A label on the VSS rail is a finding. The tests also hold the lowest edge in both orders of two unequal edges and of two equal ones, the place of pin.shared in both orders of two labels, a cell without pin shapes or without labels, which pin.metal1 reports, and every case that must exit 2, the script's label_shared on a missing cell or on one without an A0 label included.

Metal2 track access
-------------------

With ``--access`` the deck prints, for each signal pin, how many of 14 placements give a Via1 that fits wholly on the pin's Metal1 with its centre on a Metal2 track. This is a report, not a rule. The Metal2 tracks are vertical at a pitch of 0.420 um from offset 0 (the flow's make_tracks.tcl, as recorded in the rule table). A cell starts on a 0.480 um site, so its x modulo 0.420 um takes seven values 0.060 um apart, at site offsets k = 0 to 6. The Via1 definitions tried are the single-cut DEFAULT Via1 of the kit's sg13g2_tech.lef (Via1_XX, Via1_XY, Via1_YX, Via1_YY, their _s forms and Via1_s), whose Metal1 is 0.290 by 0.210 um, 0.210 by 0.290 um or 0.290 by 0.290 um. The via centre may take any y. The pin's Metal1 is the part of Metal1 8/0 under the pin shapes 8/2 that carry its label.

The two orientations are R0 and MY. A row flipped in y (MX, FS in DEF) leaves every x of the cell as in R0, so it brings no other x phase. A cell mirrored in x (MY, FN in DEF) puts a point at x of the cell at the origin plus the width minus x. Because the cell width is a multiple of 0.060 um and the seven offsets run over every multiple of 0.060 um modulo 0.420 um, R0 and MY always serve the same number of offsets, though not the same ones, so every figure is even. To serve all 14 a pin needs, for example, a Metal1 bar of 0.650 by 0.210 um or 0.570 by 0.290 um whose end via centres fall on multiples of 0.060 um.

.. table:: etal cells, ``python -m etal.decks template build/gds/NAME.gds --access``

   ===========  ====  ==========  ================
   cell         pin   placements  offsets R0 / MY
   ===========  ====  ==========  ================
   etal_fa_1    A     14 of 14    all / all
   etal_fa_1    B     14 of 14    all / all
   etal_fa_1    CI    14 of 14    all / all
   etal_fa_1    CO    14 of 14    all / all
   etal_fa_1    S     14 of 14    all / all
   etal_fai_1   A     14 of 14    all / all
   etal_fai_1   B     8 of 14     3-6 / 0-2 6
   etal_fai_1   CI_N  14 of 14    all / all
   etal_fai_1   CO    14 of 14    all / all
   etal_fai_1   S     8 of 14     2-5 / 0-3
   etal_fam_1   A     14 of 14    all / all
   etal_fam_1   B     12 of 14    0 2-6 / 1-6
   etal_fam_1   CI    14 of 14    all / all
   etal_fam_1   CO    12 of 14    0-2 4-6 / 0-4 6
   etal_fam_1   S     14 of 14    all / all
   etal_mux2_1  A0    4 of 14     4 5 / 0 1
   etal_mux2_1  A1    6 of 14     1-3 / 2-4
   etal_mux2_1  S     6 of 14     0 1 6 / 4-6
   etal_mux2_1  X     14 of 14    all / all
   ===========  ====  ==========  ================

Every etal signal pin serves at least 4 of the 14 placements, and the median of the 19 etal signal pins is 14, against 6 for the kit's signal pins (2026-12-21, with the 18-device etal_fa_1). The lowest is etal_mux2_1 A0, a 0.33 um wide plate between the SN and M columns.

.. table:: Kit cells, ``python -m etal.decks template $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds --library --access``

   ==============  ===  ==========  ======================
   cell            pin  placements  offsets R0 / MY
   ==============  ===  ==========  ======================
   sg13g2_inv_1    A    4 of 14     0 6 / 4 5
   sg13g2_inv_1    Y    2 of 14     5 / 6
   sg13g2_nand2_1  A    4 of 14     4 5 / 5 6
   sg13g2_nand2_1  B    2 of 14     6 / 4
   sg13g2_nand2_1  Y    2 of 14     5 / 5
   sg13g2_xor2_1   A    12 of 14    0 1 3 4 5 6 / 0 1 2 3 5 6
   sg13g2_xor2_1   B    14 of 14    all
   sg13g2_xor2_1   X    2 of 14     3 / 3
   sg13g2_mux2_1   A0   6 of 14     2 3 4 / 0 1 2
   sg13g2_mux2_1   S    8 of 14     0 1 5 6 / 3 4 5 6
   sg13g2_nand4_1  A    0 of 14     none
   sg13g2_nand4_1  B    0 of 14     none
   ==============  ===  ==========  ======================

Of the 283 kit signal pins, 4 serve none of the 14 placements: nand4_1 A and B (0.240 um squares), antennanp A (0.250 um wide) and sdfbbp_1 D, which is on Metal2. The router can also place a via off the tracks, which this figure does not count, so the gate below judges access. With ``--via Via1_XY --via Via1_XX`` (the 0.290 by 0.210 um Metal1 alone) every etal pin and inv_1 Y, nand2_1 B and Y and xor2_1 X serve none. reports/kit_findings.md holds the figures of every kit pin by count.

Pin access gate
---------------

``make access`` runs ``python -m etal.access``, which is the gate on pin access. etal/access/row.tcl builds one row in OpenROAD from the kit's sg13g2_tech.lef, sg13g2_stdcell.lef and build/lef/etal.lef. Each etal cell is placed at the seven site offsets (site s with s modulo 7 equal to k, so that x modulo 0.420 um is 0.060 k um) in R0 and in MY, with two empty sites between placements, and every signal pin is put on a net of its own. The tracks are those of the flow's make_tracks.tcl. ``pin_access`` of the detailed router then runs with its defaults.

The result is read from the database. After ``pin_access`` the script prints one line per pin placement with the number of preferred access points of the instance terminal (``dbITerm getPrefAccessPoints``), the orientation and x of the instance, and an end line with the counts. The Python side reads the log (build/access/access.log) and decides.

.. table:: Gate verdicts

   ==============================================================================  ======
   log                                                                             exit
   ==============================================================================  ======
   every expected pin placement once, each with an access point                    0
   a pin placement with no access point, or DRT-0073 lines naming them              1
   any other ``[ERROR``, a Tcl error, an exit code other than 0 without DRT-0073    2
   an access line that does not parse, a missing or repeated pin placement         2
   an instance x that is not at its site offset, a missing or wrong end line       2
   no ``#stdCellPinNoAp`` line, or one that counts pins the database serves        2
   signal pins of the LEF that differ from the metadata, a missing file            2
   ==============================================================================  ======

OpenROAD stops ``pin_access`` with DRT-0073 for each pin that has no access point, so that case is read from those lines, each of which must name a placement of the row. On 2026-12-21 ``python -m etal.access`` gave an access point to all 266 pin placements of etal_fa_1, etal_fai_1, etal_fam_1 and etal_mux2_1 (14 placements of 5, 5, 5 and 4 signal pins). A copy of etal.lef in which the S pin of etal_mux2_1 is a 0.100 by 0.160 um rectangle fails with 14 missing access points, a case in tests/test_template.py.

Kit findings
------------

On 2026-12-21 ``python -m etal.decks template $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds --library`` judged the 84 kit cells in 0.6 s wall time in each of three runs (0.6 to 0.7 s with ``--access``), on one core of an 8-core AMD EPYC machine at a load average of 8. It reported 55 findings in 28 cells. ``python -m etal.decks.report`` writes the list to reports/kit_findings.md.

.. table:: Kit findings by rule

   =====================  ========  ==========================================================================
   rule                   findings  cells (sg13g2\_)
   =====================  ========  ==========================================================================
   profile.metal1         1         nor3_2 (rail 0.005 um past the right side)
   profile.nwell          7         dlhq_1, nor2b_1, nor2b_2, o21ai_1, slgcp_1 (reach 0.250 to 0.300 um)
   profile.psd            18        a21o_2, and2_2, buf_1, buf_2, buf_8, decap_4, dfrbp_1, dlhr_1, ebufn_2,
                                    ebufn_4, inv_16, nor2b_1, nor2b_2, slgcp_1, xnor2_1 (reach)
   interior.nwell_bottom  12        dfrbp_1, dfrbp_2, dfrbpq_1, dfrbpq_2, dlhq_1, dllr_1, mux4_1, sdfrbp_1,
                                    sdfrbp_2, sdfrbpq_1, sdfrbpq_2, slgcp_1
   interior.psd_bottom    12        the same twelve cells
   pin.metal1             1         sdfbbp_1 (D is on Metal2)
   pin.shared             0         none
   upper.layers           4         sdfbbp_1 (Metal2 10/0, 10/2, 10/25 and Via1 19/0)
   =====================  ========  ==========================================================================

pin.shared finds nothing in the kit. Each of the 452 labels 8/25 of the 84 cells lies on a pin shape, no two of the 450 pin shapes share a piece of Metal1, and the one cell that repeats a name, nor4_2, has two VDD labels on its VDD rail and two VSS labels on its VSS rail. No kit pin shape or piece of Metal1 meets another only at a corner, so treating such shapes as apart changes nothing there.

The twelve interior.nwell_bottom cells are exactly the twelve that the rule table lists as lying below the majority's NWell bottom of 1.750 um. Every kit finding at a side is a reach past the side, which the rule table keeps as an interior value because the kit cells differ on it. The span of each layer touching the sides, the rails and the tap contact grid are the same in all 84 cells.

Device extraction
-----------------

The bulk, diffusion-input and restoration decks read their devices and nets from etal/extract.py, which runs klayout.db's LayoutToNetlist over one cell (a RecursiveShapeIterator from that cell) with the derivations of the kit's LVS deck (libs.tech/klayout/tech/lvs, general_derivations.lvs, mos_extraction.lvs and general_connections.lvs). Layers that a file does not hold are empty.

.. table:: Derived layers

   ==========  =====================================================================================
   layer       derivation
   ==========  =====================================================================================
   nactiv      Activ 1/0 outside pSD 14/0
   pactiv      Activ under pSD
   NMOS gate   GatPoly 5/0 over nactiv, outside NWell 31/0
   PMOS gate   GatPoly over pactiv, inside NWell
   nsd, psd    nactiv outside NWell (pactiv inside NWell) that touches a gate, less the gate
   ntap        nactiv inside NWell, less GatPoly and the diode marker 99/31
   ptap        pactiv outside NWell, less GatPoly and the diode marker
   ==========  =====================================================================================

A gate under ThickGateOx 44/0 gives sg13_hv_nmos or sg13_hv_pmos, any other gives sg13_lv_nmos or sg13_lv_pmos, each a four-terminal MOS with W and L from its gate. The PMOS bulk is the NWell that holds the gate. The p substrate is one piece in this process, so every NMOS bulk and every ptap are put on one global substrate net. Conduction runs from ntap to NWell, from ntap, ptap, nsd, psd and GatPoly through Cont 6/0 to Metal1 8/0, through Via1 19/0 to Metal2 10/0, and across the shared edge of an nsd and a ptap (or a psd and an ntap) where the two butt. A label 8/25 names the Metal1 net under it, and a label 10/25 the Metal2 net. Pin shapes 8/2 carry no connection, as in the kit's deck. A net with no label is reported as an unlabelled net, and one with two names as both, joined by a comma.

Each device is placed at the centre of its gate. tests/test_extract.py holds the extractor to three netlists. For each etal cell the device count and every (model, W, L) equal those of cells/NAME/NAME.spice and KLayout's NetlistComparer matches the two. For etal_mux2_1 the same holds against the netlist that ``signoff extract signoff/etal.toml etal_mux2_1`` writes with Magic (10 devices), and the comparer refuses that netlist once one PMOS bulk is moved to X. For the kit, 83 of the 84 cells of sg13g2_stdcell.gds match their subcircuit in the kit's sg13g2_stdcell.cdl after parallel devices are combined on both sides. The one that differs is sg13g2_antennanp, which holds two diodes and no MOS, and diodes are not extracted.

Bulk deck
---------

``python -m etal.decks bulk FILE`` judges every row cell of a GDS (a cell with a prBoundary box on the boundary layer of the rule table). It takes the options of the template deck except --access and --via, writes its report database to build/decks/bulk/STEM.lyrdb by default, and reads the rail pins from the metadata or, in library mode, from the kit LEF.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - rule
     - requirement
     - place of the finding
   * - bulk.nmos
     - The bulk of every NMOS is on the net labelled VSS and on no other label.
     - centre of the gate
   * - bulk.pmos
     - The bulk of every PMOS, its NWell, is on the net labelled VDD and on no other label.
     - centre of the gate
   * - tap.ntap
     - At least one ntap is on VDD.
     - the lowest-left VDD label
   * - tap.ptap
     - At least one ptap is on VSS.
     - the lowest-left VSS label

A bulk finding names the model and the net it found, and a tap finding names the nets of the taps that there are::

   etal_mux2_1 bulk.pmos at (0.560, 2.830) um: measured sg13_lv_pmos bulk on S, expected bulk on VDD
   bulk: 1 cells judged, 10 devices, 1 findings in 1 cells (bulk.pmos 1)

A well or substrate with no tap on a rail is on an unlabelled net, so its devices are reported with ``bulk on an unlabelled net`` together with the tap rule (``measured ntaps only on an unlabelled net`` or ``measured no ntap``).

Diffusion-input deck
--------------------

``python -m etal.decks diffusion FILE`` lists every signal pin whose net touches the source or drain of a MOS and judges it against ``diffusion_inputs`` in cells/NAME/NAME.toml. It takes the same options as the bulk deck and writes to build/decks/diffusion/STEM.lyrdb. Each pin on a source or drain is printed on a line of its own, before the findings, with its direction, whether it is declared, and each device with its gate centre::

   etal_mux2_1 A0 (declared) on the source or drain of sg13_lv_nmos at (1.650, 0.950), sg13_lv_pmos at (1.650, 2.830) um
   etal_mux2_1 A1 (declared) on the source or drain of sg13_lv_nmos at (2.160, 0.950), sg13_lv_pmos at (2.160, 2.830) um
   etal_mux2_1 X (output) on the source or drain of sg13_lv_nmos at (3.760, 1.070), sg13_lv_pmos at (3.760, 2.620) um
   diffusion: 1 cells judged, 3 pins on a source or drain, 0 findings in 0 cells

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - rule
     - requirement
     - place of the finding
   * - diffusion.undeclared
     - Every input pin on a source or drain is in diffusion_inputs.
     - the pin's lowest-left label
   * - diffusion.stale
     - Every pin in diffusion_inputs is on a source or drain.
     - the pin's lowest-left label

Outputs and inout pins are listed and never judged. diffusion_inputs must be a list, possibly empty, of input pins of the cell, each named once. On a single cell or a file of etal cells a cell without metadata can't be judged. In library mode a cell without metadata takes its pins from the LEF and declares nothing, so every input on a source or drain is reported as undeclared.

Exit codes and limits
---------------------

Both decks exit with 0 when clean or in library mode, with 1 on a finding, and with 2 when they can't run. Beyond the cases of the template deck (a GDS that is missing, unreadable or not in 1 nm units, an unknown layer, no row cell or no row cell NAME, a missing or garbled rule table, a missing kit, any other exception), they exit with 2 on rail pins other than VDD and VSS, on a pin that the deck needs with no label on Metal1 or Metal2 (VDD and VSS for the bulk deck, every signal pin for the diffusion-input deck), and, for the diffusion-input deck, on a cell with no metadata outside library mode or on a diffusion_inputs that is missing, not a list, or names an output, an unknown pin or a pin twice.

A connection is made by overlap or a shared edge and is broken by a gap of one grid step. The tests hold each deck to both sides of that limit: the NWell of the select inverter's PMOS of etal_mux2_1 cut from the rest (touching, clean; 5 nm apart, ``bulk on an unlabelled net``), one tap contact left in each tap row (touching its tap, clean; 5 nm off it, every bulk of that row on an unlabelled net and the tap finding), a ptap butting the SN diffusion of the select inverter's NMOS (joined to VSS) or 5 nm from it (not), and the Metal1 of A1 narrowed to the strip beside its drain contacts (touching them, clean; 5 nm off, A1 stale). Where a deck picks a place, the tests draw two labels of one net in both orders and the finding stays at the lowest-left one.

Broken copies
~~~~~~~~~~~~~

tests/cases/bulk/make_copies.py writes build/bulk/bulk_signal/etal_mux2_1.gds and the matching schematic etal_mux2_1.spice beside it, and tests/cases/diffusion/make_copies.py writes metadata copies under build/diffusion/NAME/etal_mux2_1/, each a folder for --cells. With ``--out`` either script writes one copy to a given path, which the faults use.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - copy
     - change
     - result
   * - bulk_signal
     - The NWell under the select inverter's PMOS P1, a strip of its own, is cut into an island (x -0.240 to 1.105 um, y 1.750 to 3.250 um, 0.050 um from the rest of the well), with an ntap of its own at (0.920, 2.170; 1.080, 2.330) um in a hole of the pSD, whose contact lies under the Metal1 of the S pin. The schematic copy puts the bulk of XP1 on S.
     - ``etal_mux2_1 bulk.pmos at (0.560, 2.830) um: measured sg13_lv_pmos bulk on S, expected bulk on VDD``
   * - undeclared
     - diffusion_inputs without A1
     - ``etal_mux2_1 diffusion.undeclared at (2.415, 1.770) um: measured input A1 on the source or drain of 2 devices, expected A1 in diffusion_inputs``
   * - stale
     - diffusion_inputs with S, which drives gates only
     - ``etal_mux2_1 diffusion.stale at (0.850, 2.250) um: measured declared S on no source or drain, expected S on a source or drain, or not in diffusion_inputs``

LVS does not catch bulk_signal. ``signoff extract`` on a scratch configuration that names the copy's layout and schematic matches them, and its netlist holds ``X8 VDD S sn S sg13_lv_pmos``. With the clean schematic it fails with ``port S also has 1 sg13_lv_pmos body``. tests/test_bulk.py runs both. Every etal cell passes both decks.

Kit findings of the bulk and diffusion-input decks
--------------------------------------------------

On 2026-12-20 both decks ran in library mode over the 84 cells of sg13g2_stdcell.gds, with the pins of sg13g2_stdcell.lef, and reported no finding. The bulk deck found 1199 devices with every NMOS bulk on VSS and every PMOS bulk on VDD, and an ntap on VDD and a ptap on VSS in every cell. The diffusion-input deck listed 84 pins on a source or drain, which are the 83 output pins of the library and the inout pin SH of sg13g2_sighold. No input pin of the kit reaches a source or drain (its mux2_1 and mux4_1 steer the data inputs through gates), so nothing is undeclared although no kit cell declares anything.

.. table:: Run time over the 84 kit cells, ``python -m etal.decks DECK $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds --library``

   =========  ==========================================  ==============
   DECK       summary                                     wall time
   =========  ==========================================  ==============
   template   55 findings in 28 cells                     1.0 to 1.3 s
   bulk       1199 devices, 0 findings                    1.7 to 2.1 s
   diffusion  84 pins on a source or drain, 0 findings    1.6 to 2.0 s
   =========  ==========================================  ==============

Each figure spans six runs of one process on an 8-core AMD EPYC machine that other jobs kept at a load average of 15 to 19, and CPU time was within 0.2 s of wall time. The extraction runs LayoutToNetlist without worker threads (threads = 0). With one worker thread the bulk and diffusion-input runs took 20 to 22 s at that load for 7 to 10 s of CPU, because every step of a small cell was handed to the thread and waited for it.

Restoration deck
----------------

``python -m etal.decks restoration FILE`` judges that every output pin of every row cell in a GDS is driven by a complementary stage, the rule of finding R14 in the design review, unless the cell's metadata marks the output as not restored. The output pins are those of cells/NAME/NAME.toml or, in library mode, of the kit LEF, and inout pins are not judged. The deck reads the devices and nets from etal/extract.py, or from a SPICE netlist with ``--netlist``, and writes its report database to build/decks/restoration/STEM.lyrdb by default.

The channel graph has a node for each net and an edge from source to drain for each MOS. Gates play no part, and a device whose source and drain are one net (a MOS capacitor) is left out because it joins nothing. For each output the graph is cut at VDD, VSS and the output's own net, and every connected part that holds a device with a terminal on the output is judged.

.. list-table::
   :header-rows: 1
   :widths: 18 56 26

   * - rule
     - requirement
     - place of the finding
   * - restore.channel
     - Every part that touches the output touches exactly one rail, holds only PMOS if that rail is VDD or only NMOS if it is VSS, and holds no net of another signal pin. A part that breaks several clauses is one finding.
     - the output's lowest-left label
   * - restore.rail
     - At least one part touches VDD and at least one touches VSS. Each rail that no part reaches is one finding.
     - the output's lowest-left label
   * - restore.stale
     - An output that the metadata marks as not restored fails restore.channel or restore.rail.
     - the output's lowest-left label

Inverters, NAND and NOR stacks, AOI and OAI stages and three-state stages pass, because each of their parts is of one kind on one rail. An output on a transmission gate or a GDI pass stage fails, and so does an inverter whose output reaches a second stage's output through one device, or a full adder whose S and CO share a part through CI. A tie cell drives its output from one rail only and fails restore.rail.

A cell may drive an output through a channel by design. Its metadata then marks the output as not restored, with ``OUTPUT = false`` in a ``[restored]`` table, and an output that the table does not name is restored. The deck judges a marked output by the same two rules and prints each failing part or rail as a line marked as not restored, which neither fails the deck nor enters the report database. A marked output that passes both rules gives restore.stale. etal_fa_1, whose S and CO are driven through transmission gates from its inputs, and the test case case_fa12 have both outputs marked. The kit's cells have no metadata, so in library mode every output is judged as restored.

.. table:: Options

   ================  ==============================================================================
   option            meaning
   ================  ==============================================================================
   FILE              GDS holding the row cells, which may be left out when --netlist is given
   --netlist PATH    SPICE netlist judged in place of the extraction
   --cell NAME       judge only this row cell, or this subcircuit of the netlist
   --library         library mode: findings are reported and the exit code is 0
   --lef LEF         LEF giving the pins of a cell that has no metadata (the kit's in library mode)
   --rules TOML      rule table, default build/tech/sg13g2_rules.toml, read only with FILE
   --lyrdb OUT       report database, default build/decks/restoration/STEM.lyrdb
   --cells DIR       folder of the metadata NAME/NAME.toml, default cells
   ================  ==============================================================================

The netlist can be the one that ``signoff extract`` writes (build/extracted/NAME.spice), a schematic under cells/, or a test case. Its calls of sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos are the devices, capacitors are skipped, and calls of subcircuits that the file defines are flattened. With FILE, the subcircuit named after each row cell is judged and the findings are placed at the layout's labels. Without FILE, every subcircuit that no other subcircuit calls is judged, or the one that --cell names. A netlist has no places, so such a finding is placed at ``pin NAME`` and its devices are named by model and element name (sg13_lv_nmos XN6). Pins and rails are found by net name, without regard to case.

Output
~~~~~~

Each part or rail of a marked output is one line, in the same order as the findings, and is followed by the findings, one line each, and one summary line. On etal_fa_1, whose S label is at (0.585, 3.265) um and CO label at (1.745, 3.265) um, the deck prints (each list of 18 devices cut short here)::

   etal_fa_1 (marked as not restored) restore.channel at (0.585, 3.265) um: part on VDD and VSS, NMOS and PMOS, pins A, B, CI, CO, through nets A, B, CI, CO and 3 unlabelled nets with sg13_lv_nmos at (0.695, 0.950), ...
   etal_fa_1 (marked as not restored) restore.channel at (1.745, 3.265) um: part on VDD and VSS, NMOS and PMOS, pins A, B, CI, S, through nets A, B, CI, S and 3 unlabelled nets with sg13_lv_nmos at (0.695, 0.950), ...
   restoration: 1 cells judged, 2 outputs, 2 marked as not restored, 0 findings in 0 cells

and on the broken copy of etal_mux2_1::

   etal_mux2_1 restore.channel at (3.700, 2.085) um: measured part on no rail, NMOS and PMOS, pin A0, through net A0 with sg13_lv_nmos at (1.650, 0.950), sg13_lv_pmos at (1.650, 2.830) um, expected part on one rail, PMOS only on VDD or NMOS only on VSS, no pin
   etal_mux2_1 restore.rail at (3.700, 2.085) um: measured no part on VDD, expected a part on VDD
   restoration: 1 cells judged, 1 outputs, 4 findings in 1 cells (restore.channel 2, restore.rail 2)

A restore.channel finding gives the rails that the part touches, its kinds of device, the signal pins on its nets, its nets by label (unlabelled nets are counted) and its devices with their gate centres. The findings are printed in the order of the rules table, then by place, then by the first device of the part. The devices of a layout are ordered by gate centre, and those of a netlist by element name, so the order of the lines in a netlist does not change the output.

.. table:: Exit codes

   ====  ========================================================================================
   code  meaning
   ====  ========================================================================================
   0     no finding, or library mode
   1     one finding or more
   2     can't run: the cases of the bulk deck for FILE and the rule table, neither FILE nor a
         netlist, a cell with neither metadata nor LEF macro, rail pins other than VDD and VSS, a
         signal pin or rail with no label on Metal1 or Metal2 (with no net of its name in a
         netlist), an output that has no label in the layout that places a netlist's findings, a
         netlist that is missing or can't be read or lacks the subcircuit, any element of a
         netlist other than a kit MOS or a capacitor (a resistor, a diode, an M card of another
         model, a call to a subcircuit that the file does not define), a [restored] entry that is
         not a table, names a pin that is not an output or holds a value other than true or false,
         or any other exception
   ====  ========================================================================================

Broken copy and test cases
~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/cases/restoration/make_copies.py writes build/restoration/unrestored/etal_mux2_1.gds, and with ``--out`` it writes the copy to a given path, which the fault uses. It removes the output stage of etal_mux2_1 (N4, P4, N5 and P5): the two diffusion strips right of the transmission gates, their two gate columns, the contacts on them, the Metal1 of XN and the rail straps to the stage. M's Metal1 bar over the PMOS row is then carried on to the top of X's Metal1 column (x 3.000 to 4.145 um, y 3.180 to 3.340 um), so that the transmission gates drive X. The script stops if the layout does not hold the shapes that it expects. The template, bulk and diffusion-input decks pass the copy.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - copy
     - change
     - result
   * - unrestored
     - etal_mux2_1 without its output stage, M joined to X
     - ``etal_mux2_1 restore.channel at (3.700, 2.085) um: measured part on no rail, NMOS and PMOS, pin A0, through net A0 with sg13_lv_nmos at (1.650, 0.950), sg13_lv_pmos at (1.650, 2.830) um, expected part on one rail, PMOS only on VDD or NMOS only on VSS, no pin``, the same for A1, and restore.rail for VDD and for VSS

tests/test_restoration.py holds the deck to the cases below and asserts each whole line. Every etal cell passes, from its layout, from signoff's netlist placed by its layout, and from its schematic alone, etal_fa_1 with S and CO listed as marked. With its metadata's [restored] table taken away, etal_fa_1 fails restore.channel on both outputs. The netlist cases are in tests/cases/restoration/stage/, each a subcircuit ``stage`` with inputs A and B and output Y.

.. table:: Test cases

   ======================================  ===================================================================
   case                                    result
   ======================================  ===================================================================
   tests/cases/peg_fa18.spice              S and CO fail restore.channel, sharing one part through CI that
                                           holds all 18 devices, both rails and the pins A, B and CI
   case_fa12 (cells/case_fa12/)            passes with S and CO listed as marked, and fails on both with the
                                           metadata of tests/cases/restoration/case_fa12/, which has no
                                           [restored] table
   sg13g2_a21oi_1, xor2_1, ebufn_2         pass, from the kit's GDS and from its CDL
   inverter, nand2, hierarchy              pass
   gate_capacitor                          passes, a MOS with source and drain on Y being left out
   no_pullup, no_pulldown                  restore.rail for VDD, for VSS
   through_nmos                            an inverter's Y reaching a second inverter's output through one
                                           NMOS: restore.channel, on both rails
   tgate                                   a transmission gate from A: restore.channel and both restore.rail
   nmos_pullup, mixed_pullup               an NMOS alone on VDD, one NMOS among the PMOS: restore.channel
   both_rails, pin_inside, open_pullup     a PMOS part on both rails, on VDD holding pin B, on no rail
   tgate, Y marked                         passes, with restore.channel and both restore.rail listed as marked
   tgate, Y marked as restored             restore.channel and both restore.rail
   inverter, Y marked                      restore.stale
   A0 and X of the broken copy, one of     the findings of the other output, with those of the marked one
   them marked, each way round             listed
   nokit_model, mos_element, resistor      exit 2
   [restored] Y = "no", A = false, Z =     exit 2
   false, or restored = "no"
   ======================================  ===================================================================

A connection is made by overlap or a shared edge and is broken by a gap of one grid step. The Metal1 strap from the output stage's shared source to VDD (or to VSS) is redrawn touching the rail, which is clean, or 5 nm short of it, which gives restore.rail for that rail and restore.channel for the part that now runs through the inner stage to the other rail. Where the deck picks a place, two X labels are drawn in both orders and the findings stay at the lowest-left one, two outputs are listed in both orders and their findings follow the places of their labels, and the lines of a netlist with two failing parts are given in both orders.

Kit findings of the restoration deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On 2026-12-21 ``python -m etal.decks restoration $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds --library`` judged the 83 output pins of the 84 kit cells in 0.70 to 0.75 s wall time in each of six runs, on an 8-core AMD EPYC machine at a load average of 0.7. It reported 2 findings in 2 cells, both restore.rail. sg13g2_tiehi drives L_HI through one PMOS from VDD and sg13g2_tielo drives L_LO through one NMOS to VSS, so neither output has a part on the other rail. Every other kit output is a complementary stage, the three-state ebufn and einvn cells and the outputs of the muxes, latches and flip-flops included. ``python -m etal.decks.report`` writes the list to reports/kit_findings.md.
