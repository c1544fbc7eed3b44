Run time
========

Every ``make test`` prints the time of each stage, and ``.ci/run`` prints the time of its package installs before it. CI must end within 60 minutes on a 2-core machine, so every change that adds a cell records one ``taskset -c 0,1 make test`` on a fresh clone here.

Two cores
---------

.. table:: ``taskset -c 0,1 make test`` on a fresh clone

   ==========  ============================  ===========  ============
   date        cells                         time         verdict
   ==========  ============================  ===========  ============
   2026-12-20  etal_mux2_1, etal_fa_1        28 min 36 s  SIGNOFF PASS
   2026-12-21  etal_mux2_1, etal_fa_1        6 min 31 s   SIGNOFF PASS
   2026-12-21  as above, with etal_fam_1     9 min 47 s   SIGNOFF PASS
   2026-12-21  as above, with etal_fai_1     16 min 54 s  SIGNOFF PASS
   2026-12-21  as above, etal_fa_1 of 18     36 min 19 s  SIGNOFF PASS
               devices
   ==========  ============================  ===========  ============

The first run shared the machine with a CI run and other jobs during part of it, so its figure is an upper bound. It preceded the shorter characterisation runs. During the second nothing else ran on cores 0 and 1. The third ran beside a CI run pinned to cores 2 to 7 and beside a layout job that was not pinned, so it too is an upper bound. It ended with arcs 231 of 231. The fourth, with etal_fai_1 and the test case case_fa12, ran beside a CI run pinned to cores 2 to 7 and two layout jobs that were not pinned, at a load average of 8 on 8 cores, so it is an upper bound too. It ended with arcs 321 of 321 and all ten faults caught. The fifth, with etal_fa_1 as the 18-device cell and every arc probed in characterisation, ran on a slower machine than the others (the same characterisation code took 2.5 times the core-seconds there), beside a CI run pinned to cores 2 to 7 for its first 19 minutes, so it too is an upper bound. It ended with arcs 411 of 411 and all ten faults caught. Its characterisation stages take most of the rise, because etal_fa_1's weakest arcs (15.1 kΩ and 23.8 kΩ) set long stops for all its runs.

.. table:: Stage times on 2 cores

   ============  ============  ============  ============  ============  ==============================================================
   stage         two cells     three cells   four cells    18 devices    contents
   ============  ============  ============  ============  ============  ==============================================================
   install       0.2 s         0.2 s         0.5 s         0.4 s         pytest check in ``make test``
   rules         0.5 s         0.4 s         0.8 s         0.5 s         ``python -m etal.rules`` over the 84 kit cells
   cells         0.8 s         0.6 s         1.3 s         1.3 s         one Magic run for the devices, the cell layouts
   views         0.2 s         0.2 s         0.5 s         0.4 s         ``python -m etal.views.lef``
   characterise  89.5 s        182.4 s       346.0 s       652.9 s       extraction and the typical corner's characterisation
   block+slow    157.3 s       244.0 s       335.4 s       845.1 s       the routed block beside the slow corner's characterisation
   verilog       0.1 s         0.1 s         0.1 s         0.2 s         ``python -m etal.views.verilog``
   decks         7.6 s         12.5 s        54.3 s        146.5 s       the decks, ``make access`` and the swing bench
   tests         78.9 s        85.7 s        147.7 s       392.9 s       pytest
   signoff       56.3 s        60.3 s        126.3 s       137.8 s       ``signoff run signoff/etal.toml`` with its faults
   total         391.4 s       586.4 s       1013.0 s      2178.0 s
   ============  ============  ============  ============  ============  ==============================================================

CI
--

The figures below are from ``env HOME=<empty folder> CI=true bash .ci/run`` on fresh clones. The first, third and fourth ran on all 8 cores of the machine, the second, fifth and sixth pinned to 6 of them (``taskset -c 2-7``) beside a two-core run above. The third ran after the dense redraw of etal_mux2_1 and etal_fa_1, the fourth with the restoration deck, the swing bench and case_fa12, the fifth with etal_fai_1, and the sixth with etal_fa_1 as the 18-device cell, on the slower machine of the fifth two-core run. The fourth and fifth shared the machine with layout jobs that were not pinned, so their times are upper bounds. All ended in SIGNOFF PASS, with 323, 336, 361, 455, 463 and 498 tests passed and 2 expected failures each. A run of the sixth's commit but for its documents, on all 8 cores, took 980 s.

.. table:: Stage times of CI runs

   ============  ==============  ===================  ==================  ==================  ==================  ==================
   stage         two cells, 8    three cells, 6       redrawn, 8          restoration, 8      etal_fai_1, 6       18 devices, 6
   ============  ==============  ===================  ==================  ==================  ==================  ==================
   apt and pip   4 s             3 s                  3 s                 5 s                 8 s                 5 s
   install       0.2 s           0.2 s                0.2 s               0.3 s               0.3 s               0.3 s
   rules         0.4 s           0.4 s                0.3 s               0.7 s               0.7 s               0.5 s
   cells         0.7 s           0.7 s                0.6 s               1.0 s               1.5 s               1.0 s
   views         0.2 s           0.3 s                0.2 s               0.4 s               0.4 s               0.3 s
   characterise  26.0 s          59.7 s               45.0 s              111.2 s             187.4 s             270.3 s
   block+slow    80.1 s          123.3 s              99.5 s              108.5 s             145.9 s             339.4 s
   verilog       0.1 s           0.1 s                0.1 s               0.1 s               0.1 s               0.2 s
   decks         7.3 s           13.6 s               12.2 s              28.2 s              46.8 s              85.7 s
   tests         73.8 s          86.6 s               74.1 s              159.2 s             138.9 s             352.7 s
   signoff       24.0 s          25.3 s               24.9 s              61.9 s              51.6 s              85.6 s
   total         212.8 s         310.4 s              257.1 s             471.7 s             573.6 s             1136.0 s
   whole script  217 s           314 s                260 s               477 s               582 s               1142 s
   ============  ==============  ===================  ==================  ==================  ==================  ==================

The characterise stages of the fourth and fifth runs include the installation of klayout-pex into build/kpex/ (about 25 s) and the extraction of case_fa12, and their decks stages the restoration deck and the swing bench.

The core-minutes of characterisation are given in doc/characterisation.rst.
