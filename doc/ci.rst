Time of the CI run
==================

The CI run ``.ci/run`` of commit a9058db on 2026-12-26, in a clean clone with an empty HOME on this machine's 8
cores, took 23.9 minutes of wall time (1436 s), against an aim of 30 minutes. The build, the drawing of the row and
the Python tests took under a minute. ``signoff run signoff/match_core.toml`` (DRC, LVS, extraction, the row bench
at five corners and at the two crossings that the project's own rows hold, and three planted faults) took about
3.5 minutes and ended SIGNOFF PASS. ``signoff run signoff/hub_match.toml`` took about 20.5 minutes and ended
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
     - 613 to 643 s
     - 5 corners
     - 3124 s
   * - mismatch
     - 116 to 147 s
     - 30 samples at slow
     - 3681 s
   * - search
     - 293 to 321 s
     - 5 corners
     - 1543 s
   * - wakeup
     - 131 to 149 s
     - 5 corners
     - 701 s
   * - model
     - 60 to 63 s
     - 5 corners
     - 307 s
   * - row (match_core)
     - 43 to 49 s
     - 5 corners, slow at -40 C, fast at 85 C
     - 320 s
   * - flow
     - 48 s
     - once
     - 48 s
   * - logic
     - about 1 s
     - once
     - about 1 s
   * - cell_leakage
     - under 1 s
     - fast at 85 C
     - under 1 s

The macro bench is the longest single run, so it sets the wall time of the hub_match run. The model bench runs its
five simulations one after the other in each corner's run. The faults cost 144 s in match_core, where the slow
sense-enable stage reruns the row bench, and 2 s in hub_match, where the reversed priority reruns the logic bench.
The latch offset and the crossing runs are make targets outside CI.
