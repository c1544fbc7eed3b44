Run time
========

Every ``make test`` prints the time of each stage, and ``.ci/run`` prints the time of its package installs before it. The figures below are from ``.ci/run`` on a fresh clone, with HOME pointing at an empty folder, on an 8-core machine, on 2026-12-20, at the state where both cells are drawn and before characterisation.

.. table:: Stage times of one CI run, 8 cores

   ============  ======  =====================================================
   stage         time    contents
   ============  ======  =====================================================
   apt and pip   5 s     ``apt-get install make patch`` and pytest into $PYTHON_EXE
   install       0.4 s   pytest check in ``make test``
   rules         0.7 s   ``python -m etal.rules`` over the 84 kit cells
   cells         1.1 s   one Magic run for the devices, both cell layouts
   views         0.3 s   ``python -m etal.views.lef``
   tests         33.2 s  pytest, 135 tests, with the level and ripple benches
   signoff       16.8 s  ``signoff run signoff/etal.toml`` with its fault
   total         58 s    wall clock of ``.ci/run``
   ============  ======  =====================================================

The characterisation budget of the design review (at most 40 core-minutes at release 0.2) is measured once the Liberty is built.
