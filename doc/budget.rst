Run time
========

Every ``make test`` prints the time of each stage, and ``.ci/run`` prints the time of its package installs before it. The figures below are from ``.ci/run`` on a fresh clone, with HOME pointing at an empty folder, on an 8-core machine, on 2026-12-20, with etal_mux2_1 and etal_fa_1 drawn and characterised, the block routed and the three release 0.1 decks in place.

.. table:: Stage times of one CI run, 8 cores

   ============  =======  ==============================================================
   stage         time     contents
   ============  =======  ==============================================================
   apt and pip   9 s      ``apt-get install make patch`` and pytest into $PYTHON_EXE
   install       0.5 s    pytest check in ``make test``
   rules         0.6 s    ``python -m etal.rules`` over the 84 kit cells
   cells         1.2 s    one Magic run for the devices, both cell layouts
   views         0.3 s    ``python -m etal.views.lef``
   characterise  244.4 s  ``signoff extract`` and the typical corner's characterisation
   block+slow    328.6 s  the routed block beside the slow corner's characterisation
   verilog       0.2 s    ``python -m etal.views.verilog``
   decks         18.3 s   template, bulk and diffusion-input decks and ``make access``
   tests         150.0 s  pytest, 314 tests and 2 expected failures
   signoff       80.6 s   ``signoff run signoff/etal.toml`` with its seven faults
   total         834 s    wall clock of ``.ci/run``, 43.8 core-minutes of user time
   ============  =======  ==============================================================

Characterisation and the block take two thirds of the run. The core-minutes of characterisation are given in doc/characterisation.rst.

On two cores, ``taskset -c 0,1 make test`` on a fresh clone (no package installs) took 28 min 36 s on 2026-12-20 and ended in SIGNOFF PASS. Part of it ran while a CI run and other jobs shared the machine, so the figure is an upper bound.

.. table:: Stage times on 2 cores

   ============  =======
   stage         time
   ============  =======
   characterise  927.7 s
   block+slow    530.8 s
   decks         10.4 s
   tests         126.3 s
   signoff       116.1 s
   others        3.5 s
   total         1714.8 s
   ============  =======
