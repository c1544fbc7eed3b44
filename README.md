# etal

etal is a set of KLayout QA decks for IHP SG13G2 standard-cell libraries, written in Python on klayout.db, and a small library of gate-diffusion-input (GDI) adder cells that proves them. The cells are drawn for the kit's 1.2 V sg13_lv devices and abut sg13g2_stdcell.

## Commands

On a fresh machine two commands do all the work:

| command | what it does |
| --- | --- |
| `make` | measures the kit into the rule table, draws every cell, writes the LEF, extracts every cell (the row cells with `signoff extract`, the test cases outside the rows with klayout-pex, which it installs under build/kpex/ when missing), characterises the row cells into Liberty at both corners, writes the Verilog models, routes the adder block, runs the template, bulk, diffusion-input and restoration decks, the pin-access gate and the swing bench over the cells, and writes reports/kit_findings.md from the decks over sg13g2_stdcell; everything but the report goes under build/ |
| `make test` | installs pytest into `$PYTHON_EXE` when it is missing, rebuilds everything under build/, runs the decks, the tests and `signoff run signoff/etal.toml`, and prints the time of each stage |

`make views` copies the generated views from build/ to the committed paths (tech/, lef/, lib/, verilog/). CI runs `.ci/run`, which installs the Debian packages and pytest, calls `make test` and prints signoff/pending.

## Tools

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off, `SIGNOFF OPEN` means that every failure is listed in signoff/pending |
| `$PYTHON_EXE` | a Python 3.11 with the klayout module |
| Magic | device generation with the kit's magicrc |
| ngspice | characterisation, the level, ripple and swing benches |
| klayout-pex 0.6.12 | wiring capacitance of the test cases outside the rows, in a Python 3.12 environment (`KPEX_PYTHON`, by default pyenv's 3.12 or a python3.12 on PATH) |
| Icarus Verilog | a test compiles the Verilog models |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |
| OpenROAD-flow-scripts | under `$FLOW_HOME`: the platform's make_tracks.tcl, the routed block, and OpenROAD for the pin-access gate |

## Layout of the repository

| path | contents |
| --- | --- |
| cells/NAME/ | schematic (NAME.spice), layout recipe (NAME.py) and metadata (NAME.toml) of each cell; a test case outside the rows (case_fa12) says `row = false` in its metadata |
| etal/ | the rule table, layout generator, characterisation, view writers, extraction and decks |
| blocks/adders/ | the routed adder block: structural Verilog, SDC and the flow's config.mk |
| reports/ | generated reports |
| tech/, lef/, lib/, verilog/ | committed copies of generated views |
| benches/ | ngspice benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest; tests/cases holds inputs the project writes, tests/faults the planted faults |
| doc/ | circuits, characterisation, decks, the routed block, run times and the design review |
