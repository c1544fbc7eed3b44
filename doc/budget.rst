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
