Circuits
========

The library contains two cells built from gate diffusion input (GDI) stages, a 2-input multiplexer (etal_mux2_1) and a full adder (etal_fa_1), and a static CMOS mirror adder (etal_fam_1) as the reference they are measured against. Every device is an sg13_lv_nmos or sg13_lv_pmos with L = 0.13 µm and one finger. Every NMOS bulk is on VSS and every PMOS bulk on VDD. The internal devices are 0.42 µm wide on both rows, the width of most inner devices of the kit's flip-flops, and each output is driven by an inverter of 0.74 µm and 1.12 µm, the sizes of sg13g2_inv_1.

Each cell is drawn dense. Neighbours on one net share diffusion, a series node that needs no contact has none, a node shared by a 0.42 µm device and an inverter-sized one is contacted by the narrower device, and nets that drive gates cross the channel or run under and over the rows in poly. Every signal pin is a Metal1 bar or plate on which a Via1 fits.

.. table:: Cell widths

   ==============  ==============  =============  ===========
   cell            sites, before   sites, after   width (µm)
   ==============  ==============  =============  ===========
   etal_mux2_1     10              9              4.32
   etal_fa_1       25              19             9.12
   etal_fam_1      (not drawn)     20             9.60
   sg13g2_xor2_1                   8              3.84
   sg13g2_xnor2_1                  8              3.84
   sg13g2_mux2_1                   10             4.80
   ==============  ==============  =============  ===========

The etal widths are those of the recipes in cells/, the kit's those of sg13g2_stdcell.lef. Before is the layout with 0.50 µm and 0.75 µm internal devices, each in a diffusion island of its own or shared in pairs (2026-12-20), after the dense redraw (2026-12-21). etal_mux2_1 is at the floor of 9 sites that its topology allows. etal_fa_1 misses the redraw's target of 18 sites by one, for the reason given in its section.

The etal widths are those of the recipes in cells/, the kit's those of sg13g2_stdcell.lef.

An input may reach a source or drain inside the cell (the diffusion_inputs listed in the cell's toml), but no output is connected to an input through a channel. Every output is the drain of a complementary inverter.

etal_mux2_1
-----------

The cell computes X = S ? A1 : A0. An inverter makes SN from S. Two transmission gates drive the internal node M, one passing A0 while S is low and the other passing A1 while S is high. M is buffered to X by two inverters (M to XN, then XN to X).

.. table:: etal_mux2_1 devices

   ======  ====  =====  ====  ======  ======
   device  type  drain  gate  source  W (µm)
   ======  ====  =====  ====  ======  ======
   XN1     nmos  SN     S     VSS     0.42
   XP1     pmos  SN     S     VDD     0.42
   XN2     nmos  M      SN    A0      0.42
   XP2     pmos  M      S     A0      0.42
   XN3     nmos  M      S     A1      0.42
   XP3     pmos  M      SN    A1      0.42
   XN4     nmos  XN     M     VSS     0.42
   XP4     pmos  XN     M     VDD     0.42
   XN5     nmos  X      XN    VSS     0.74
   XP5     pmos  X      XN    VDD     1.12
   ======  ====  =====  ====  ======  ======

The NMOS row holds three strips, because its graph has six nets of odd degree (VSS, SN, A0, A1, XN and X), and so does the PMOS row. Read left to right, with gates in capitals and nodes in brackets, the NMOS row is::

   [SN] S [VSS] | [A0] SN [M] S [A1] | [XN] M [VSS] XN [X]

and the PMOS row is the same with VDD for VSS and S and SN exchanged on the two transmission gates. The transmission gates' gates are therefore not columns. S reaches the NMOS gate of A1 under the NMOS row and the PMOS gate of A0 over the PMOS row, both in poly from the select inverter's column. SN leaves its diffusion column in Metal1, crosses the select column, and reaches both SN gates in poly, under the A0 and M columns. M goes from its column over the PMOS row to the buffer's gate, and XN across the rail node to the output gate. The rail node between the buffer and the output inverter is contacted by the 0.42 µm buffer devices at a pitch of 0.58 µm, which leaves room for the output gate's poly contact. A0, A1 and X widen into Metal1 plates between their neighbours and S has a bar of its own beside its poly contact, so that each takes a Via1.

.. table:: Tracks of etal_mux2_1

   ========  ==========  ========  ================================================
   track     y (µm)      layer     nets, with their x span in µm
   ========  ==========  ========  ================================================
   under     0.315       GatPoly   S 0.56 to 2.16
   sn        1.70        Metal1    SN 0.18 to 1.09
   sn        1.70        GatPoly   SN 0.96 to 2.16
   xn        1.72        Metal1    XN 2.85 to 3.71
   s pin     2.25        Metal1    S 0.62 to 1.09
   top       3.26        Metal1    M 1.83 to 3.13
   over      3.465       GatPoly   S 0.56 to 1.65
   ========  ==========  ========  ================================================

etal_fa_1
---------

The full adder implements the equations of PEG-FA Design 1 in "Energy-efficient GDI full adder cells AEG-FA and PEG-FA" (section III.B, Eq. 9 and Eq. 10)::

   S  = A xor B xor CI
   CO = CI (A xor B) + A (A xnor B)

Unlike the paper's cell, both outputs are restored by inverters, so the carry passes from CI to CO through gates and never through a channel.

P = A xor B is formed by a transmission gate and a powered inverter. The transmission gate passes B while A is low (NMOS gate AN, PMOS gate A). The powered inverter has B on both gates, its PMOS source on A and its NMOS source on AN, so it drives the inverse of B at full swing while A is high. An inverter makes PN from P.

SN = P xnor CI repeats the structure one level on. A transmission gate passes CI while P is high, and a powered inverter with CI on both gates and its sources on PN (PMOS) and P (NMOS) drives the inverse of CI while P is low. The output inverter makes S = P xor CI.

For the carry, an inverter makes CIN from CI. Two transmission gates select CON = P ? CIN : AN, passing CIN while P is high and AN while P is low. The output inverter makes CO = P ? CI : A, which is Eq. 10 because A equals B whenever P is low.

.. table:: etal_fa_1 devices

   ======  ====  =====  ====  ======  ======
   device  type  drain  gate  source  W (µm)
   ======  ====  =====  ====  ======  ======
   XN1     nmos  AN     A     VSS     0.42
   XP1     pmos  AN     A     VDD     0.42
   XN2     nmos  P      AN    B       0.42
   XP2     pmos  P      A     B       0.42
   XN3     nmos  P      B     AN      0.42
   XP3     pmos  P      B     A       0.42
   XN4     nmos  PN     P     VSS     0.42
   XP4     pmos  PN     P     VDD     0.42
   XN5     nmos  SN     P     CI      0.42
   XP5     pmos  SN     PN    CI      0.42
   XN6     nmos  SN     CI    P       0.42
   XP6     pmos  SN     CI    PN      0.42
   XN7     nmos  S      SN    VSS     0.74
   XP7     pmos  S      SN    VDD     1.12
   XN8     nmos  CIN    CI    VSS     0.42
   XP8     pmos  CIN    CI    VDD     0.42
   XN9     nmos  CON    P     CIN     0.42
   XP9     pmos  CON    PN    CIN     0.42
   XN10    nmos  CON    PN    AN      0.42
   XP10    pmos  CON    P     AN      0.42
   XN11    nmos  CO     CON   VSS     0.74
   XP11    pmos  CO     CON   VDD     1.12
   ======  ====  =====  ====  ======  ======

Stick diagram
~~~~~~~~~~~~~

Both rows use one column order in five diffusion strips. The devices that are not complementary pairs (the transmission gates and the powered inverters) have different gate nets in the two rows, so their columns are split in the channel, and the nets meet their gates from the poly tracks under and over the rows. Every net has diffusion in both rows, so every shared node is contacted, and each diffusion net is joined across the channel by a Metal1 column.

.. table:: Gate columns of etal_fa_1, with the node to the right of each column (N / P)

   ==========  =================  ================  ===============================================
   x (µm)      devices            gate N / P        node to the right
   ==========  =================  ================  ===============================================
   0.56        XN11, XP11         CON / CON         rail (CO at 0.305 on the left)
   1.07        XN1, XP1           A / A             AN / AN, end of strip 1
   1.675       gap                                  CON contact under the row, AN in poly
   2.30        XN2, XP2           AN / A            P / P (B at 2.045 on the left)
   2.81        XN3, XP3           B / B             AN / A, end of strip 2
   3.35, 3.75  gap                                  AN column and P column
   4.30        XN10, XP10         PN / P            CON / CON (AN at 4.045 on the left)
   4.81        XN9, XP9           P / PN            CIN / CIN
   5.32        XN8, XP8           CI / CI           rail, end of strip 3
   6.34        XN5, XP5           P / PN            SN / SN (CI at 6.085 on the left)
   6.85        XN6, XP6           CI / CI           P / PN, end of strip 4
   7.39        gap                                  PN crossunder to the over track
   7.93        XN4, XP4           P / P             rail (PN at 7.675 on the left)
   8.51        XN7, XP7           SN / SN           S / S
   ==========  =================  ================  ===============================================

.. table:: Tracks of etal_fa_1

   ===============  ============  ========  ==============================================
   track            y (µm)        layer     nets, with their x span in µm
   ===============  ============  ========  ==============================================
   under            0.315         GatPoly   CON 0.56 to 1.635, AN 2.30 to 3.35, P 3.75 to 7.93
   bottom           0.52          Metal1    CON 1.635 to 4.555, P 7.105 to 7.305
   nmos join        1.38          Metal1    AN 1.325 to 2.30, AN 3.065 to 4.045, PN 7.39 to 7.675
   bar              1.72          Metal1    CI 5.505 to 6.085, SN 6.595 to 8.325
   channel poly     1.89 to 1.95  GatPoly   B 2.045 to 2.81, PN 4.30 to 4.81, CI 6.085 to 6.85
   high bar         2.06          Metal1    P 2.555 to 3.605
   pmos join        2.40          Metal1    PN 7.105 to 7.675
   top              3.26          Metal1    A 3.065 to 3.265
   over             3.465         GatPoly   A 1.07 to 3.265, P 3.75 to 4.30, PN 4.81 to 7.39
   ===============  ============  ========  ==============================================

The transmission gates of the carry take P from the under track (XN9) and the over track (XP10). XP9 takes PN from the over track, and a poly crossover in the channel gives XN10's gate the same PN. CON runs on the bottom track under the XOR and then in poly under the A inverter to XN11's gate. The pins are plates: CO, B, CI and S in the channel and A on the top track.

The cell is 19 sites wide (9.12 µm) against the redraw's target of 18. The NMOS graph has eight nets of odd degree, so each row needs four strips, and the layout uses five, so that the A inverter, the XOR, the carry select, the sum and the PN inverter each meet the next at a gap. The P node of the XOR is a Metal1 column through the channel, so CON, AN and A must pass it under, over, below and above the rows. The gap after the XOR must carry both the P column, which feeds the under track for XN9 and the over track for XP10, and one more vertical transfer, for AN or for A's contact to XP3's source. No arrangement that was tried fitted both into one gap, and with every other gap at its minimum the topology needs about 8.7 to 8.8 µm against the 8.64 µm of 18 sites. The miss stands in signoff/pending.

etal_fam_1
----------

The mirror adder is the 28-transistor static CMOS full adder. Its carry stage gives CON = not majority(A, B, CI) and its sum stage SN = not (A xor B xor CI), computed as not (A·B·CI + CON·(A + B + CI)). Each stage's pull-up is the same series-parallel network as its pull-down, so the PMOS row repeats the NMOS row net for net. Inverters make CO from CON and S from SN. Both outputs are the drains of complementary stages.

.. table:: etal_fam_1 devices (PMOS XPk as XNk with VDD, XP, YP, ZP, W1P and W2P)

   ======  ====  =====  ====  ======  ======
   device  type  drain  gate  source  W (µm)
   ======  ====  =====  ====  ======  ======
   XN1     nmos  X      A     VSS     0.42
   XN2     nmos  X      B     VSS     0.42
   XN3     nmos  CON    CI    X       0.42
   XN4     nmos  CON    B     Y       0.42
   XN5     nmos  Y      A     VSS     0.42
   XN6     nmos  Z      A     VSS     0.42
   XN7     nmos  Z      B     VSS     0.42
   XN8     nmos  Z      CI    VSS     0.42
   XN9     nmos  SN     CON   Z       0.42
   XN10    nmos  SN     A     W1      0.42
   XN11    nmos  W1     B     W2      0.42
   XN12    nmos  W2     CI    VSS     0.42
   XN13    nmos  CO     CON   VSS     0.74
   XN14    nmos  S      SN    VSS     0.74
   ======  ====  =====  ====  ======  ======

XP1 to XP12 are 0.42 µm wide, XP13 and XP14 1.12 µm.

Stick diagram
~~~~~~~~~~~~~

One gate order serves both rows, so every gate column runs straight from the NMOS row to the PMOS row. The rows hold four diffusion strips. Read left to right, with gates in capitals, contacted nodes in brackets and contact-free series nodes in parentheses, the NMOS row is::

   [CO] CON [VSS] A (Y) B [CON] | [CON] CI [X] A [VSS] B [X] | [VSS] A [Z] B [VSS] CI [Z] CON [SN] | [SN] A (W1) B (W2) CI [VSS] SN [S]

The PMOS row is the same with VDD, XP, YP, ZP, W1P and W2P. The first strip holds the CO inverter and the carry's series pair, the second the carry's parallel pair and its CI device, the third the sum's parallel devices and its CON device, and the fourth the sum's series stack and the S inverter. The node between a 0.42 µm device and an inverter is contacted by the narrower device, and the inverter's diffusion keeps 0.07 µm from the narrower gate.

CON and SN must join their NMOS and PMOS diffusions and reach gates in other columns. Each crosses the channel as a poly column of its own, placed in the gap where its strip ends meet its own net on both sides, and each runs under the NMOS row on a poly track to the gates it drives. No vertical Metal1 therefore crosses the input bars. CI runs over the PMOS row on a second poly track. X, Z and their PMOS twins appear twice in their strips and are joined over the rail contact between them.

.. table:: Gate columns of etal_fam_1

   ======  ======================================
   x (µm)  column
   ======  ======================================
   0.56    CON, CO inverter
   1.07    A
   1.58    B
   2.12    CON crossunder, in the gap between strips 1 and 2
   2.66    CI
   3.17    A
   3.68    B
   4.70    A
   5.21    B
   5.72    CI
   6.23    CON
   6.77    SN crossunder, in the gap between strips 3 and 4
   7.31    A
   7.82    B
   8.33    CI
   8.84    SN, S inverter
   ======  ======================================

.. table:: Tracks of etal_fam_1

   =========  ==========  ========  ===============================================================
   track      y (µm)      layer     nets, with their x span in µm
   =========  ==========  ========  ===============================================================
   under      0.315       GatPoly   CON 0.56 to 6.23, SN 6.77 to 8.84
   nmos join  1.38        Metal1    CON 1.71 to 2.54, X 2.79 to 4.07, Z 4.83 to 6.11, SN 6.36 to 7.19
   a          1.72        Metal1    CO 0.18 to 0.76, A 0.94 to 7.44, CI 7.62 to 8.46, S 8.64 to 9.23
   b          2.06        Metal1    B 1.13 to 7.95
   pmos join  2.40        Metal1    CON, XP, ZP and SN at the spans of the nmos join
   over       3.465       GatPoly   CI 2.66 to 8.33
   =========  ==========  ========  ===============================================================

The input bars and the outputs widen where the join tracks leave room, down to 1.27 µm (A at 0.94 to 1.53 and 4.25 to 4.65 µm, CI, CO and S over their whole span) or up to 2.51 µm (B at 1.13 to 1.53 and 4.25 to 4.65 µm), so that a Via1 fits on them. The cell is 20 sites wide (9.60 µm). Every device column sits at the contacted pitch of 0.51 µm, also at the contact-free nodes, because each input column carries its own poly contact in the channel.

Output levels
-------------

The levels were simulated on the schematic netlists in ngspice, with no layout parasitics, at two corners:

.. table:: Corners

   ===============  ======  ======  ===========
   corner           models  vdd     temperature
   ===============  ======  ======  ===========
   typ_1p20V_25C    mos_tt  1.20 V  25 °C
   slow_1p08V_125C  mos_ss  1.08 V  125 °C
   ===============  ======  ======  ===========

Each cell is stepped through every input vector in binary order with 100 ps input edges, and every output is loaded with 300 fF, the largest load of the Liberty tables. Each vector is held for 10 ns and the outputs are sampled 10 ps before the next edge. The hold is 1.9 times the slowest settling to within 1 % of vdd seen over every vector of the three cells (5.25 ns, etal_fam_1 at the slow corner). The expected value of each output is computed from the function in the cell's toml. An output passes when every high is within 10 % of vdd from vdd and every low within 10 % of vdd from 0.

.. table:: Output levels, from ``$PYTHON_EXE benches/levels.py`` run on 2026-12-21 after the dense redraw

   ===========  ===============  ======  ================  ================  ====
   cell         corner           output  lowest high (mV)  highest low (mV)  pass
   ===========  ===============  ======  ================  ================  ====
   etal_mux2_1  typ_1p20V_25C    X       1200.000          0.000             yes
   etal_mux2_1  slow_1p08V_125C  X       1079.985          0.001             yes
   etal_fa_1    typ_1p20V_25C    CO      1200.000          0.000             yes
   etal_fa_1    typ_1p20V_25C    S       1200.000          0.000             yes
   etal_fa_1    slow_1p08V_125C  CO      1079.985          0.001             yes
   etal_fa_1    slow_1p08V_125C  S       1079.984          0.001             yes
   etal_fam_1   typ_1p20V_25C    CO      1200.000          0.000             yes
   etal_fam_1   typ_1p20V_25C    S       1200.000          0.000             yes
   etal_fam_1   slow_1p08V_125C  CO      1079.984          0.001             yes
   etal_fam_1   slow_1p08V_125C  S       1079.979          0.001             yes
   ===========  ===============  ======  ================  ================  ====

Every sampled level is within 21 µV of its rail at both corners.

Carry ripple
------------

When a full adder passes CI to CO through a channel, the carry chain of a ripple adder becomes a single RC ladder driven from the chain input. Its delay then grows faster than the sum of single-cell arcs, each of which was measured with a lumped load. This was simulated at typ_1p20V_25C for etal_fa_1 and for peg_fa18 (tests/cases/peg_fa18.spice), an 18-device reconstruction of PEG-FA Design 1 made from the equations and text of the paper, whose figure is missing from our copy. In peg_fa18, P = A xor B and PN = A xnor B are built in parallel, each from a transmission gate and a powered inverter. S = P xor CI is built from another such pair, and CO = P ? CI : A is selected by two transmission gates. All its devices have the internal sizes of etal_fa_1.

Eight cells are chained with every bit propagating (A = 1, B = 0). CI of bit 0 is stepped with a 100 ps ramp, CO of bit 7 is loaded with 10 fF and the S outputs are open. The chain delay runs from CI of bit 0 to CO of bit 7 at 50 % of vdd. The CI capacitance is the charge drawn by the CI pin of a lone cell with open outputs over one edge, divided by vdd.

For the single-cell arcs, one lone cell per bit and edge is driven by an ideal ramp with the 20-80 % slew seen at CI of the same bit in the chain. It is loaded with one CI capacitance, or with 10 fF for bit 7 as in the chain. The ratio is the chain delay divided by the sum of the eight single-cell delays. The last column gives the range of the chain delay divided by eight times one cell's delay, over bits 0 to 6.

.. table:: Carry ripple, 8 bits, typ_1p20V_25C, from ``$PYTHON_EXE benches/ripple.py`` run on 2026-12-21

   =========  ====  =============  ==============  ====================  =====  ============
   cell       edge  CI cap (fF)    chain (ps)      sum of cells (ps)     ratio  8 x one cell
   =========  ====  =============  ==============  ====================  =====  ============
   peg_fa18   rise  7.27           1263.5          882.7                 1.43   1.21 to 3.41
   peg_fa18   fall  7.27           1046.7          851.6                 1.23   1.01 to 2.62
   etal_fa_1  rise  8.12           959.2           975.4                 0.98   0.93 to 1.00
   etal_fa_1  fall  8.11           1343.3          1370.1                0.98   0.96 to 0.99
   =========  ====  =============  ==============  ====================  =====  ============

In etal_fa_1 the CI slew is the same in bits 1 to 7 (41 ps rising, 50 ps falling) and the single-cell delay is 120 ps rising and 170 ps falling in each of them. The arcs add up to the chain delay within 2 %.

.. table:: Carry delay of the 8-bit etal_fa_1 chain before and after the dense redraw, typ_1p20V_25C

   ======  ====================================  ===================================
   edge    0.50 and 0.75 µm devices, 2026-12-20  0.42 µm devices, 2026-12-21
   ======  ====================================  ===================================
   rise    1040.6 ps (ratio 1.00)                959.2 ps (ratio 0.98)
   fall    1108.9 ps (ratio 0.98)                1343.3 ps (ratio 0.98)
   ======  ====================================  ===================================

The narrower devices load CI with 8.1 fF instead of 10.1 fF, which speeds the rising carry by 8 %. The falling carry is 21 % slower. CON then rises through the PMOS of the CI inverter and of the carry transmission gates, which are now 0.42 µm wide instead of 0.75 µm, and that is the likely cause. It was not simulated apart.

In peg_fa18 the CI slew grows from 60 ps at bit 0 to 1490 ps (rising) and 949 ps (falling) at bit 7, and the single-cell delay grows with it from 46 ps at bit 0 to 131 ps at bit 6 (rising). Even with each bit given its own in-chain slew, the chain delay is 1.43 times (rising) and 1.23 times (falling) the sum of its arcs. With one cell's delay taken eight times the ratio depends on the slew chosen and reaches 3.41 only with the 60 ps slew of the chain input. The factor of 4.5 of the Elmore estimate (36RC against 8RC) is not reached. A timing flow that propagates slews through single-cell tables starts from the 60 ps input slew and sees none of the slew growth caused by the downstream ladder. Because the single-cell delay rises with slew, its ratio can be expected between 1.43 and 3.41 when rising. This range is inferred and was not simulated.

The chain of etal_fa_1 is the faster of the two when rising (959 ps against 1264 ps) and 28 % slower when falling (1343 ps against 1047 ps).
