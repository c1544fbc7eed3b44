Circuits
========

The library contains three cells built from gate diffusion input (GDI) stages, a 2-input multiplexer (etal_mux2_1), a full adder (etal_fa_1) and a full adder with an inverted carry input (etal_fai_1), and a static CMOS mirror adder (etal_fam_1) as the reference they are measured against. Every device is an sg13_lv_nmos or sg13_lv_pmos with L = 0.13 µm and one finger. Every NMOS bulk is on VSS and every PMOS bulk on VDD. The internal devices are 0.42 µm wide on both rows, the width of most inner devices of the kit's flip-flops. Each output of etal_mux2_1, etal_fai_1 and etal_fam_1 is driven by an inverter of 0.74 µm and 1.12 µm, the sizes of sg13g2_inv_1, and the outputs of etal_fa_1 by transmission gates and powered inverters of 0.42 µm.

Each cell is drawn dense. Neighbours on one net share diffusion, a series node that needs no contact has none, a node shared by a 0.42 µm device and an inverter-sized one is contacted by the narrower device, and nets that drive gates cross the channel or run under and over the rows in poly. Every signal pin is a Metal1 bar or plate on which a Via1 fits.

.. table:: Cell widths

   ==============  ==============  =============  ===========
   cell            sites, before   sites, after   width (µm)
   ==============  ==============  =============  ===========
   etal_mux2_1     10              9              4.32
   etal_fa_1       25              14             6.72
   etal_fai_1      (not drawn)     16             7.68
   etal_fam_1      (not drawn)     20             9.60
   case_fa12       (not drawn)     12             5.76
   sg13g2_xor2_1                   8              3.84
   sg13g2_xnor2_1                  8              3.84
   sg13g2_mux2_1                   10             4.80
   ==============  ==============  =============  ===========

The etal widths are those of the recipes in cells/, the kit's those of sg13g2_stdcell.lef. Before is the layout with 0.50 µm and 0.75 µm internal devices, each in a diffusion island of its own or shared in pairs (2026-12-20), after the dense redraw (2026-12-21). Before and after, etal_fa_1 held 22 devices, and in its 18-device form of 2026-12-21 it is 14 sites wide, four under the redraw's target of 18. etal_mux2_1 is at the floor of 9 sites that its topology allows. case_fa12 is a test case outside the rows and no library cell.

An input may reach a source or drain inside the cell (the diffusion_inputs listed in the cell's toml). In etal_mux2_1, etal_fai_1 and etal_fam_1 no output is connected to an input through a channel, and every output is the drain of a complementary inverter. etal_fa_1 is the 18-device cell that release 0.1 names, whose S and CO are passed from its inputs through channels.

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

The full adder is PEG-FA Design 1 of "Energy-efficient GDI full adder cells AEG-FA and PEG-FA" (section III.B, Eq. 9 and Eq. 10), in 18 devices::

   S  = A xor B xor CI
   CO = CI (A xor B) + A (A xnor B)

The paper's figure of the cell is missing from our copy, so the circuit is built from the two equations and the text of section III.B, which names a parallel full-swing XOR and XNOR that select the carry and no inverted carry input. tests/cases/peg_fa18.spice holds the same reading with the 0.50 µm and 0.75 µm devices of the earlier layouts.

An inverter makes AN from A. P = A xor B is formed by a transmission gate and a powered inverter. The transmission gate passes B while A is low (NMOS gate AN, PMOS gate A). The powered inverter has B on both gates, its PMOS source on A and its NMOS source on AN, so it drives the inverse of B at full swing while A is high. PN = A xnor B is the mirror of it, with A and AN exchanged on the gates of the transmission gate and on the sources of the powered inverter.

S = P xor CI repeats the structure one level on. A transmission gate passes CI while P is low (NMOS gate PN, PMOS gate P), and a powered inverter with CI on both gates, its PMOS source on P and its NMOS source on PN, drives the inverse of CI while P is high. Two transmission gates select CO = P ? CI : A, passing CI while P is high and A while P is low, which is Eq. 10 because A equals B whenever P is low.

Neither output is restored. Each level reaches S and CO through a transmission gate, or through the device of a powered inverter that passes it without loss (a PMOS from P at 1, an NMOS from PN at 0), so both outputs reach their rails, but the charge of an output's load comes from an input pin or through two channels from one. CI drives CO through one transmission gate in every bit, so a ripple chain of etal_fa_1 is one RC ladder from the chain input (see Carry ripple). The metadata marks S and CO as not restored for the restoration deck.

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
   XN4     nmos  PN     A     B       0.42
   XP4     pmos  PN     AN    B       0.42
   XN5     nmos  PN     B     A       0.42
   XP5     pmos  PN     B     AN      0.42
   XN6     nmos  S      PN    CI      0.42
   XP6     pmos  S      P     CI      0.42
   XN7     nmos  S      CI    PN      0.42
   XP7     pmos  S      CI    P       0.42
   XN8     nmos  CO     P     CI      0.42
   XP8     pmos  CO     PN    CI      0.42
   XN9     nmos  CO     PN    A       0.42
   XP9     pmos  CO     P     A       0.42
   ======  ====  =====  ====  ======  ======

Stick diagram
~~~~~~~~~~~~~

Both rows use one column order in three diffusion strips: the sum and carry stages, which share the CI node, the XNOR and the XOR, which share the B node, and the A inverter. Read left to right, with gates in capitals and nodes in brackets, the NMOS row is::

   [PN] CI [S] PN [CI] P [CO] PN [A] | [A] B [PN] A [B] AN [P] B [AN] | [AN] A [VSS]

and the PMOS row is::

   [P] CI [S] P [CI] PN [CO] P [A] | [A] B [P] A [B] AN [PN] B [AN] | [AN] A [VDD]

Every node is contacted. The three select columns of the first strip alternate between PN and P in each row. The NMOS gates of PN (XN6, XN9) are joined on the under track and the PMOS gates of P (XP6, XP9) on the over track. XN8 takes P from the XP9 column and XP8 takes PN from the XN6 column, through two poly jogs in the channel that pass under the CI and CO joins.

.. table:: Gate columns of etal_fa_1, with the node to the right of each column (N / P)

   ============  ==========  ==========  ======================================================
   x (µm)        devices     gate N / P  node to the right
   ============  ==========  ==========  ======================================================
   0.155                                 S poly column at the cell edge
   0.695         XN7, XP7    CI / CI     S / S (PN / P at 0.44 on the left)
   1.205         XN6, XP6    PN / P      CI / CI
   1.715         XN8, XP8    P / PN      CO / CO
   2.225         XN9, XP9    PN / P      A / A, end of strip 1
   2.765, 3.075  gap                     P column, PN column
   3.615         XN5, XP3    B / B       PN / P (A at 3.36 on the left)
   4.125         XN4, XP2    A / A       B / B
   4.635         XN2, XP4    AN / AN     P / PN
   5.145         XN3, XP5    B / B       AN / AN, end of strip 2
   5.455         gap                     AN block
   6.165         XN1, XP1    A / A       rail (AN at 5.91 on the left)
   ============  ==========  ==========  ======================================================

.. table:: Tracks of etal_fa_1

   ==========  ============  ========  ==================================================================
   track       y (µm)        layer     nets, with their x span in µm
   ==========  ============  ========  ==================================================================
   under       0.315         GatPoly   PN 1.205 to 3.075, B 3.615 to 5.145
   b bar       0.40 to 0.63  Metal1    B 4.25 to 5.24
   bottom      0.52          Metal1    S 0.24 to 0.95, PN 3.16 to 3.87, B 4.38 to 5.145
   a block     0.81 to 1.46  Metal1    A 2.35 to 3.49
   low         1.38          Metal1    PN 0.44 to 1.19, A 3.36 to 4.125
   p jog       1.60          GatPoly   P 1.715 to 2.225
   middle      1.72          Metal1    P 2.68 to 4.89
   ci plate    1.64 to 2.14  Metal1    CI 0.565 to 1.66
   pn jog      1.95          GatPoly   PN 1.205 to 1.715
   high        2.06          Metal1    A 2.285 to 2.48, AN 4.635 to 5.60
   upper       2.40          Metal1    P 0.44 to 1.19, A 2.48 to 3.36, B 4.38 to 5.145
   top         3.26          Metal1    S 0.24 to 0.95, PN 3.16 to 4.89
   top bars    3.15 to 3.38  Metal1    S 0.11 to 1.06, CO 1.26 to 2.23
   over        3.465         GatPoly   P 1.205 to 2.765, A 4.125 to 6.165
   ==========  ============  ========  ==================================================================

P and PN change rows between the second and the fourth node of the XOR strip, so one of them crosses the channel there and the other leaves both rows outwards. P crosses on the middle track, from XP3's node at 3.87 µm to XN2's node at 4.89 µm, and continues left to a poly contact at 2.68 µm. A poly column at 2.765 µm takes it up to the over track, which carries it to XP9 and XP6, down the jog to XN8, and to a contact on the XP6 gate at 2.40 µm, from which the upper track reaches the P node at the left end of the first strip. PN leaves XN5's node on the bottom track and XP4's node on the top track. Both end on a poly column at 3.075 µm that runs from the under track to the top track, so the under track carries PN to XN9 and XN6, and up the jog to XP8. A contact on the XN6 column at 1.38 µm joins the PN node at the left end of the first strip on the low track. The two contacts on the XN6 and XP6 column sit 15 nm left of the gate, which leaves the metal space of 0.18 µm to the CI join.

One Metal1 block joins the NMOS A nodes at both ends of the first gap and carries the A pin. A join that steps left to 2.285 µm past the P contact takes A up to XP9's node, and the upper track joins that node to XP3's. The low track takes A from the block to a contact on the XN4 column, and the over track joins the gates of XP2 and XP1. B's NMOS node goes along the bottom track to a contact on the lower end of the right B column and its PMOS node along the upper track to a contact on the same column in the channel, so the two nodes are joined through that column's poly. The under track joins the two B columns. AN joins its four nodes in a block between the second and third strips and reaches its column on the high track. CI is contacted on its gate column on the middle track, and its plate takes it past the S node to a join on its own node at 1.58 µm. CO is joined by a column at 1.935 µm.

S lies between the CI gate and the CI node, so it cannot be joined in the channel without closing CI's way. Its nodes leave on the bottom and top tracks to contacts at 0.24 µm, joined by a poly column at the cell edge, 2.74 µm of 0.13 µm poly (21 squares, about 150 Ω at the kit's 7 Ω per square of salicided poly) in series with S's NMOS node. This is 1 % of the 15.1 kΩ that the characterisation probe finds for the weakest arcs at typ_1p20V_25C, and the capacitance-only extraction that characterisation uses leaves it out.

Every pin is a Metal1 plate on which a Via1 fits: S 0.11 to 1.06 µm at 3.15 to 3.38 µm, CI 0.565 to 1.66 µm at 1.64 to 2.14 µm, CO 1.26 to 2.23 µm at 3.15 to 3.38 µm, A 2.35 to 3.49 µm at 0.81 to 1.46 µm, and B 4.25 to 5.24 µm at 0.40 to 0.63 µm. The bars along the rails are shorter than 1 µm, so M1.e allows them 0.18 µm from the rails. The template deck finds a Via1 on a Metal2 track for every pin in 14 of 14 placements.

The cell is 14 sites wide (6.72 µm). The NMOS graph has two nets of odd degree (VSS and PN) and the PMOS graph two (VDD and P), so each row could be one strip. With three strips in each row the floor by the rule of design review R15 is 3 × 0.30 + 9 × 0.51 + 2 × 0.21 = 5.91 µm of diffusion, 13 sites with the 0.11 µm pSD margins at both edges. The diffusion spans 6.28 µm (0.29 to 6.57 µm), 0.37 µm over the floor, because the gap after the first strip holds the P and PN columns at a pitch of 1.39 µm instead of 1.02 µm, and the S column at the cell edge moves the first diffusion in by 0.18 µm. In one strip per row (4.89 µm) a Metal1 join on the shared A node would close the channel that P must cross to reach its poly, and sharing the AN node with the A inverter would put its join where the contact of XP2's B node stands. Neither was drawn, and no 13-site layout was found.

etal_fai_1
----------

The full adder implements AEG-FA-II Design 1 of "Energy-efficient GDI full adder cells AEG-FA and PEG-FA" (section III.A, Eq. 5 and Eq. 6) with its carry input inverted (pin CI_N)::

   S  = A xor B xor not CI_N
   CO = majority(A, B, not CI_N)

Both outputs are restored by inverters. An inverter makes AN from A. P = A xor B is formed by a transmission gate and a powered inverter, as in etal_fa_1, and an inverter makes PN from P. The carry select takes CI_N directly, CON = P ? CI_N : AN, so the output inverter gives CO = P ? not CI_N : A.

The sum block forms T = P xor CI_N. Its transmission gate passes CI_N while P is low (NMOS gate PN, PMOS gate P). Its powered inverter has CI_N on both gates, its PMOS source on P and its NMOS source on PN, so it drives the inverse of CI_N at full swing while P is high. The output inverter gives S = P xnor CI_N.

.. table:: etal_fai_1 devices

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
   XN5     nmos  T      PN    CI_N    0.42
   XP5     pmos  T      P     CI_N    0.42
   XN6     nmos  T      CI_N  PN      0.42
   XP6     pmos  T      CI_N  P       0.42
   XN7     nmos  S      T     VSS     0.74
   XP7     pmos  S      T     VDD     1.12
   XN9     nmos  CON    P     CI_N    0.42
   XP9     pmos  CON    PN    CI_N    0.42
   XN10    nmos  CON    PN    AN      0.42
   XP10    pmos  CON    P     AN      0.42
   XN11    nmos  CO     CON   VSS     0.74
   XP11    pmos  CO     CON   VDD     1.12
   ======  ====  =====  ====  ======  ======

Stick diagram
~~~~~~~~~~~~~

Both rows use one column order in four diffusion strips. Read left to right, with gates in capitals and nodes in brackets, the NMOS row is::

   [CO] CON [VSS] A [AN] | [B] AN [P] B [AN] | [AN] PN [CON] P [CI_N] PN [T] CI_N [PN] | [PN] P [VSS] T [S]

and the PMOS row is::

   [CO] CON [VDD] A [AN] | [B] A [P] B [A] | [AN] P [CON] PN [CI_N] P [T] CI_N [P] | [PN] P [VDD] T [S]

The carry select and the sum block share the CI_N node, so they form one strip of four columns. Every net of a shared node has diffusion in both rows or is a rail, so every shared node is contacted. The gates of the third strip alternate between P and PN in each row. The PMOS gates of P (XP10, XP5) and the P inverter take P from the over track, and the NMOS gates of PN (XN10, XN5) take PN from the under track. XN9 takes P from XP5 and XP9 takes PN from XN10, through two crossovers in the channel. XN6's PN node and XP6's P node differ, so the P inverter begins a strip of its own.

.. table:: Gate columns of etal_fai_1, with the node to the right of each column (N / P)

   ============  =================  ================  ====================================================
   x (µm)        devices            gate N / P        node to the right
   ============  =================  ================  ====================================================
   0.515         XN11, XP11         CON / CON         rail (CO at 0.26 on the left)
   1.025         XN1, XP1           A / A             AN / AN, end of strip 1
   1.42, 1.57    gap                                  AN contact on the nmos join, CON contact on the bottom track
   2.115         XN2, XP2           AN / A            P / P (B at 1.86 on the left)
   2.625         XN3, XP3           B / B             AN / A, end of strip 2
   3.165, 3.415  gap                                  AN column and P column
   3.955         XN10, XP10         PN / P            CON / CON (AN at 3.70 on the left)
   4.465         XN9, XP9           P / PN            CI_N / CI_N
   4.975         XN5, XP5           PN / P            T / T
   5.485         XN6, XP6           CI_N / CI_N       PN / P, end of strip 3
   6.025         gap                                  PN column
   6.565         XN4, XP4           P / P             rail (PN at 6.31 on the left)
   7.145         XN7, XP7           T / T             S / S
   ============  =================  ================  ====================================================

.. table:: Tracks of etal_fai_1

   ===========  ======  ========  ==========================================================
   track        y (µm)  layer     nets, with their x span in µm
   ===========  ======  ========  ==========================================================
   under        0.315   GatPoly   CON 0.515 to 1.57, AN 2.115 to 3.165, PN 3.955 to 6.025
   bottom       0.52    Metal1    CON 1.57 to 4.21, PN 5.74 to 6.31
   nmos join    1.38    Metal1    AN 1.28 to 1.42, AN 2.88 to 3.70, T 5.23 to 6.96
   nmos join    1.38    GatPoly   AN 1.42 to 2.115
   p cross      1.59    GatPoly   P 4.465 to 4.975
   bar          1.72    GatPoly   T 6.96 to 7.145
   pn cross     1.90    GatPoly   PN 3.955 to 4.465
   b run        1.95    GatPoly   B 1.86 to 2.625
   high bar     2.06    Metal1    P 2.37 to 3.26, T 5.77 to 6.96
   high bar     2.06    GatPoly   P 3.26 to 3.415
   pmos join    2.40    Metal1    T 5.23 to 5.77, PN 6.17 to 6.31
   pmos join    2.40    GatPoly   PN 6.025 to 6.17
   top          3.26    Metal1    A 2.88 to 3.02, P 5.74 to 6.025
   over         3.465   GatPoly   A 1.025 to 3.02, P 3.415 to 6.565
   ===========  ======  ========  ==========================================================

CON runs on the bottom track under the XOR and in poly under the A inverter to XN11's gate. AN reaches XN2's gate from the A inverter on the nmos join and from the XOR's AN node on the under track, through the AN column at 3.165 µm. A runs over the PMOS row to XP1, XP2 and a contact on XP3's A node. P leaves the XOR's node on the high bar and rises in poly at 3.415 µm to the over track, which a contact at 6.025 µm also joins to XP6's P node.

PN leaves the under track at 6.025 µm in a poly column that passes between the NMOS diffusions of the third and fourth strip. It meets the PN nodes of XN6 and XN4 at a contact on the bottom track and that of XP4 at a contact on the pmos join. T joins its NMOS node on the nmos join and its PMOS node on the pmos join and the high bar at a contact beside the output gate at 6.96 µm. Between the two arms of T, CI_N reaches from its node column at 4.72 µm to a contact on its own gate column. It cannot leave its node in poly, because a poly contact between two gate columns of the third strip, 0.51 µm apart, would come within 0.04 µm of the poly beside it. The PN column must pass the arms of T in poly, which sets the gap before the P inverter at 1.08 µm instead of the 1.02 µm that separate diffusions need.

Every pin is a Metal1 plate on which a Via1 fits: CO 0.13 to 0.95 µm at 1.45 to 2.05 µm, B 1.59 to 2.06 µm at 1.64 to 2.51 µm, A 2.285 to 3.265 µm on the top track, CI_N 4.52 to 5.51 µm at 1.64 to 2.14 µm, and S 7.13 to 7.59 µm at 2.32 to 2.70 µm, above the T contact. The template deck finds a Via1 on a Metal2 track for A, CI_N and CO in 14 of 14 placements and for B and S in 8.

The cell is 16 sites wide (7.68 µm), two under the target of 18. The carry select and the sum block share one strip. The gap after the A inverter is 1.09 µm, the gap after the XOR 1.33 µm, and the outer gates are 0.515 µm and 0.535 µm from the cell edges. The NMOS graph has four nets of odd degree and the PMOS graph six, so with aligned rows the PMOS row needs at least three strips, against four here. A search over column orders, with every device free to be mirrored, found 72 orders with three strips in each row (up to reading direction). In the four that keep both output inverters at the cell ends, T or CON would have to cross the XOR or the whole select strip to reach its inverter. None of them was drawn, and no 15-site layout was found.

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

case_fa12
---------

case_fa12 is the reduced-swing test case of the restoration deck and the swing bench, not a library cell. It is the full adder of "A low-power 12-transistor full adder built from six 2-transistor GDI multiplexers" (sections II to IV), built from six GDI cells of one NMOS and one PMOS each. Both gates of a cell take its select G, the PMOS source takes the input P and the NMOS source the input N, and the joined drains give G' · P + G · N. As in every etal cell, the NMOS bulks are on VSS and the PMOS bulks on VDD, so a cell that passes a 1 through its NMOS or a 0 through its PMOS loses a threshold. Every device is 0.42 µm wide with one finger. No output is restored, and the restoration deck must flag both.

Our copy of the paper lacks the block diagram (Fig. 4) and the per-cell logic table (Table II), so the connection below is reconstructed from the text. Table I gives XOR as four transistors, an inverter that makes B' and a cell with G = A, P = B and N = B', and XNOR likewise with P = B' and N = B. Two such gates, a sum cell and a carry cell make the six cells and twelve transistors that section III counts, so the XOR and the XNOR each keep their own inverter of B. With one inverter shared, five cells and ten transistors would remain.

Section IV states that every select is connected directly to an input signal. That cannot hold for a circuit built from Table I's gates. A search over every network of six GDI cells whose selects are all A, B or CI, run with a short script while the case was drawn and not kept in the repository, found 48 networks that give both S and CO, but none of them contains an inverter or a two-input XOR or XNOR, and each passes S through three devices in series. The sum cell is selected by CI, and the carry cell must be selected by the XOR output X, which is itself a pass-transistor level (design review R13). When X is low, A equals B, so either input can feed the carry cell's PMOS. A is used, because it reaches the carry cell on the poly track over the PMOS row.

::

   BN1 = not B          BN2 = not B
   X   = A ? BN1 : B    (A xor B)
   XN  = A ? B : BN2    (A xnor B)
   S   = CI ? XN : X
   CO  = X ? CI : A

.. table:: case_fa12 devices

   ======  ====  =====  ====  ======  ======
   device  type  drain  gate  source  W (µm)
   ======  ====  =====  ====  ======  ======
   XN1     nmos  BN1    B     VSS     0.42
   XP1     pmos  BN1    B     VDD     0.42
   XN2     nmos  BN2    B     VSS     0.42
   XP2     pmos  BN2    B     VDD     0.42
   XN3     nmos  X      A     BN1     0.42
   XP3     pmos  X      A     B       0.42
   XN4     nmos  XN     A     B       0.42
   XP4     pmos  XN     A     BN2     0.42
   XN5     nmos  S      CI    XN      0.42
   XP5     pmos  S      CI    X       0.42
   XN6     nmos  CO     X     CI      0.42
   XP6     pmos  CO     X     A       0.42
   ======  ====  =====  ====  ======  ======

Logic and threshold losses
~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives, for each input vector, the logic value of every node and the device that drives each output. An NMOS that passes a 1 stops near vdd − Vtn, with body effect because its bulk is on VSS, and a PMOS that passes a 0 stops near \|Vtp\|. A device whose gate is itself a degraded level stops one threshold further from the rail. X is degraded at A = 0, B = 0 (XP3 passes B = 0, so X is near \|Vtp\|) and at A = 1, B = 0 (XN3 passes BN1 = 1, so X is near vdd − Vtn). XN is degraded at A = 0, B = 1 and at A = 1, B = 1 in the same way. S and CO match S = A xor B xor CI and CO = majority(A, B, CI) in all eight vectors. The check was also run as a short script over the same switch-level model.

.. table:: case_fa12 logic and levels

   ==========  ===  ==  ==  ===========================  ==  ==========================================
   A B CI      X    XN  S   S from                       CO  CO from
   ==========  ===  ==  ==  ===========================  ==  ==========================================
   0 0 0       0    1   0   XP5 passes X, \|Vtp\|        0   XP6 with gate X at \|Vtp\|, 2 \|Vtp\|
   0 0 1       0    1   1   XN5 passes XN, vdd − Vtn     0   XP6 as above, against XN6 passing CI = 1
   0 1 0       1    0   1   XP5 passes X, full           0   XN6 passes CI = 0, full
   0 1 1       1    0   0   XN5 passes XN, \|Vtp\|       1   XN6 passes CI = 1, vdd − Vtn
   1 0 0       1    0   1   XP5 passes X, vdd − Vtn      0   XN6 passes CI = 0, against XP6 near its threshold
   1 0 1       1    0   0   XN5 passes XN, full          1   XN6 with gate X at vdd − Vtn, vdd − 2 Vtn
   1 1 0       0    1   0   XP5 passes X, \|Vtp\|        1   XP6 passes A = 1, full
   1 1 1       0    1   1   XN5 passes XN, vdd − Vtn     1   XP6 passes A = 1, full
   ==========  ===  ==  ==  ===========================  ==  ==========================================

S is full in two vectors and one threshold off in the other six. It never loses more, because its select is an input, so a degraded X or XN passes through unchanged. CO is full at 010, 110 and 111, loses one Vtn at 011, and loses two thresholds at 000 and 001 (low) and at 101 (high). At 001 XN6, held partly on by X near \|Vtp\|, pulls against XP6, and at 100 XN6 pulls against XP6, which X near vdd − Vtn holds near its threshold with its source on A = 1. CO also keeps its history. After 101 → 001 the source of XP6 falls to 0, but its gate only falls to \|Vtp\|. CO, near vdd − 2 Vtn, is then less than \|Vtp\| above that gate, so XP6 hardly conducts and CO keeps most of its 1. The hand check of design review R13 covers one Vtn on the high side. This reconstruction loses two on the high side as well, at 101. No two-device XOR avoids it, because X is high at 01 and at 10, and in one of them the select is 1 and the NMOS passes the 1.

Stick diagram
~~~~~~~~~~~~~

Read left to right, with gates in capitals and nodes in brackets, the NMOS row is::

   [X] A [BN1] B [VSS] B [BN2] | [B] A [XN] CI [S] | [CI] X [CO]

and the PMOS row, whose first strip lies one column further right, is::

   [BN1] B [VDD] B [BN2] A [XN] | [B] A [X] CI [S] | [A] X [CO]

The shift makes the two B inverters straight columns that share their rail node, and leaves XN3 alone in its column under a free stretch of the PMOS row and XP4 alone over the gap in the NMOS row. The second strip holds the XN and X cells' inputs and the sum cell. Its B node is one Metal1 column for XN4 and XP3, and its S node another. The sum cell's inputs, XN below and X above, are enclosed between these two columns, so XN leaves under the NMOS row and X over the PMOS row. The carry cell is a column of its own.

.. table:: Gate columns of case_fa12, with the node to the right of each column (N / P)

   ==========  ===========  ==========  =================================================
   x (µm)      devices      gate N / P  node to the right
   ==========  ===========  ==========  =================================================
   0.575       XN3          A / –       BN1 / – (X at 0.32 on the left)
   1.085       XN1, XP1     B / B       rail / rail (BN1 at 0.83 on the left)
   1.595       XN2, XP2     B / B       BN2 / BN2, end of NMOS strip 1
   2.105       XP4          – / A       – / XN, end of PMOS strip 1
   2.36, 2.80  gap                      XN column, X column
   3.635       XN4, XP3     A / A       XN / X (B at 3.38 on the left)
   4.145       XN5, XP5     CI / CI     S / S, end of strip 2
   5.185       XN6, XP6     X / X       CO / CO (CI / A at 4.93 on the left)
   ==========  ===========  ==========  =================================================

.. table:: Tracks of case_fa12

   ========  ======  ========  =========================================================
   track     y (µm)  layer     nets, with their x span in µm
   ========  ======  ========  =========================================================
   under     0.315   GatPoly   X 0.18 to 5.185
   bottom    0.52    Metal1    X 0.18 to 0.32, XN 2.36 to 3.89
   x cut     1.50    GatPoly   A 0.53 to 0.575, X contact at 2.80
   ci run    1.60    GatPoly   CI 4.145 to 4.79, contact at 4.79
   b run     2.00    GatPoly   B 1.085 to 3.24, contact at 3.24
   top       3.26    Metal1    X 2.80 to 3.89, A contact at 4.70
   over      3.465   GatPoly   A 0.53 to 4.70
   ========  ======  ========  =========================================================

X runs from XN3's node at the left end down to a contact at 0.18 µm and in poly under the NMOS row to the carry cell's gate column. The enclosed X node of the sum cell goes up to the top track, left to 2.80 µm, down through the gap in the PMOS row, where it crosses the B run in Metal1, and in poly from the x cut down to the under track. XN goes down from XP4's node at 2.36 µm as a full strap through the gap in the NMOS row and along the bottom track to the enclosed XN node. A rises from XN3's gate at 0.53 µm, beside the PMOS row, and runs over it in poly to XP4, XP3 (and so XN4) and a contact on the carry cell's A node. The B run joins both inverter gates in the channel and ends on the B column. CI runs in poly from its gate column under the S column to a contact on the carry cell's CI node. The S and CO columns are drawn at wire width rather than as full straps, so that this contact fits between them. Every pin is a Metal1 plate on which a Via1 fits: A 4.25 to 5.15 µm on the top track, B 3.30 to 3.80 µm at 1.30 to 1.51 µm, CI 4.66 to 5.18 µm at 1.45 to 1.71 µm, S 3.96 to 4.48 µm at 2.25 to 2.46 µm, and CO 4.66 to 5.67 µm at 2.00 to 2.21 µm. The template deck finds a Via1 on a Metal2 track for A and CO in 14 of 14 placements, for B in 10, S in 8 and CI in 6.

The cell is 12 sites wide (5.76 µm). Each row graph has six nets of odd degree (BN2, X, B, S, CO and CI below, BN1, B, XN, S, CO and A above), so each row needs three strips, and the floor by the rule of design review R15 is 3 × 0.30 + 6 × 0.51 + 2 × 0.21 = 4.38 µm, 10 sites. The two further sites go to the gaps that XN and X need to pass the rows. The inverters' rail node cuts both outer Metal1 tracks, so A and X can pass the first strips only in poly under and over the rows, and B's run must stay in the channel. X must then cross the B run in Metal1, which takes a gap of three columns in the PMOS row beside the column that carries XN down. No arrangement in 10 or 11 sites that routes was found, among the recipes tried and with a small grid router run while the case was drawn.

Output levels of case_fa12
~~~~~~~~~~~~~~~~~~~~~~~~~~

case_fa12 is outside the rows, so ``signoff extract`` does not serve it. ``python -m etal.pex case_fa12`` extracts it with klayout-pex 0.6.12 (its 2.5D engine, coupling capacitance only) into build/extracted/case_fa12.spice. klayout-pex's own comparison reports no match against the schematic, so etal.pex compares the extracted devices and nets with cells/case_fa12/case_fa12.spice through KLayout's netlist comparer and stops if they differ. ``make extract`` runs it, and installs klayout-pex into a Python 3.12 environment under build/kpex/ when it is missing.

The swing bench, described below, steps the extracted netlist through every ordered pair of input vectors at both corners.

.. table:: Levels of case_fa12 on its klayout-pex netlist, from ``$PYTHON_EXE benches/swing.py --cell case_fa12`` run on 2026-12-21

   ======  ===============  ==============  ===========  =============  ===========
   output  corner           highest 0 (mV)  after        lowest 1 (mV)  after
   ======  ===============  ==============  ===========  =============  ===========
   S       typ_1p20V_25C    484.8           010 → 000    733.2          101 → 111
   S       slow_1p08V_125C  499.5           010 → 011    579.6          000 → 100
   CO      typ_1p20V_25C    778.8           101 → 001    609.3          100 → 101
   CO      slow_1p08V_125C  711.1           101 → 001    486.4          100 → 101
   ======  ===============  ==============  ===========  =============  ===========

Over both corners, S separates by 80 mV (highest 0 499.5 mV and lowest 1 579.6 mV, both at slow_1p08V_125C). CO does not separate. Its highest 0, 778.8 mV at typ_1p20V_25C after 101 → 001, lies 292 mV above its lowest 1, 486.4 mV at slow_1p08V_125C after 100 → 101, and the two overlap at each corner alone as well. Both extremes of CO come from the history case described above, and the 0 is worse at the typical corner than at the slow one, as design review R13 found. No stated swing could pass signoff's logic check, so case_fa12 stays a test case outside [library], with these overlapping levels.

The levels were checked against the model's own thresholds with body effect. A device of 0.42 µm with its source at the level where it stops and its bulk on its rail has, at the typical and the slow corner, Vtn of 0.527 V and 0.530 V (an NMOS passing a 1 stops at 0.674 V and 0.550 V) and \|Vtp\| of 0.522 V and 0.511 V (a PMOS passing a 0 stops there), from the model's vth at the DC operating point. S, whose select is an input, loses 0.89 and 0.94 of one Vtn on its high side and sits at 0.93 and 0.98 of one \|Vtp\| on its low side. CO's low side, whose PMOS takes its gate from X, sits at 1.49 and 1.39 \|Vtp\|, more than one threshold and less than two. CO's high side is at 609.3 mV and 486.4 mV, a loss of 1.1 Vtn, less than the two that the device-level reading above suggests. Where within the 6 ns of a vector that level is reached was not analysed further. tests/test_swing.py holds S to within 25 % of one threshold on each side and CO's low side between 1.2 and 2 \|Vtp\|, at both corners.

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

Each cell is stepped through every input vector in binary order with 100 ps input edges, and every output is loaded with 300 fF, the largest load of the Liberty tables. Each vector is held for 50 ns and the outputs are sampled 10 ps before the next edge. The hold is 2.0 times the slowest settling to within 1 % of vdd seen over every vector of the four library cells (25.1 ns, etal_fa_1 at the slow corner, where S is passed from P through two PMOS in series). The other three cells settle within 5.3 ns. The expected value of each output is computed from the function in the cell's toml. An output passes when every high is within 10 % of vdd from vdd and every low within 10 % of vdd from 0.

.. table:: Output levels, from ``$PYTHON_EXE benches/levels.py`` run on 2026-12-21 with the 18-device etal_fa_1

   ===========  ===============  ======  ================  ================  ====
   cell         corner           output  lowest high (mV)  highest low (mV)  pass
   ===========  ===============  ======  ================  ================  ====
   etal_mux2_1  typ_1p20V_25C    X       1200.000          0.000             yes
   etal_mux2_1  slow_1p08V_125C  X       1080.000          0.001             yes
   etal_fa_1    typ_1p20V_25C    CO      1200.000          0.000             yes
   etal_fa_1    typ_1p20V_25C    S       1199.999          0.000             yes
   etal_fa_1    slow_1p08V_125C  CO      1079.999          0.001             yes
   etal_fa_1    slow_1p08V_125C  S       1079.979          0.003             yes
   etal_fai_1   typ_1p20V_25C    CO      1200.000          0.000             yes
   etal_fai_1   typ_1p20V_25C    S       1200.000          0.000             yes
   etal_fai_1   slow_1p08V_125C  CO      1080.000          0.001             yes
   etal_fai_1   slow_1p08V_125C  S       1080.000          0.001             yes
   etal_fam_1   typ_1p20V_25C    CO      1200.000          0.000             yes
   etal_fam_1   typ_1p20V_25C    S       1200.000          0.000             yes
   etal_fam_1   slow_1p08V_125C  CO      1080.000          0.001             yes
   etal_fam_1   slow_1p08V_125C  S       1080.000          0.001             yes
   ===========  ===============  ======  ================  ================  ====

The same run prints case_fa12's levels as reported, because its metadata lists both outputs under reduced_swing, the outputs that the level and swing benches report and do not judge. Its levels on the extracted netlist are given above. etal_fa_1's outputs are marked as not restored for the restoration deck and are judged here like every other library output.

Every sampled level of the library cells is within 21 µV of its rail at both corners.

Swing on extracted netlists
---------------------------

``$PYTHON_EXE benches/swing.py`` simulates each cell's netlist with its wiring capacitance, as ``signoff extract`` writes it for a row cell (build/extracted/NAME.spice), at typ_1p20V_25C and slow_1p08V_125C. The inputs step through a sequence in which every input vector follows every other one exactly once (an Euler circuit of the complete directed graph of the vectors, 57 vectors for three inputs), each held for 6 ns, signoff's step for a cell without Liberty, with 100 ps edges. Every output is sampled 10 ps before the next edge. CO drives the carry input of a second copy of the cell whose other inputs follow the same sources, as in a ripple chain, and every other output drives 5 fF.

For each output and corner the bench prints the lowest level where a 1 is expected and the highest where a 0 is, each with the transition that left it, and then the envelope over both corners. An output passes when every 1 is within 10 % of vdd of VDD and every 0 within 10 % of vdd of VSS, the margin of signoff's logic check. The outputs that the metadata lists under reduced_swing are reported, never judged. The bench exits 0, 1 when a judged output misses its rails, and 2 when a netlist or metadata file is missing or ngspice fails. ``make`` runs it on every cell in every CI run.

Every output of the four library cells reaches its rails within 0.1 mV at both corners on the extracted netlists (``$PYTHON_EXE benches/swing.py``, run by ``make views`` on 2026-12-21 with the 18-device etal_fa_1).

Carry ripple
------------

When a full adder passes CI to CO through a channel, the carry chain of a ripple adder becomes a single RC ladder driven from the chain input. Its delay then grows faster than the sum of single-cell arcs, each of which was measured with a lumped load. etal_fa_1 passes its carry through one transmission gate per bit. The chain was simulated at typ_1p20V_25C for etal_fa_1, for peg_fa18 (tests/cases/peg_fa18.spice, the same circuit with 0.50 µm NMOS and 0.75 µm PMOS devices) and for etal_fam_1, whose carry is driven by an inverter in every bit.

Eight cells are chained with every bit propagating (A = 1, B = 0). CI of bit 0 is stepped with a 100 ps ramp, CO of bit 7 is loaded with 10 fF and the S outputs are open. Each edge is held for 10 ns, after which the slowest chain end (etal_fa_1, rising) is within 0.1 mV of its rail. The chain delay runs from CI of bit 0 to CO of bit 7 at 50 % of vdd. The CI capacitance is the charge drawn by the CI pin of a lone cell with open outputs over one edge, divided by vdd.

For the single-cell arcs, one lone cell per bit and edge is driven by an ideal ramp with the 20-80 % slew seen at CI of the same bit in the chain. It is loaded with one CI capacitance, or with 10 fF for bit 7 as in the chain. The ratio is the chain delay divided by the sum of the eight single-cell delays. The last column gives the range of the chain delay divided by eight times one cell's delay, over bits 0 to 6.

.. table:: Carry ripple, 8 bits, typ_1p20V_25C, from ``$PYTHON_EXE benches/ripple.py`` run on 2026-12-21

   ==========  ====  =============  ==============  ====================  =====  ============
   cell        edge  CI cap (fF)    chain (ps)      sum of cells (ps)     ratio  8 x one cell
   ==========  ====  =============  ==============  ====================  =====  ============
   etal_fa_1   rise  5.01           1547.0          977.8                 1.58   1.42 to 4.19
   etal_fa_1   fall  5.01           1035.2          890.9                 1.16   0.95 to 2.59
   peg_fa18    rise  7.27           1263.5          882.7                 1.43   1.21 to 3.41
   peg_fa18    fall  7.27           1047.4          851.7                 1.23   1.01 to 2.62
   etal_fam_1  rise  4.31           997.5           989.9                 1.01   0.97 to 1.04
   etal_fam_1  fall  4.27           1559.0          1587.9                0.98   0.99 to 1.00
   ==========  ====  =============  ==============  ====================  =====  ============

In etal_fa_1 the CI slew grows from 60 ps at bit 0 to 1976 ps (rising) and 868 ps (falling) at bit 7, and the single-cell delay grows with it from 46 ps at bit 0 to 136 ps at bit 6 (rising). Even with each bit given its own in-chain slew, the chain delay is 1.58 times (rising) and 1.16 times (falling) the sum of its arcs. With one cell's delay taken eight times the ratio depends on the slew chosen and reaches 4.19 only with the 60 ps slew of the chain input. A timing flow that propagates slews through single-cell tables starts from the 60 ps input slew and sees none of the slew growth caused by the downstream ladder. Because the single-cell delay rises with slew, its ratio can be expected between 1.58 and 4.19 when rising. This range is inferred and was not simulated.

The wider devices of peg_fa18 make its rising chain 18 % faster than that of etal_fa_1 (1264 ps against 1547 ps), while its falling chains are within 1 %. In etal_fam_1 the CI slew is the same in bits 1 to 7 (38 ps rising, 57 ps falling) and the arcs add up to the chain delay within 2 %.
