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
run the kit's DRC five times, and ``signoff run`` 49 s. The table below is of that run.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - Install (nothing was missing)
     - 0
   * - Build: cargo downloads and compiles the crates, then ``elemure build``
     - 14
   * - ``make test``: 111 unit tests, ``make rules`` on three layouts, and 27 script tests with 4
       listed misses, among them the kit's KLayout LVS on three cells, the fg bench at tt and
       ff_hot in fg_drift, 122 cases of the LU.b and wide-metal scripts with five kit DRC runs,
       54 cases of the ring check and the study's short case
     - 143
   * - ``signoff run signoff/rmsdc.toml``
     - 49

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
     - 6.0
     - The kit's KLayout deck on fgmos2, fgmos3 and hvdevices
   * - lvs
     - 0.6
     - Magic extraction and Netgen on the three cells
   * - pex
     - 0.6
     - Capacitance extraction of the three cells
   * - lef
     - 0.1
     - The three LEF abstracts
   * - spec
     - 32.6
     - Three runs of the fg bench, one per corner, on the extracted netlists. The bench now runs
       2.15 ms with a 10 us largest step and 12 cell instances, against 3.3 s for the earlier
       104 ms bench with a 100 us step
   * - rebuilt
     - 0.1
     - Committed views against the rebuilt ones
   * - goals
     - 0
     - Nothing to judge yet (no goal has a bound)
   * - faults
     - 15.2
     - The fault guard_ring_deleted: a copy of the project, the patch, ``make views`` and
       ``make rules``

``elemure build`` itself, which writes every view of the three cells, took 10 to 20 ms in three
runs of the debug build, measured with ``/usr/bin/time``.

Planned runs
------------

The converter adds the runs that "Elemure architecture, CI time" counts: 15 rms runs, 18 dc runs,
80 Monte Carlo runs and 15 runs under the halved-capacitor fault for rmsdc, and 6 chain runs for
emgmon. None of them exists yet, so this count holds only the fg bench's three runs.
