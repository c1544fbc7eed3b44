Characterisation
================

``python -m etal.characterise`` writes the Liberty libraries of the cells from ngspice runs on their extracted netlists. Each library is complete, with a header in the form of the kit's sg13g2_stdcell Liberty, and holds every characterised cell. The libraries are build/lib/etal_typ_1p20V_25C.lib and build/lib/etal_slow_1p08V_125C.lib.

The netlist of a cell is build/extracted/NAME.spice, which ``signoff extract signoff/etal.toml NAME`` writes from the layout. It is the flat Magic extraction with wiring capacitance that signoff simulates again, with the ports in the order of the schematic's .subckt line. Pins, directions and output functions come from cells/NAME/NAME.toml and the area from the SIZE of the cell in build/lef/etal.lef. Without arguments every cell with a toml is characterised, and a cell that has no extracted netlist fails the run.

Corners
-------

Each run loads the device models as signoff does, with ``.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib SECTION`` and the PSP103 model from libs.tech/ngspice/osdi/psp103.osdi.

.. table:: Corners

   ===============  =============  =======  ===========  =====================
   corner           model section  vdd      temperature  library
   ===============  =============  =======  ===========  =====================
   typ_1p20V_25C    mos_tt         1.20 V   25 °C        etal_typ_1p20V_25C
   slow_1p08V_125C  mos_ss         1.08 V   125 °C       etal_slow_1p08V_125C
   ===============  =============  =======  ===========  =====================

The nom_voltage, nom_temperature and operating_conditions of each library are those of its corner, with process 1.

Library conventions
-------------------

.. table:: Units and thresholds

   ========================  ==========================================
   item                      value
   ========================  ==========================================
   time                      1 ns
   capacitance               1 pF
   voltage, current          1 V, 1 µA
   leakage power             1 pW
   internal energy           1 pJ (capacitance unit times voltage unit squared)
   delay thresholds          50 % of vdd on input and output
   slew thresholds           20 % and 80 % of vdd
   slew_derate_from_library  1
   ========================  ==========================================

Delay and energy tables use the kit's templates TIMING_DELAY_7x7ds1 and POWER_7x7ds1, with input transitions of 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns and loads of 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18 and 0.3 pF. The input pin energies use passive_POWER_7x1ds1 over the same transitions. Every output has max_capacitance 0.3 and every pin max_transition 2.5074.

Input edge
----------

Every input is driven by an ideal voltage source with a straight rail-to-rail ramp. The inputs held in a side state are ideal sources too. Where gates drive the diffusion inputs of etal_fa_1, etal_fai_1 and etal_mux2_1, the inner nodes charge from those gates, so the arcs are slower than the tables and STA with these libraries is optimistic for such paths. In etal_fa_1 the outputs charge from those gates as well. An input transition of the table is the 20-80 % time of that ramp, so the ramp lasts the table value divided by 0.6 and its 50 % point lies at its middle. A transition of 0.0186 ns is therefore a 31 ps ramp, and 2.5074 ns a 4.179 ns ramp.

This is how signoff builds its input edge. ``signoff help models`` states that the arcs check uses the library's thresholds and driver waveform, a straight ramp unless the library gives another, and it scales the ramp by slew_derate_from_library over the span between the slew thresholds. The kit's Liberty has slew_derate_from_library 1 with 20 % and 80 % thresholds, as these libraries do. Taking the table value as the full 0-100 % time would make every ramp 40 % shorter than signoff's.

Arcs
----

The arcs are derived from the output functions. An input has an arc to an output in every side state (assignment of the other inputs) in which the output depends on it. The side state is positive unate when the output follows the input and negative unate when it inverts it.

An input whose side states are all of one sense gets one timing group with no ``when``. An input with side states of both senses, such as the select pin of a multiplexer or any input of an exclusive OR, gets one timing group per sense, and its ``when`` is the sum of that sense's side states, so it allows exactly those. Each entry of a group's cell_rise, cell_fall, rise_transition and fall_transition tables is the largest value over the group's side states, that is the slowest side state at that point.

.. table:: Timing groups of etal_mux2_1, X = (A1&S)|(A0&!S)

   ======  ==============  =============  ===========
   input   timing_sense    when           side states
   ======  ==============  =============  ===========
   A0      positive_unate                 A1=0 S=0, A1=1 S=0
   A1      positive_unate                 A0=0 S=1, A0=1 S=1
   S       positive_unate  !A0&A1         A0=0 A1=1
   S       negative_unate  A0&!A1         A0=1 A1=0
   ======  ==============  =============  ===========

.. table:: Timing groups of etal_fa_1, S = A^B^CI and CO = (A&B)|(A&CI)|(B&CI), derived from its metadata

   ======  ======  ==============  =================
   output  input   timing_sense    when
   ======  ======  ==============  =================
   CO      A       positive_unate
   CO      B       positive_unate
   CO      CI      positive_unate
   S       A       positive_unate  (!B&!CI)|(B&CI)
   S       A       negative_unate  (!B&CI)|(B&!CI)
   S       B       positive_unate  (!A&!CI)|(A&CI)
   S       B       negative_unate  (!A&CI)|(A&!CI)
   S       CI      positive_unate  (!A&!B)|(A&B)
   S       CI      negative_unate  (!A&B)|(A&!B)
   ======  ======  ==============  =================

etal_mux2_1 has four timing groups, and etal_fa_1 and etal_fam_1, which share one function, nine each. etal_fai_1 has nine too, with CO negative unate in CI_N.

Runs
----

One ngspice process serves one cell, input, side state, input edge and corner. It loads the models and the netlist once and steps through its points with ``alter``, which sets the input ramps and the load capacitors in place, one transient analysis per point. A side state in which the output switches is run at all 49 points of the grid, and one in which no output switches at the seven input transitions with the lightest load. Every output carries the point's load capacitor. Before its first point, a run computes the DC operating point of its final input vector, whose supply and input currents are the standing currents of the energy and capacitance measurements.

The input ramp starts at 50 ps, after the DC operating point of the starting vector. Each transient stops at

   stop = 50 ps + ramp + floor + 4 · R · load

where R is the output resistance and the floor the settling time of the cell at that corner. Both come from a probe run that precedes the cell's other runs at that corner. The probe drives every switching arc with the fastest edge into the lightest load and into the heaviest load, each for 2 ns plus five times 40 kΩ times the load after its ramp. Every arc is probed because the arcs of one output can differ in drive. S of etal_fa_1 is passed from CI through a transmission gate in some arcs and from the inner node P through two PMOS in series in others. The floor is twice the longest time, over the lightest-load points, from the end of the ramp until the output stays within 2 % of vdd of its rail, and at least 0.1 ns. R is the largest over the heaviest-load points of the 20-80 % slew divided by the load and by ln 4, the output resistance of a single pole. The stop is capped at 100 ns.

.. table:: Probe results, from the run named under Run time

   ===========  ===============  =======  ========
   cell         corner           R        floor
   ===========  ===============  =======  ========
   etal_mux2_1  typ_1p20V_25C    2.91 kΩ  0.284 ns
   etal_mux2_1  slow_1p08V_125C  4.50 kΩ  0.471 ns
   etal_fa_1    typ_1p20V_25C    15.1 kΩ  0.530 ns
   etal_fa_1    slow_1p08V_125C  23.8 kΩ  0.838 ns
   etal_fai_1   typ_1p20V_25C    2.91 kΩ  0.531 ns
   etal_fai_1   slow_1p08V_125C  4.50 kΩ  0.857 ns
   etal_fam_1   typ_1p20V_25C    2.92 kΩ  0.683 ns
   etal_fam_1   slow_1p08V_125C  4.52 kΩ  1.120 ns
   ===========  ===============  =======  ========

An output driven by a single pole settles from 50 % to within 2 % of its rail in ln 25 = 3.2 time constants. Four time constants and a floor of twice the probe's settling leave at least 154 ps between the settling of any output and its stop over every point of the four cells at both corners, the least at etal_mux2_1's S to X at typ_1p20V_25C. Each run's summary line gives this margin. etal_fa_1's resistance is that of its weakest arcs, S passed from P through two PMOS, and its other arcs, passed through one transmission gate, run longer than they need.

.. table:: ngspice settings

   =====================  ============================================
   setting                value
   =====================  ============================================
   threads                ``set num_threads=1``
   maximum time step      10 ps, or the input ramp divided by 50 where that is longer (21 to 84 ps for the three slowest transitions)
   integration            ``method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``, KLU
   limits                 the number of points, ngspice's own iteration limits
   =====================  ============================================

The runs are shared among as many workers as the process may use cores (os.sched_getaffinity), each with its own folder build/char/CORNERS/workerN, which holds the deck and log of every run it made. CORNERS names the corners of the invocation, so that the two corners can be characterised side by side. The core-seconds of each run (user plus system time of its ngspice process), the wall-clock time, the settling margin and the totals per corner are written to build/char/CORNERS/summary.txt and printed.

A run fails the whole characterisation, naming cell, arc and corner, when ngspice reports an error or exits non-zero, when any measurement is missing, when a pin of the toml is not a port of the netlist or a port has no pin, or when an output is not within 2 % of vdd of its rail at the stop of any point. That message gives the output's level, the stop and the point, and says that the output settles after the computed stop. A probe whose output does not settle within its own stop fails in the same way and names the probe. A function in a toml that cannot be parsed fails naming the cell and output. No library is written after a failure.

Measurements
------------

The delay runs from the input's 50 % point to the output's last 50 % crossing in the direction of its edge. The output slew is the time between the last 20 % and last 80 % crossings. The delay and slew of an output do not change by more than 1 ps or 0.5 % when the maximum step is reduced to 1 ps at three points: the middle of the grid, the slowest edge into the lightest load and the fastest edge into the heaviest load (tests/test_characterise.py).

The supply energy of a point is vdd times the charge delivered by the VDD source from the start of the run to its stop, less the standing current of the final vector over the same time, which takes the leakage out. Energy that the held inputs deliver to the cell comes from their drivers and is in no table. Where an output rises, the supply also charges its load, and vdd times the load times the output's level at the stop is taken out of the rising edge's energy. The outputs of etal_fa_1 take that charge from an input pin through channels instead (from CI or A, or from A or B through P), so the supply delivers almost none of it and the rising energies are negative, down to -0.434 pJ at 0.3 pF and typ_1p20V_25C, about C·vdd². Where an output falls in the same run as another rises, the shared remainder makes its falling energy negative too, down to -0.217 pJ. That energy comes from the driver of the input and is in no table of either cell. When several outputs switch in one run, the remainder is shared equally among them. rise_power and fall_power of an output hold these energies for its rising and falling edges, each the mean over the side states of its timing group. An input pin's internal_power holds, for each of its edges, the supply energy in the side states in which no output switches, averaged over them. An input that switches an output in every side state (each input of etal_fa_1) has no such group.

Pin capacitance is the charge delivered by the input source over the run, less its standing current, divided by vdd. It is taken at an input transition of 0.0966 ns into the lightest load. rise_capacitance is the largest over every side state of the input's rising edge and fall_capacitance the largest over those of its falling edge, and capacitance is the larger of the two. For a diffusion input this includes the internal node that the input charges through its pass gate.

Leakage is taken at the DC operating point of every input vector, as vdd times the current of the VDD source. Each vector gets a leakage_power group with its ``when``, and cell_leakage_power is their mean. Current that an input draws from the gate driving it, through a diffusion input or by gate tunnelling, is in neither these figures nor that gate's. In etal_mux2_1 at A0=1 A1=0 S=0 (typ_1p20V_25C), VDD gives 76.3 pW and all sources together 125.8 pW.

Hand calculations
-----------------

Two figures of etal_mux2_1 at typ_1p20V_25C are set against estimates from the device operating points of the same netlist. Both are tests in tests/test_characterise.py, with a bound of 30 %. Each is also tested in its plain form, the leakage as the off devices' drain currents alone and the capacitance as the drawn W·L·Cox plus overlap. Both plain forms miss the bound, as the figures below show. They stay in the tests as expected failures and in signoff/pending.

With every input low, the supply current is the drain current of the off devices with the full supply across them, plus the gate tunnelling current of the on devices whose gates the supply holds. The other leakage paths of this state end on the input sources.

.. table:: Leakage of etal_mux2_1 at A0=0 A1=0 S=0, typ_1p20V_25C

   ==============================================  ===========
   item                                            current
   ==============================================  ===========
   off drain current, XN1 (x7)                     7.70 pA
   off drain current, XN4 (x5)                     7.70 pA
   off drain current, XP5 (x9)                     45.65 pA
   gate current, XP1 (x8)                          4.72 pA
   gate current, XP4 (x6)                          4.72 pA
   gate current, XN2 (x1)                          8.94 pA
   gate current, XN5 (x0)                          19.78 pA
   estimate                                        99.2 pA
   Liberty, 119.73 pW / 1.2 V                      99.8 pA
   ==============================================  ===========

The Liberty figure is 0.6 % above the estimate. Gate tunnelling carries 38 % of this state's leakage, so a sum of the off devices' drain currents alone (61.1 pA) falls 39 % short. A device counts as off with the supply across it when either of its source and drain is on a rail, whichever the extraction names the source.

The capacitance of S, which reaches only gates, is estimated as the gate capacitance of the four devices it drives plus the wiring capacitance on S in the extracted netlist. The gate figures are the PSP103 model's own at the operating point with every input low: the intrinsic oxide capacitance W·L·Cox over the effective channel length (lp_cox) and the source and drain overlaps (cgsol, cgdol). The effective length is far below the drawn 0.13 µm. With the drawn W·L and Cox from TOXO (15.4 fF/µm² NMOS, 17.5 fF/µm² PMOS) plus the same overlaps and wiring, the estimate is 6.01 fF, and the Liberty figure lies 38 % below it.

.. table:: Capacitance of S, typ_1p20V_25C

   ==================================  =========  ========  ========
   device                              lp_cox     cgsol     cgdol
   ==================================  =========  ========  ========
   XN1 (x7), W 0.42 µm                 0.248 fF   0.203 fF  0.179 fF
   XP1 (x8), W 0.42 µm                 0.177 fF   0.157 fF  0.157 fF
   XP2 (x2), W 0.42 µm                 0.177 fF   0.145 fF  0.145 fF
   XN3 (x3), W 0.42 µm                 0.248 fF   0.203 fF  0.203 fF
   ==================================  =========  ========  ========

The gates give 2.24 fF and the wiring on S 1.02 fF, an estimate of 3.26 fF. The Liberty capacitance of S is 3.75 fF, 15 % above it, which is the largest over the side states (A0=1 A1=0). Over the other side states S draws 2.82 fF (A0=0 A1=1) and 3.27 to 3.30 fF (A0 = A1, where X stands), so every side state lies within 16 % of the estimate.

The figures of this section are from the cell as redrawn on 2026-12-21 (``signoff extract`` and the tests' own operating points).

Run time
--------

The figures below are from ``$PYTHON_EXE -m etal.characterise``, run by ``make views`` on 2026-12-21 on 8 workers over the four library cells, with the 18-device etal_fa_1 and every arc probed.

.. table:: Run time

   ===========  ===============  ====  =============  ====================
   cell         corner           runs  core-minutes   of which the probe
   ===========  ===============  ====  =============  ====================
   etal_mux2_1  typ_1p20V_25C    26    1.22           0.35
   etal_mux2_1  slow_1p08V_125C  26    1.36           0.32
   etal_fa_1    typ_1p20V_25C    26    6.44           0.99
   etal_fa_1    slow_1p08V_125C  26    8.72           1.11
   etal_fai_1   typ_1p20V_25C    26    4.80           1.22
   etal_fai_1   slow_1p08V_125C  26    5.12           1.13
   etal_fam_1   typ_1p20V_25C    26    7.22           1.71
   etal_fam_1   slow_1p08V_125C  26    8.14           1.71
   all          both             208   43.02          8.54
   ===========  ===============  ====  =============  ====================

The run took 332 s of wall-clock time. The runs of a cell include its probe and its leakage run. etal_fa_1's runs are the longest per point because its stop is set by the 15.1 kΩ and 23.8 kΩ of its weakest arcs. Core-seconds depend on the machine. On the machine of this run, etal_mux2_1 alone at typ_1p20V_25C on 2 workers took 1.39 core-minutes, and 1.12 core-minutes with the probe of one arc per output and edge that preceded the present one, so probing every arc costs about a quarter more for that cell.

Before the dense redraw, on the machine of that day, etal_mux2_1 and etal_fa_1 (then of 22 devices) alone took 5.80 core-minutes. With a fixed stop of the ramp plus 2 ns plus five times 12 kΩ times the load, ``alterparam`` and ``reset`` between points and a flat 10 ps step, those two cells took 31.6 core-minutes on 2026-12-20. Three changes give the difference. ``reset`` read the models again at every point, about 45 ms each, and ``alter`` does not. The stop from the cell's own resistance (2.9 to 4.5 kΩ, against the fixed 12 kΩ) and floor cuts the simulated time of a 49-point run from 457 ns to about 180 ns. The longer step of the slow edges saves a third of what remains. With the flat 10 ps step the two cells took 9.3 core-minutes and every delay and slew table was the same as the fixed-stop run's to the last printed digit. With the longer step the largest change of any delay or slew entry is 0.6 %, well within the 5 % or 2 ps of signoff's arcs check, and the energies change by up to 3.6 % of their value (0.2 fJ).

``signoff run signoff/etal.toml`` reads both libraries in its two corners. Its liberty, arcs and logic checks pass for the four cells at both corners in the CI run of doc/budget.rst.
