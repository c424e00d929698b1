Time of the CI run
==================

The CI run ``.ci/run`` of commit c25ff22 on 2026-12-26, in a clean clone with an empty HOME on this machine's 8
cores, took 21.7 minutes of wall time (1302 s), against an aim of 30 minutes. The build, the drawing of the row and
the Python tests took under a minute. ``signoff run signoff/match_core.toml`` (DRC, LVS, extraction, the row bench
at five corners and at the two crossings that the project's own rows hold, and three planted faults) took about
3 minutes and ended SIGNOFF PASS. ``signoff run signoff/hub_match.toml`` took about 18.5 minutes and ended
SIGNOFF PASS.

Wall time of each run, from the times its run folder's deck or header and its last log were written, so it
includes waiting for a core while other runs held all eight:

.. list-table::
   :header-rows: 1

   * - Bench
     - One run
     - Runs
     - Sum
   * - macro
     - 641 to 681 s
     - 5 corners
     - 3298 s
   * - mismatch
     - 101 to 124 s
     - 30 samples at slow
     - 3420 s
   * - search
     - 174 to 189 s
     - 5 corners
     - 909 s
   * - wakeup
     - 141 to 152 s
     - 5 corners
     - 730 s
   * - model
     - 51 to 57 s
     - 5 corners
     - 269 s
   * - row (match_core)
     - 36 to 41 s
     - 5 corners, slow at -40 C, fast at 85 C
     - 274 s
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
five simulations one after the other in each corner's run. The faults cost 131 s in match_core, where the slow
sense-enable stage reruns the row bench, and 2 s in hub_match, where the reversed priority reruns the logic bench.
The latch offset and the crossing runs are make targets outside CI.
