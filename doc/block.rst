Routed block
============

blocks/adders holds a structural Verilog top, its SDC and an OpenROAD-flow-scripts config.mk on the ihp-sg13g2 platform. The top registers its inputs and outputs in sg13g2_dfrbpq_1 flip-flops and holds three 8-bit ripple-carry adders on the same registered operands, one of etal_fa_1, one of etal_fam_1 and one of etal_fai_1, each with its own registered sum and carry out. In the etal_fai_1 chain each bit takes its carry through a kit sg13g2_inv_1, because etal_fai_1 wants it inverted. The top sum bit and carry out of the etal_fa_1 chain go to an etal_mux2_1. Every row cell of signoff/etal.toml is instantiated, which tests/test_block.py checks.

The flow reads the project's LEF, typical Liberty and GDS from build/ as additional views. config.mk stops the flow with a message when one of them is missing, so that the flow can never fall back to the kit's cells alone. ``make block`` runs the flow in build/block/ and then ``python -m etal.block``, which reads the flow's figures and measures two of them a second way. In ``make test`` the block starts after the typical Liberty is written and runs beside the slow corner's characterisation.

.. table:: Flow settings

   =================  ==========================================
   setting            value
   =================  ==========================================
   clock period       3.0 ns, 0.1 ns uncertainty
   port delays        0.6 ns, inputs driven by sg13g2_buf_1, outputs loaded with 10 fF
   die, core          150 x 150 um, core 20 um inside
   placement density  0.5
   fill cells         sg13g2_fill_1 and sg13g2_fill_2 (decap cells break M1.b)
   seed               OR_SEED = 1
   =================  ==========================================

.. table:: Figures of the routed block, from ``make block`` run by ``make views`` on 2026-12-21 (8 cores) with the 18-device etal_fa_1

   ======================  ===========  ==================================================
   figure                  value        second measure
   ======================  ===========  ==================================================
   placed cells            143          143 instances in 6_final.v
   cell area               3565.3 um²   3565.3 um², the LEF areas of the cells of 6_final.v
   core area               11583.1 um²  the configured 110 x 110 um core less row rounding
   routed wire length      4324 um      4473 um, Metal2 to Metal4 area of 6_final.gds over the 0.2 um wire width
   ======================  ===========  ==================================================

The cell area leaves out the fill cells. The second measure of the wire length leaves out Metal1, which also holds the rails and the cells' own wiring, and Metal5, which holds the power grid, so it is only an estimate. tests/test_block.py holds it within 30 % of the router's figure and the cell area within 1 %.

Before the etal_fai_1 chain was added, with the cells before the dense redraw (etal_fa_1 in 25 sites, etal_mux2_1 in 10), the block had a cell area of 2943.0 um², and after the redraw 2855.9 um². The etal cells shrank by 88.9 um² in that step (eight etal_fa_1 by 10.89 um² each and one etal_mux2_1 by 1.81 um²), and the kit cells that the flow placed grew by 1.8 um². With the 18-device etal_fa_1, 14 sites wide against 19, the cell area fell from 3645.1 um² to 3565.3 um², 72.6 um² of it in the eight etal_fa_1, and the flow placed one kit cell fewer.

The flow's final report gives a worst setup slack of 0.66 ns at the 3.0 ns clock with the typical Liberty, the only one it reads. At slow_1p08V_125C the block fails the 3.0 ns clock, on the etal_fam_1 chain and the mux output, as a transistor-level run of the block with the 22-device etal_fa_1 showed (kit flip-flops, inputs through sg13g2_buf_1 and no wiring). That run is not kept in the repository. The 18-device etal_fa_1 has not been simulated in the block at that corner. Its 8-bit carry chain alone takes 2.61 ns rising there (``$PYTHON_EXE benches/ripple.py --corner slow_1p08V_125C`` on 2026-12-21), more than the 2.46 ns of the falling etal_fam_1 chain, so its chain can be expected to fail as well. The flow times the etal_fa_1 chain from single-cell tables, which understate a carry passed through a transmission gate in every bit (carry ripple in doc/circuits.rst), so the slack of that chain is optimistic.

signoff's routed check on the block's 6_final.odb and 6_final.gds passes in the CI run of doc/budget.rst.
