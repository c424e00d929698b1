Design review
=============

The plan was broken on paper before any circuit existed, by working concrete cases through it and by
recomputing its budgets. The table keeps every finding with the case that failed, how much it mattered, what
we changed, and the bench case or test of this project that covers it. R13 to R15 came from a second reading
of the plan and the specification, after the first one. Bench cases are named by the labels they carry in
``hubmatch/sequences.py``, so a miss printed by a bench points back to its row here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ML and RML floated through the CLK-low phase after a pulsed precharge. An all-care entry leaks through 16
       single off devices and RML through stacked pairs, so a full match became a miss after tens of µs of CLK
       low, and a cold start evaluated lines that were never precharged.
     - breaks two invariants
     - RST and PRE_N are levels held while CLK is low and while HOLD is high. The share runs after CLK rises.
       CLK low has no maximum.
     - search bench: "full match after a 200 us hold from a cold start" and "single miss, 15 bits masked,
       after a 200 us hold", both with PD low from the start. The bench prints ML - RML at SAE for each.
   * - R2
     - A write cycle still fired SAE. ML at Vs against RML at Vref with no search line moving set every latch
       and MATCH became all ones.
     - function rows
     - EVAL = delayed CLK and not latched WE, and the SAE chain starts from EVAL. MATCH, VALID and ADDR keep
       the last search through writes.
     - macro bench: "one hit before a write", then "write with a live key" (the key pins carry a key that
       matches other entries), with MATCH sampled 1.5 ns and 4 ns into the write and before CLK falls.
   * - R3
     - The write port had no hold time. WL closed after CLK fall while the next address could arrive, so entry
       j took entry k's data.
     - function rows
     - A self-timed write pulse after CLK rises. WL is closed 1.7 ns after CLK at tt and 2.6 ns at slow,
       against the 6 ns input hold (schematic, in first-cut runs of the write path that the project does not
       keep).
     - macro bench at every corner: every input is launched on the hold bound of the cycle before, two
       "back-to-back write" cycles, then "full match of the first of two writes".
   * - R4
     - The replica did not track a match that follows a miss, because a miss leaves inner nodes at 0 V, and
       sixteen search devices dilute the swing by up to 35 %.
     - search_correctness, mismatch
     - The replica's lower gates are on RST, so RML always carries the worst droop. The SAE delay is set on the
       slowest miss, one unmasked bit.
     - search and mismatch benches: "full match after a miss", "single miss, 15 bits masked" and "single miss
       on the top bit, 15 bits masked".
   * - R5
     - The latch offset counted only the input pair, while the NMOS cross pair alone refers 13 to 20 mV to
       the input at minimum size.
     - minor
     - Every pair is sized for the offset (input pair 0.8/0.15, PMOS pair 0.8/0.13, NMOS pair 1.0/0.16 µm,
       13.5 mV combined by hand).
     - mismatch bench, 30 samples at slow. The run with one device group mismatched at a time is not built
       yet and is listed in signoff/pending.
   * - R6
     - The energy budget left out the switch gates and the RST, PRE_N and SHR wiring.
     - ml_energy
     - The reservoir stays at 5 and 2 units. The replica shares one RST device between two mirrored columns.
     - search bench: ml_energy_fj with its reservoir, RST, PRE_N and SHR parts, each from its own meter, for a
       repeated match and a repeated single miss. The row is over its limit and pending.
   * - R7
     - Neighbouring matchlines at minimum spacing couple about 0.2 of Cml, so a victim that matches while both
       neighbours miss loses about 80 mV.
     - mismatch, search_correctness
     - VSS shields between rows in the drawn unit. Until it is drawn the schematic carries 0.3 fF between
       neighbouring MLs.
     - search and mismatch benches hold entries 13 and 15 live beside the victim, entry 14, and both
       single-miss when it matches.
   * - R8
     - With one live MATCH line a reversed priority or swapped address bits passed the macro bench.
     - function rows
     - Every entry's sense path, MATCH output and cell of bit 15 are in transistors in the macro bench, and
       entry 15 is whole; the other cells stand as their estimated loads.
     - macro bench: "entries 0 and 15 match", "only entry 15 matches", "no entry matches". The planted
       priority reversal comes with the logic bench and is pending.
   * - R9
     - The SR latch on VDDP woke with S = R = 0 in a random state, so MATCH showed garbage until the first
       search.
     - function rows
     - HOLD forces Q low, and MATCH stays low until the first search after power-down.
     - macro and wakeup benches start with Q = 1 by .ic and then power down. MATCH is sampled after release
       and before the first search.
   * - R10
     - A stored (0,0) bit, meant to miss every key, matched under a masked key bit.
     - definition
     - (0,0) misses every unmasked key bit, and a fully masked key matches every entry.
     - macro bench: "(0,0) under a masked bit" (entry 10) and "fully masked key" over entry 3, written all
       (0,0). Search bench: "(0,0) under a masked bit" on entry 13.
   * - R11
     - The first VALID after wake-up came one CLK fall after the first search, and the wakeup bench held no
       logic.
     - wakeup if read at VALID
     - The wakeup row is read at MATCH, and the bench holds the encoder.
     - wakeup bench at every corner prints wakeup_ns and first_valid_ns.
   * - R12
     - The locked configuration is of kind models, so the drawn row would never see DRC, LVS or extraction.
     - blocks the drawn-row rows
     - A second locked configuration of kind analog for match_core, locked before the core is drawn.
     - not built yet: the drawn core is listed in signoff/pending.
   * - R13
     - WE was not latched. A host may lower WE 6 ns after CLK rises while CLK stays high, so a write cycle
       turned into a search, overwrote MATCH and registered a new VALID and ADDR.
     - function rows
     - WE is held by a latch that is transparent only while CLK is low and that opens only after EVAL's clock
       has fallen. EVAL and WLP come from the latch.
     - macro bench: every write cycle is 25 ns high and the next cycle's WE = 0 is launched 6 ns after its
       CLK rise. MATCH is sampled through the rest of the high phase.
   * - R14
     - The SR reset and the MATCH clamp let go when PD fell, with VDDP still near 0 V, so an entry could wake
       with MATCH = 1 and a write as the first cycle registered VALID = 1.
     - function rows
     - HOLD from the header stays high after PD falls until a detector on VDD sees VDDP up, inside tWS. It
       holds the SR reset, the MATCH and WL clamps, RST, PRE_N and the encoder reset.
     - wakeup bench "write right after wake-up" and macro bench "write right after wake-up". The same case with
       latch mismatch in both directions is not built yet and is listed in signoff/pending.
   * - R15
     - RST also drives the replica's lower gates along the whole row. Thirty-two minimum gates and the row wire
       cost about 18 fJ, which breaks the 30 fJ limit with the lines.
     - ml_energy
     - The replica shares one RST device between two mirrored columns (8 gates, not 32). The row still measures
       34.9 fJ at tt (schematic, CI run of commit 8d7a25e), so the finding stays open.
     - search bench ml_energy_fj and its RST part. The row stays in signoff/pending.
