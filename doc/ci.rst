Time of the CI run
==================

The CI run ``.ci/run`` of commit 8d7a25e on 2026-12-25, in a clean clone with an empty HOME on this machine's 8
cores, took 21.2 minutes of wall time (1271 s), against an aim of 30 minutes. Its verdict was SIGNOFF OPEN, with
every failing row in the pending list.

CPU time of each ngspice run, read from the process table once a second during that run (so a run under a second
is not seen, and the figure code after each run is left out):

.. list-table::
   :header-rows: 1

   * - Bench
     - One corner
     - Whole sign-off
   * - macro
     - 813 s at tt
     - 3757 s over five corners
   * - search
     - 160 s at tt
     - 778 s over five corners
   * - wakeup
     - 143 s at tt
     - 730 s over five corners
   * - mismatch
     - 62 to 104 s a sample (it runs at slow only)
     - 2287 s over 30 samples
   * - cell_leakage
     - 1.1 s of wall time for the whole ``signoff sim`` at tt and 85 C, timed on its own after the CI run
     - not seen in the CI run, which runs it once, at fast and 85 C
   * - the planted fault (search bench, patched copy)
     - 121 s at tt
     - 635 s over five corners

The macro bench at tt is the longest single run, so it sets the wall time of the benches; the planted fault runs
after them.
