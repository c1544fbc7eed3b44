Run time
========

Every ``make test`` prints the time of each stage, and ``.ci/run`` prints the time of its package installs before it. CI must end within 60 minutes on a 2-core machine, so every change that adds a cell records one ``taskset -c 0,1 make test`` on a fresh clone here.

Two cores
---------

``taskset -c 0,1 make test`` on a fresh clone took 6 min 31 s on 2026-12-21 with etal_mux2_1 and etal_fa_1, and ended in SIGNOFF PASS with arcs 142 of 142. Nothing else ran on cores 0 and 1 during the run. The figure before the characterisation runs were shortened, 28 min 36 s on 2026-12-20, was an upper bound, because a CI run and other jobs shared the machine during part of it.

.. table:: Stage times on 2 cores, 2026-12-21

   ============  =======  ==============================================================
   stage         time     contents
   ============  =======  ==============================================================
   install       0.2 s    pytest check in ``make test``
   rules         0.5 s    ``python -m etal.rules`` over the 84 kit cells
   cells         0.8 s    one Magic run for the devices, both cell layouts
   views         0.2 s    ``python -m etal.views.lef``
   characterise  89.5 s   ``signoff extract`` and the typical corner's characterisation
   block+slow    157.3 s  the routed block beside the slow corner's characterisation
   verilog       0.1 s    ``python -m etal.views.verilog``
   decks         7.6 s    template, bulk and diffusion-input decks and ``make access``
   tests         78.9 s   pytest
   signoff       56.3 s   ``signoff run signoff/etal.toml`` with its seven faults
   total         391.4 s
   ============  =======  ==============================================================

Eight cores
-----------

The figures below are from ``env HOME=<empty folder> CI=true bash .ci/run`` on a fresh clone, on an 8-core machine, on 2026-12-21, with the same two cells. It ended in SIGNOFF PASS, pytest gave 323 passed and 2 expected failures, and the whole script took 217 s.

.. table:: Stage times of one CI run, 8 cores, 2026-12-21

   ============  =======
   stage         time
   ============  =======
   apt and pip   4 s
   install       0.2 s
   rules         0.4 s
   cells         0.7 s
   views         0.2 s
   characterise  26.0 s
   block+slow    80.1 s
   verilog       0.1 s
   decks         7.3 s
   tests         73.8 s
   signoff       24.0 s
   total         212.8 s
   ============  =======

The core-minutes of characterisation are given in doc/characterisation.rst.
