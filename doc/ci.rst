Time of the CI run
==================

The CI run ``.ci/run`` of commit 3b08ac5 on 2026-12-25, in a clean clone with an empty HOME on this machine's 8
cores, took 20.1 minutes of wall time (1205 s), against an aim of 30 minutes. The build, the drawing of the row and
the Python tests took under a minute. ``signoff run signoff/match_core.toml`` (DRC, LVS, extraction, the row bench
at five corners and three planted faults) took about 3 minutes and ended SIGNOFF PASS. ``signoff run
signoff/hub_match.toml`` took about 17 minutes and ended SIGNOFF PASS.

Wall time of each run, from the times its run folder's deck or header and its last log were written, so it
includes waiting for a core while other runs held all eight:

.. list-table::
   :header-rows: 1

   * - Bench
     - One run
     - Runs
     - Sum
   * - macro
     - 618 to 649 s
     - 5 corners
     - 3158 s
   * - mismatch
     - 94 to 111 s
     - 30 samples at slow
     - 3027 s
   * - search
     - 160 to 169 s
     - 5 corners
     - 820 s
   * - wakeup
     - 140 to 159 s
     - 5 corners
     - 725 s
   * - model
     - 50 to 52 s
     - 5 corners
     - 255 s
   * - row (match_core)
     - 35 to 38 s
     - 5 corners
     - 182 s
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
five simulations one after the other in each corner's run. The faults cost 119 s in match_core, where the slow
sense-enable stage reruns the row bench at five corners, and 2 s in hub_match, where the reversed priority reruns
the logic bench. The latch offset and the crossing runs are make targets outside CI.
