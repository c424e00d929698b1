Time of the CI run
==================

The CI run ``.ci/run`` of commit ceccf1f on 2026-12-25, in a clean clone with an empty HOME on this machine's 8
cores, took 18.3 minutes of wall time (1100 s), against an aim of 30 minutes. The build, the drawing of the row and
the Python tests took under a minute. ``signoff run signoff/match_core.toml`` (DRC, LVS, extraction, the row bench
at five corners and two planted faults) took 45 s and ended SIGNOFF PASS. ``signoff run signoff/hub_match.toml``
took 17.5 minutes and ended SIGNOFF OPEN, with every failing row in the pending list.

Wall time of each ngspice run, from the times its run folder's deck and log were written, so it includes waiting
for a core while other runs held all eight:

.. list-table::
   :header-rows: 1

   * - Bench
     - One run
     - Runs
     - Sum
   * - macro
     - 636 to 654 s
     - 5 corners
     - 3235 s
   * - mismatch
     - 92 to 114 s
     - 30 samples at slow
     - 3155 s
   * - search
     - 168 to 176 s
     - 5 corners
     - 860 s
   * - wakeup
     - 133 to 161 s
     - 5 corners
     - 739 s
   * - row (match_core)
     - 32 to 33 s
     - 5 corners
     - 161 s
   * - cell_leakage
     - under 1 s
     - fast at 85 C
     - under 1 s

The macro bench is the longest single run, so it sets the wall time of the hub_match run. Both planted circuit
and layout faults are caught by LVS of the drawn row, so they cost seconds. The latch offset and the crossing runs
are make targets outside CI.
