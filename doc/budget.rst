Run time
========

Every ``make test`` prints the time of each stage, and ``.ci/run`` prints the time of its package installs before it. The figures below are from ``.ci/run`` on a fresh clone, with HOME pointing at an empty folder, on an 8-core machine, on 2026-12-20, with etal_mux2_1 and etal_fa_1 drawn and characterised.

.. table:: Stage times of one CI run, 8 cores

   ============  =======  =====================================================
   stage         time     contents
   ============  =======  =====================================================
   apt and pip   9 s      ``apt-get install make patch`` and pytest into $PYTHON_EXE
   install       0.5 s    pytest check in ``make test``
   rules         0.9 s    ``python -m etal.rules`` over the 84 kit cells
   cells         1.4 s    one Magic run for the devices, both cell layouts
   views         0.5 s    ``python -m etal.views.lef``
   characterise  494.3 s  ``signoff extract`` and ``python -m etal.characterise``, 100 ngspice runs
   verilog       0.2 s    ``python -m etal.views.verilog``
   tests         56.0 s   pytest, 153 tests and 2 expected failures, with the level and ripple benches
   signoff       39.5 s   ``signoff run signoff/etal.toml`` with its fault
   total         602 s    wall clock of ``.ci/run``
   ============  =======  =====================================================

Characterisation dominates the run, as the plan expected. Its core-minutes are given in doc/characterisation.rst. A run on 2 cores (``taskset -c 0,1 make test``) has not been timed yet.
