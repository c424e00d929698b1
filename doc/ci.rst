Time of the CI run
==================

The CI run ``.ci/run`` of commit f2b93d2 on 2026-12-26, in a clean clone with an empty HOME on this machine's 8
cores, took 20.9 minutes of wall time (1253 s), against an aim of 30 minutes. The build, the drawing of the row and
the Python tests took under a minute. ``signoff run signoff/match_core.toml`` (DRC, LVS, extraction, the row bench
at five corners and at the two crossings that the project's own rows hold, and three planted faults) took about
3 minutes and ended SIGNOFF PASS. ``signoff run signoff/hub_match.toml`` took about 18 minutes and ended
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
     - 635 to 697 s
     - 5 corners
     - 3270 s
   * - mismatch
     - 100 to 123 s
     - 30 samples at slow
     - 3275 s
   * - search
     - 169 to 179 s
     - 5 corners
     - 868 s
   * - wakeup
     - 125 to 144 s
     - 5 corners
     - 679 s
   * - model
     - 49 to 54 s
     - 5 corners
     - 261 s
   * - row (match_core)
     - 37 to 46 s
     - 5 corners, slow at -40 C, fast at 85 C
     - 271 s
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
five simulations one after the other in each corner's run. The faults cost 111 s in match_core, where the slow
sense-enable stage reruns the row bench, and 2 s in hub_match, where the reversed priority reruns the logic bench.
The latch offset and the crossing runs are make targets outside CI.
