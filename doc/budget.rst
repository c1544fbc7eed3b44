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
   ==========  ============================  ===========  ============

The first run shared the machine with a CI run and other jobs during part of it, so its figure is an upper bound. It preceded the shorter characterisation runs. During the second nothing else ran on cores 0 and 1. The third ran beside a CI run pinned to cores 2 to 7 and beside a layout job that was not pinned, so it too is an upper bound. It ended with arcs 231 of 231.

.. table:: Stage times on 2 cores

   ============  ============  ============  ==============================================================
   stage         two cells     three cells   contents
   ============  ============  ============  ==============================================================
   install       0.2 s         0.2 s         pytest check in ``make test``
   rules         0.5 s         0.4 s         ``python -m etal.rules`` over the 84 kit cells
   cells         0.8 s         0.6 s         one Magic run for the devices, the cell layouts
   views         0.2 s         0.2 s         ``python -m etal.views.lef``
   characterise  89.5 s        182.4 s       ``signoff extract`` and the typical corner's characterisation
   block+slow    157.3 s       244.0 s       the routed block beside the slow corner's characterisation
   verilog       0.1 s         0.1 s         ``python -m etal.views.verilog``
   decks         7.6 s         12.5 s        template, bulk and diffusion-input decks and ``make access``
   tests         78.9 s        85.7 s        pytest
   signoff       56.3 s        60.3 s        ``signoff run signoff/etal.toml`` with its seven faults
   total         391.4 s       586.4 s
   ============  ============  ============  ==============================================================

CI
--

The figures below are from ``env HOME=<empty folder> CI=true bash .ci/run`` on fresh clones. The first, third and fourth ran on all 8 cores of the machine, the second pinned to 6 of them (``taskset -c 2-7``) beside the third two-core run above. The third ran after the dense redraw of etal_mux2_1 and etal_fa_1, the fourth with the restoration deck, the swing bench and case_fa12, and beside a layout job that was not pinned, so its times are upper bounds. All ended in SIGNOFF PASS, with 323, 336, 361 and 455 tests passed and 2 expected failures each.

.. table:: Stage times of CI runs

   ============  ==============  ===================  ==================  ==================
   stage         two cells, 8    three cells, 6       redrawn, 8          restoration, 8
   ============  ==============  ===================  ==================  ==================
   apt and pip   4 s             3 s                  3 s                 5 s
   install       0.2 s           0.2 s                0.2 s               0.3 s
   rules         0.4 s           0.4 s                0.3 s               0.7 s
   cells         0.7 s           0.7 s                0.6 s               1.0 s
   views         0.2 s           0.3 s                0.2 s               0.4 s
   characterise  26.0 s          59.7 s               45.0 s              111.2 s
   block+slow    80.1 s          123.3 s              99.5 s              108.5 s
   verilog       0.1 s           0.1 s                0.1 s               0.1 s
   decks         7.3 s           13.6 s               12.2 s              28.2 s
   tests         73.8 s          86.6 s               74.1 s              159.2 s
   signoff       24.0 s          25.3 s               24.9 s              61.9 s
   total         212.8 s         310.4 s              257.1 s             471.7 s
   whole script  217 s           314 s                260 s               477 s
   ============  ==============  ===================  ==================  ==================

The characterise stage of the fourth run includes the installation of klayout-pex into build/kpex/ (about 25 s) and the extraction of case_fa12, and its decks stage the restoration deck and the swing bench.

The core-minutes of characterisation are given in doc/characterisation.rst.
