Time of the CI run
==================

The CI run ``.ci/run`` of commit 9dfeee9 on 2026-12-26, in a clean clone with an empty HOME on this machine's 8
cores, took 20.3 minutes of wall time (1216 s), against an aim of 30 minutes. The build, the drawing of the row and
the Python tests took under a minute. ``signoff run signoff/match_core.toml`` (DRC, LVS, extraction, the row bench
at five corners and three planted faults) took about 2.5 minutes and ended SIGNOFF PASS. ``signoff run
signoff/hub_match.toml`` took about 18 minutes and ended SIGNOFF PASS.

Wall time of each run, from the times its run folder's deck or header and its last log were written, so it
includes waiting for a core while other runs held all eight:

.. list-table::
   :header-rows: 1

   * - Bench
     - One run
     - Runs
     - Sum
   * - macro
     - 612 to 634 s
     - 5 corners
     - 3121 s
   * - mismatch
     - 100 to 171 s
     - 30 samples at slow
     - 3411 s
   * - search
     - 160 to 167 s
     - 5 corners
     - 820 s
   * - wakeup
     - 127 to 148 s
     - 5 corners
     - 683 s
   * - model
     - 49 to 54 s
     - 5 corners
     - 259 s
   * - row (match_core)
     - 32 to 35 s
     - 5 corners
     - 170 s
   * - flow
     - 49 s
     - once
     - 49 s
   * - logic
     - about 1 s
     - once
     - about 1 s
   * - cell_leakage
     - under 1 s
     - fast at 85 C
     - under 1 s

The macro bench is the longest single run, so it sets the wall time of the hub_match run. The model bench runs its
five simulations one after the other in each corner's run. The faults cost 99 s in match_core, where the slow
sense-enable stage reruns the row bench at five corners, and 2 s in hub_match, where the reversed priority reruns
the logic bench. The latch offset and the crossing runs are make targets outside CI.
