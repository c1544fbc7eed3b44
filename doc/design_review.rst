Design review
=============

The plan was reviewed in two rounds. The first round gave findings R1 to R11, the second round gave case S1. A review of the release 0.2 work gave findings R12 to R16, a check of etal_fa_1 against the requirements gave R17, and a reading of the documents against the cells in use gave R18. Each row names the failing case, its severity, what the project does about it and the test or run that covers it. A row whose test comes with a later part of release 0.1 or with a later release names that part, and the part stands in signoff/pending until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - The kit's cells disagree on interior edges (NWell bottom at 1.75 um in 72 of 84 cells, lower in twelve), so a rule table that demands unanimity is never written.
     - high
     - The abutment profile (rails, tap Activ, NWell and pSD extents at the sides, tap contact grid) must be unanimous; interior values take the strict majority, which sg13g2_xor2_1 must hold, with the differing cells listed. Building the table showed that how far NWell and pSD reach past the sides also differs (NWell 240 nm in 80 and 81 cells, pSD 70 nm in 75 to 78 cells per side), so each reach is an interior entry per side.
     - tests/test_rules.py: the table built from the kit equals tech/sg13g2_rules.toml, each of the 84 cells passes the profile, a 2 against 2 split fails, a 3 against 2 split picks the three in both orders, a tap contact moved by 5 nm fails naming the cell. tests/test_template.py: the template deck in library mode over sg13g2_stdcell lists the twelve cells with lower NWell edges among its findings, and every etal cell passes.
   * - R2
     - On a routed block's GDS the decks meet via cells without prBoundary, a top cell holding every metal, fill cells and flip-flops with a low NWell, and fail.
     - high
     - Block mode of the decks: placement from the DEF or ODB, each CORE master judged once, the top judged only by rules that span cells, via and fill cells named as not judged.
     - Comes with the decks on routed blocks in release 0.3 (brief:0.3:deck:block_mode, brief:0.3:fault:merged_case). The release 0.1 decks judge single cells and libraries only.
   * - R3
     - Generators that write the committed views in place make the rebuilt check compare a file with itself, and the block flow can read a Liberty while it is rewritten.
     - high
     - Every generator writes under build/ only; ``make views`` copies to tech/ and lef/ and CI never runs it; [[rebuilt]] compares the committed copies with build/.
     - The [[fault]] moved_pin of signoff/etal.toml lengthens the S pin of etal_mux2_1 in its recipe and must fail rebuilt. ``make test`` starts the block only after the typical Liberty is written, beside the slow corner (doc/block.rst).
   * - R4
     - Characterisation of every arc at two corners overruns a 2-core CI budget of 60 minutes.
     - high
     - Stage times are printed by every ``make test``. Characterisation runs at a 10 ps maximum step (the ramp over 50 for the slowest edges) and stops each point once its output has settled, from the cell's own measured output resistance and settling floor (R12).
     - ``make test`` prints the stage table (etal/stage.py); runs are recorded in doc/budget.rst and doc/characterisation.rst. tests/test_characterise.py compares three points at the product's step with the same points at 1 ps within 1 ps or 0.5 %.
   * - R5
     - A simulation with no limit can stall CI with no arc named.
     - medium
     - Limits are counts, never seconds; a failed run or a missing measurement fails with cell, arc (or vector) and corner named.
     - tests/test_levels.py: an ngspice error, a time-step failure and a missing measurement each fail naming cell, corner and vector. tests/test_characterise.py: a netlist with a missing port, an ngspice error and a missing measurement each fail naming cell, arc and corner.
   * - R6
     - A rule that every pin takes a Via1 in every Metal2 track phase fails the kit's own cells and would widen GDI cells by several sites.
     - medium
     - Phase coverage is reported for etal and kit cells alike; the gate is OpenROAD's pin access on a test row (``make access``).
     - ``make access`` in every CI run (etal/access, OpenROAD's pin_access on a row holding each etal cell at the seven offsets in R0 and MY); the template deck's phase figures for etal and kit cells in doc/decks.rst and reports/kit_findings.md.
   * - R7
     - case_fa12 as a separate configuration would be a row cell needing a Liberty its reduced swing cannot give.
     - medium
     - case_fa12 was to be a [[cell]] with ``row = false`` if its swing envelope separated. It does not (CO's highest 0 lies 292 mV above its lowest 1 over both corners), so it stays a test case outside [library] with ``row = false`` in its metadata, no LEF, no Liberty and no signoff row, and klayout-pex extracts it for the swing bench.
     - The swing bench's case_fa12 table in doc/circuits.rst (``benches/swing.py`` on 2026-12-21); tests/test_swing.py holds its levels to the model's thresholds; tests/test_restoration.py fails it on both outputs.
   * - R8
     - A crashing deck exits 1 like a finding; a broken copy off the site grid trips other rules; float comparisons fail clean cells.
     - medium
     - Integer database units throughout; decks catch every exception and exit 2; broken copies move boundary, rails, taps and implants together; a 0.005 um copy beside the 0.01 um one; clean cells of several widths.
     - The rule table and layout generator work in integer nm and exit 2 on any error (tests/test_rules.py, tests/test_layout.py). tests/test_template.py: the 0.010 um and 0.005 um copies each trip only site.origin at the boundary's corner, the 5 nm NWell copy only profile.nwell, clean cells of 9, 18 and 19 sites pass, a missing file, a GDS with no boundary and a garbled rule table exit 2; each broken copy is also a [[fault]] of signoff/etal.toml.
   * - R9
     - With every unbuilt item pending, release 0.1 cannot be tagged before 0.2 and 0.3 are built.
     - medium
     - No fix that eases the rule. Rows are keyed by release so that each milestone's remainder reads at a glance.
     - signoff/pending, printed by every CI run.
   * - R10
     - A modified-GDI pass device with its bulk on a rail loses a threshold, so an output driven through it misses 80 % of vdd at the slow corner.
     - medium
     - Every output of etal_mux2_1, etal_fai_1 and etal_fam_1 is the drain of a complementary inverter. etal_fa_1 passes each level through a device that keeps it, a transmission gate or the PMOS (from P) and NMOS (from PN) of a powered inverter. The four cells reach full swing on their schematics at both corners.
     - doc/circuits.rst, output levels from benches/levels.py; tests/test_levels.py runs the bench on every cell at both corners. signoff's logic and arcs checks pass on every cell at both corners in every CI run.
   * - R11
     - Tap contacts of flipped rows sharing a rail overlap off the kit's grid and break CntB.a1, CntB.b and CntB.b2; pSD must reach 0.30 um past a PMOS gate.
     - high
     - The tap contact grid (160 nm squares centred at x = 0.24 + 0.48 k um) is part of the abutment profile and the generator places tap contacts on it. PMOS Activ ends at 3.04 um.
     - signoff's abutment and drc checks on every row cell in every CI run.
   * - S1
     - A cell that passes CI to CO through a transmission gate turns a ripple-carry chain into one RC ladder, so per-cell arcs from an ideal ramp make block timing optimistic, and the release 0.2 restoration deck would reject the cell.
     - high
     - The case holds, and release 0.1 asks for the 18-device cell all the same (R17). etal_fa_1 passes CI to CO through a transmission gate, and in an 8-bit chain its carry delay is 1.58 times (rising) and 1.16 times (falling) the sum of its arcs, against 1.01 and 0.98 for etal_fam_1. doc/circuits.rst says so, and the restoration deck lists etal_fa_1's outputs as marked as not restored.
     - doc/circuits.rst, carry ripple, from benches/ripple.py; tests/test_ripple.py holds etal_fam_1's ratio between 0.9 and 1.1 and those of etal_fa_1 and peg_fa18 at 1.15 or more. tests/test_restoration.py: the restoration deck lists S and CO of etal_fa_1 as marked, fails them when the mark is taken away, and fails peg_fa18 on S and CO, which share one part through CI.
   * - R12
     - Characterisation of the two release 0.1 cells takes 31.6 core-minutes, most of it after the outputs have settled, so a 2-core CI run passes 60 minutes after the fourth new cell.
     - high
     - Each point stops at the end of its ramp plus the cell's settling floor plus four output time constants, both measured by a probe run per cell and corner, and every run still fails with cell, arc and corner named when an output has not settled by its stop. Points are set with ``alter`` instead of ``alterparam`` and ``reset``, which read the models again at every point. No table, threshold, grid point, corner or limit changed. The two cells take 5.8 core-minutes at both corners (``python -m etal.characterise`` on 2026-12-21, doc/characterisation.rst).
     - tests/test_characterise.py: an output that settles 20 ps after its stop fails naming cell, arc and corner while one 20 ps before passes, a cell whose output never reaches its rail band fails in the probe, the shortest and longest stops of the grid in both orders of the points, the probe's largest floor and resistance in both orders, the probe drives every switching arc at both of its points, an output that no arc moves fails the probe, no probe measurement fails, and three points against a 1 ps step. ``taskset -c 0,1 make test`` on a fresh clone on 2026-12-21 took 6 min 31 s and ended in SIGNOFF PASS with arcs 142 of 142 (doc/budget.rst).
   * - R13
     - case_fa12's levels depend on corner and history, so levels from the slow corner alone fail logic at the typical corner.
     - high
     - benches/swing.py steps every cell's extracted netlist through every ordered pair of input vectors at both corners, with CO loading the carry input of a second copy, and takes the envelope. case_fa12's CO is worst at the typical corner (a 0 of 778.8 mV after 101 → 001), as found in the review, and its envelope does not separate, so it has no stated levels. The hand check takes one Vtn on the high side and up to two \|Vtp\| on the low side, from the model's own thresholds with body effect.
     - tests/test_swing.py: every ordered pair once, the worst level in both orders, a level just past each limit, a missing netlist and a failed ngspice run that exit 2, S within 25 % of one threshold on each side and CO's 0 between 1.2 and 2 \|Vtp\| at both corners. ``make`` runs the bench on every cell.
   * - R14
     - A restoration rule on the output's whole channel-connected component passes an inverter whose output reaches another inverter's output through one NMOS and flags both outputs of peg_fa18.
     - medium
     - The restoration deck cuts the channel graph at the rails and at the output, and every part that touches the output must touch exactly one rail with devices of that rail's type only and no pin, and each rail must be reached.
     - tests/test_restoration.py: every etal cell passes, etal_fa_1 and case_fa12 with both outputs listed as marked, both fail as the rule says without the mark, peg_fa18 fails, a marked output that passes gives restore.stale, sg13g2_a21oi_1, sg13g2_xor2_1 and sg13g2_ebufn_2 pass, the PMOS path and the NMOS path cut, the inverter reaching another inverter's output through one NMOS, a transmission gate, a missing file and an unknown device that exit 2. The [[fault]] unrestored (etal_mux2_1 without its output stage) in every CI run. ``make`` runs the deck on every row cell.
   * - R15
     - A target of 8 sites for a redrawn etal_mux2_1 lies below the floor that the kit's contact and active rules give its topology.
     - medium
     - The redraw targets 9 sites for etal_mux2_1 and 18 for etal_fa_1. etal_mux2_1 was redrawn in 9 sites, its floor. etal_fa_1 was redrawn in 19 sites, one over its target, and then as the 18-device cell of R17 in 14 sites.
     - The widths table of doc/circuits.rst, before and after, from the recipes of 2026-12-20 and 2026-12-21; tests/test_layout.py builds every recipe and compares its devices with the layout's.
   * - R16
     - The ``says`` lines of the faults bulk_signal, undeclared and stale name places in today's layout, and a label moved a fixed distance lands elsewhere in a redrawn cell.
     - low
     - The three ``says`` lines were rewritten from the redrawn etal_mux2_1 (bulk_signal now puts the select inverter's PMOS on a well of its own tied to S, because the output PMOS shares its rail node with the buffer). The copy label_shared places A1's label at the centre of the bounding box of A0's pin shape, read from the layout, and is the [[fault]] label_shared of the template deck's pin.shared rule.
     - signoff's faults check in the CI run of doc/budget.rst; tests/test_bulk.py, tests/test_diffusion.py and tests/test_template.py assert the same lines.
   * - R17
     - etal_fa_1 held 22 devices where release 0.1 names the 18-device PEG-FA Design 1, and no pending row said so.
     - low
     - Redrawn as the 18-device cell in 14 sites, its outputs marked as not restored.
     - tests/test_cells.py counts the extracted devices.
   * - R18
     - Readers could take the tables for driven inputs, the power for all energy, and the typical slack for the slow corner.
     - low
     - doc/characterisation.rst and doc/block.rst say what each leaves out.
     - No test, the slow-corner figure is from benches/ripple.py.
