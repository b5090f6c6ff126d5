CI time count
=============

This page records what a whole CI run costs, so that each change that adds runs can be weighed
against the 60 minutes that CI may take. Renew it from ``build/signoff/rmsdc/report.json`` when
a change adds benches, corners or cells.

First full run
--------------

The first full run of ``.ci/run`` was made on a clean clone of commit 11672c4 (the two
floating-gate cells and the fg bench) with an empty HOME, on this machine's 8 cores. It took 21 s
from start to the printed pending list. A clean clone of commit d51fc05, which added the test cell
hvdevices and the kit's KLayout LVS in the script tests, took 34 s. The run below, on a clean clone
of commit 8cfe944 made beside the shared lock, took 76 s. It adds the structural lint and its
cases, the fg bench's release, leakage and capacitance instances, and the script tests fg_measure
and fg_drift, which runs the fg bench twice more through ``signoff sim``. A clean clone of
commit cb3b4ab, which adds the signal-path study's script tests, took 104 s: build 12 s,
``make test`` 66 s with 22 script tests, of which the study's short case, the rms bench at 10 nA
and tt, took 35.5 s, and ``signoff run`` 26 s. The study's own sweeps run under ``make study``,
outside CI. A clean clone of commit 93f5e8e, which adds the cell hierarchy, the guard rings, the
own layout rules and the deleted-ring fault, took 206 s: build 14 s, ``make test`` 143 s with 111
unit tests, ``make rules`` on three layouts and 27 script tests, of which the rule scripts' tests
run the kit's DRC five times, and ``signoff run`` 49 s.

A clean clone of commit 688dc2e, which adds the matched primitives and their four cells, the mirror
bench with 40-sample Monte Carlo rows, the release bench and the comparison of the sigmas with the
kit's mismatch parameters, took 393 s on the same 8 cores: build 15 s, ``make test`` 233 s with
126 unit tests and 30 script tests, and ``signoff run`` 145 s. The table below is of that run.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - Install (nothing was missing)
     - 0
   * - Build: cargo downloads and compiles the crates, then ``elemure build``
     - 15
   * - ``make test``: 126 unit tests, ``make rules`` on seven layouts, and 30 script tests with 4
       listed misses, among them the kit's KLayout LVS on seven cells, the fg bench at tt and
       ff_hot in fg_drift, the mirror bench's 40 Monte Carlo samples in ``tests/matching.py``,
       the rule scripts' cases with five kit DRC runs, and the study's short case
     - 233
   * - ``signoff run signoff/rmsdc.toml``
     - 145

The sign-off steps, from the ``seconds`` of each check in report.json of that run:

.. list-table::
   :header-rows: 1

   * - Check
     - Time (s)
     - What it ran
   * - lock
     - 0.0
     - Nothing in a clone without the shared lock beside it; otherwise the project's copies of
       the locked files against the shared lock
   * - drc
     - 8.9
     - The kit's KLayout deck on the seven cells
   * - lvs
     - 1.9
     - Magic extraction and Netgen on the seven cells
   * - pex
     - 1.9
     - Capacitance extraction of the seven cells
   * - lef
     - 0.7
     - The seven LEF abstracts
   * - spec
     - 114.6
     - Three runs of the fg bench, nine nominal runs of the mirror bench (three corners and
       three currents), its 40 Monte Carlo samples at tt and 1 nA, and three runs of the release
       bench
   * - rebuilt
     - 0.5
     - Committed views against the rebuilt ones
   * - goals
     - 0
     - Nothing to judge yet (no goal has a bound)
   * - faults
     - 29.8
     - The fault guard_ring_deleted: a copy of the project, the patch, ``make views`` and
       ``make rules``

These are wall times on 8 cores, where signoff and ``tests/matching.py`` spread their ngspice
runs over the cores. The processor time of the same steps was measured with ``time`` on the tree
of commit 052827d, which held the same benches: 664 s for ``make test`` and 905 s for
``make signoff``. Spread evenly over 2 cores, that is about 13 minutes for the two, a figure
scaled and not measured on 2 cores. Most of it is the mirror bench's 40 samples, which run twice,
once in ``tests/matching.py`` and once in ``signoff run``, at about 5 s each.

``elemure build`` itself, which writes every view of the three cells, took 10 to 20 ms in three
runs of the debug build, measured with ``/usr/bin/time``.

Planned runs
------------

The converter adds the runs that "Elemure architecture, CI time" counts: 15 rms runs, 18 dc runs,
80 Monte Carlo runs and 15 runs under the halved-capacitor fault for rmsdc, and 6 chain runs for
emgmon. None of them exists yet, so this count holds only the fg bench's three runs.
