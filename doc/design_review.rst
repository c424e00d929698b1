Design review
=============

The plan was broken on paper before any circuit existed, by working concrete cases through it and by recomputing
its budgets. The table keeps every finding with the case that failed, how much it mattered, what we changed, and
the bench case or test of this project that covers it. R13 to R15 came from a second reading of the plan and the
specification, after the first one, and R16 to R21 from a review of the plan after the first cut in transistors
had missed the matchline energy. R22 to R27 came from a third review, of the plan to bring the search time to the
stretch and of the full-swing fast mode and the retention supply that follow it. R28 to R31 came from a fourth
review, of the shortened search path, made by reading the row's netlists and the extracted row bench's waveforms
at slow and the crossing runs, and R32 from runs of the whole macro. Bench cases are named by the labels they
carry in ``hubmatch/sequences.py``, so a miss printed by a bench points back to its row here.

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
     - First cut: the replica's lower gates were on RST. Superseded by R17: the replica has no active stacks and
       sits at Vref whatever the key, and the SAE delay is set on the heaviest single miss (R18).
     - search and mismatch benches: "full match after a miss", "single miss, 15 bits masked" and the R18 and
       R21 cases. The search bench also has "single miss on the top bit, 15 bits masked". Each prints ML - RML at SAE and the rise of
       ML and RML since the share.
   * - R5
     - The latch offset counted only the input pair, while the NMOS cross pair alone refers 13 to 20 mV to
       the input at minimum size.
     - minor
     - Every pair is sized for the offset (input pair 0.8/0.15, PMOS pair 0.8/0.13, NMOS pair 1.0/0.16 µm,
       13.5 mV combined by hand).
     - mismatch bench, 30 samples at slow, and the latch offset run (make latch-offset, 30 samples at slow),
       which mismatches every device group alone and all together (Offset of the sense latch).
   * - R6
     - The energy budget left out the switch gates and the RST, PRE_N and SHR wiring.
     - ml_energy
     - Superseded by R16 and R17: whole reservoir units from the measured line capacitance, no ballast, and RST
       only on the two line resets of the sense block.
     - search bench: ml_energy_fj with its reservoir, RST, PRE_N and SHR parts, each from its own meter, for a
       repeated match and a repeated single miss.
   * - R7
     - Neighbouring matchlines at minimum spacing couple about 0.2 of Cml, so a victim that matches while both
       neighbours miss loses about 80 mV.
     - mismatch, search_correctness
     - VSS rails run along both edges of the drawn row, so abutted rows shield their lines. The bench views
       still couple neighbouring MLs by 0.3 fF, as a bound for the array that is not drawn.
     - search and mismatch benches hold entries 13 and 15 live beside the victim, entry 14, and both
       single-miss when it matches.
   * - R8
     - With one live MATCH line a reversed priority or swapped address bits passed the macro bench.
     - function rows
     - Every entry's sense path, MATCH output and cell of bit 15 are in transistors in the macro bench, and
       entry 15 is whole; the other cells stand as their estimated loads.
     - macro bench: "entries 0 and 15 match", "only entry 15 matches", "no entry matches". The logic bench
       checks every entry alone, adjacent pairs and entries 0 and 15 together against its model, on the RTL
       and the gate netlist, and the planted fault priority_reversed must fail it.
   * - R9
     - The SR latch on VDDP woke with S = R = 0 in a random state, so MATCH showed garbage until the first
       search.
     - function rows
     - HOLD forces Q low, and MATCH stays low until the first search after power-down.
     - macro bench: "every entry matches", a fully masked search that leaves every latch at Q = 1 right before
       a power-down, in either view of entry 15. The wakeup bench starts the latch of entry 14 with Q = 1 by .ic
       before its first power-down. Every MATCH must stay low from the release of PD to the first SAE (macro
       bench, match_after_wake_up_mv).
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
     - signoff/match_core.toml (kind analog) includes the locked row of the drawn core and runs DRC, LVS,
       extraction and the row bench on the drawn row.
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
     - wakeup bench "write right after wake-up" and macro bench "write right after wake-up". The mismatch
       bench powers down after its searches and wakes into a write in each of its 30 samples, so each sample's
       own latch offset meets the case.
   * - R15
     - RST also drives the replica's lower gates along the whole row. Thirty-two minimum gates and the row wire
       cost about 18 fJ, which breaks the 30 fJ limit with the lines.
     - ml_energy
     - First cut: one RST device for two mirrored columns, 34.9 fJ at tt (schematic, CI run of commit 8d7a25e).
       Closed by R17: the replica has no stacks, so RST reaches two minimum gates.
     - search bench ml_energy_fj and its RST part.
   * - R16
     - The reservoir was fixed at 5 and 2 units whatever the line capacitance. The lines measured about 12 fF,
       so the first cut added four units to each line to bring Vs down, and the reservoir recharge cost 17.0 fJ.
     - ml_energy
     - Three units on ML and one on RML, from the measured line capacitance, and no unit on any line. The
       share switch on ML is halved to 0.3 um. R28 later took ML to two units and the switch to two 0.3 um
       fingers.
     - search bench ml_energy_fj with its parts at tt, on the schematic and on the extracted row.
   * - R17
     - A replica with compare stacks on the search lines needs a row-long RST (12.5 fJ), and its shared inner
       nodes lift RML up to twice as far as a matching ML.
     - ml_energy, mismatch
     - RML carries 32 search-device drains with their gates at VSS and no stack that turns on, so it matches
       ML's wire and drain loading and sits at Vref. RST stays in the sense block.
     - search bench prints the rise of ML and RML from the end of the share to SAE for every case, and
       "heaviest match, twice in a row".
   * - R18
     - With RML fixed, the slowest miss is one missing bit under a (1,1) key over 15 stored don't-care bits,
       with 30 floating inner nodes on ML. An SAE delay set on a lighter miss reads it as a match at 1.08 V
       with best-case passives.
     - single-miss invariant
     - The SAE delay is set on this case at slow and at fast: four stages leave ML below Vref - 87 mV 0.56 ns
       before SAE at slow, 0.43 and 0.44 ns at sf_cold and fs_cold, 0.33 ns at tt and 0.21 ns at fast
       (extracted row, scratch runs of the row bench at commit bddeaef).
     - search and mismatch benches: "heaviest single miss, (1,1) over 15 don't-care bits" on entry 15.
   * - R19
     - ML, RML and RST ran side by side without shields, so a missing ML or a falling RST pulls RML down by
       up to 26 mV per fF of coupling, and the schematic, which lumps wires to ground, can't show it.
     - miss margin on the extracted row
     - VSS shields between ML, RML and RST in the drawn row, counted in the line capacitance before the unit
       counts were chosen.
     - extracted row in the search, mismatch and row benches.
   * - R20
     - The locked corners paired slow transistors with worst-case passives only, so the least favourable
       reservoir ratio (1.08 V with best-case passives) was never simulated.
     - hides R17 to R19
     - sf_cold carries best-case passives and fs_cold worst-case ones.
     - every bench at sf_cold and fs_cold in CI; slow transistors with best-case passives in the crossing runs.
   * - R21
     - A replica with its search devices' sources tied to their drains would follow the key's gate lift, but
       its devices turn on at Vref + Vth, so its lift is 3 to 5 times that of ML, and a heavy match after a
       miss on its care bit is read as a miss.
     - full-match invariant
     - Rejected. The replica's devices stay held off.
     - search and mismatch benches: "heaviest match, right after a miss on its care bit" on entry 15.
   * - R22
     - SAE was to fire from a dummy matchline of the heaviest single miss. A low-swing dummy falls from about
       0.38 V to Vref - 87 mV, wholly under any logic threshold, so it needs a comparator of its own, and a
       ratioed detector would leave a single miss 25 to 45 mV of margin at sf_cold.
     - would break the single-miss invariant
     - The chain of compare stacks is kept with four stages, and the time came from the output path, the
       start of the share and EVAL. No replica is built.
     - row bench at every locked corner and at every crossing: sae_slack_ns, the heaviest single miss at
       Vref - 87 mV to SAE, at least 0.2 ns (sae_slack row; 0.226 ns at fast, and 0.202 ns at ff, 1.32 V,
       85 C in the row sae_slack_hot, extracted row, CI run of commit f2b93d2). The search and
       mismatch benches print each decision's margin at SAE, not the crossing time. Without a replica there is
       no planted dead-replica case.
   * - R23
     - In fast mode the ML precharge was to end two gates after CLK while the search lines rise four gates
       after it, so every missing stack would fight the precharge for 0.15 to 0.2 ns at tt, about 15 fJ per
       entry.
     - fast-mode energy
     - The precharge ends before EVAL, both from one CLK edge, at least 0.1 ns apart at fast.
     - not built yet. The full-swing fast mode will build it (HUB-MATCH architecture, Beyond the
       specification, Full-swing fast mode).
   * - R24
     - The fast-mode keeper's gate is a NAND2 on VDDP. In power-down its output falls, and a keeper sourced
       from VDD would pull every ML up against RST, about 160 µA for the macro.
     - power-down current
     - The precharge and the keeper are sourced from VDDP, HOLD forces FAST's internal copy low, and ML sits
       at VSS in power-down in both modes.
     - not built yet. The full-swing fast mode will build it.
   * - R25
     - In retention VDD is off, so MATCH, VALID and ADDR float, and an always-on controller reading VALID can
       wake the core or draw crowbar current.
     - the port table in retention
     - MATCH, VALID and ADDR are clamped low by NMOS devices that the RET buffer on VDDA drives.
     - not built yet. The retention-only supply mode will build it (HUB-MATCH architecture, Beyond the
       specification, Retention-only supply mode).
   * - R26
     - EVAL follows the end of the share even in fast mode, where nothing is shared, so the fast mode would take
       about 3.3 ns at slow against its 2.5 ns budget.
     - fast-mode search time
     - EVAL from the CLK buffer in fast mode.
     - not built yet. The full-swing fast mode will build it.
   * - R27
     - The search-time budget put 0.9 ns on CLK to the search lines and 1.4 ns on the miss, where the
       extracted row took about 1.8 and 0.5 ns, so shortening the compare path would have gained nothing.
       The fast-mode keeper's fight was set at slow and -40 C, where sf_cold is worse.
     - minor
     - The budget is rebuilt from the row bench's waveforms at slow, and the keeper fight will be set at
       sf_cold.
     - row bench: every part of the path for each search, at every locked corner and crossing (Search time
       against the stretch). The keeper case at sf_cold is not built yet, with the fast mode.
   * - R28
     - The share was not complete at the slow corners. ML stopped 33 mV (slow) and 81 mV (ss, 1.08 V, -40 C)
       short of the level that the capacitor ratio sets when SHR opened, so the pulse set part of the swing and
       the swing moved with the phase generator's delay.
     - weakens the defining technique at the slow corners
     - Two reservoir units on ML in place of three, which lowers Vs to about 0.35 V at 1.08 V, and a share
       switch of two 0.3 µm fingers (Incomplete share at the end of SHR). The SAE driver's pull-down stack was
       narrowed to keep 0.2 ns of slack at ff, 1.32 V, 85 C, a crossing that the wider runs added.
     - row bench: share_shortfall at most 5 mV at every locked corner (own row; -0.56 mV at slow, the most)
       and at ss, 1.08 V, -40 C (share_shortfall_cold, 1.66 mV), sae_slack_hot at ff, 1.32 V, 85 C
       (0.202 ns), all on the extracted row in the CI run of commit f2b93d2. The crossing runs of commit de8c7e7
       hold the row bench at every process corner at both supply ends and both temperature ends, with every
       row met (Runs at the crossings).
   * - R29
     - The R9 case of the macro bench set the drawn entry's latch with .ic on the extracted flat names, so the
       bench could not run on the schematic, and a rename in the extractor would break it.
     - breaks the schematic view of the macro bench
     - The macro bench sets every latch with a fully masked search right before its second power-down, and
       samples every MATCH high 0.2 ns before PD rises. No latch is set by name.
     - macro bench on the extracted row at every corner in the CI run of commit f2b93d2 (0 wrong outputs),
       and on the schematic with ``--schematic`` at tt at commit f2b93d2 (0 wrong outputs, MATCH at most
       4.4 mV from each release of PD to the first SAE). Tests follow every .ic node of each bench through the
       schematic netlists.
   * - R30
     - The wakeup bench read MATCH and VALID at sample points, so a glitch between them, a false wake of the
       main core, would pass.
     - can hide an invariant's breach at wake-up
     - The bench takes the highest level of MATCH13 to MATCH15 and VALID over every span in which they must
       stay low.
     - wakeup bench: low_window_max_pct at most 10% of VDD at every corner (own row wakeup_low_windows),
       2.42% at fast, the most, in the CI run of commit f2b93d2.
   * - R31
     - The plotting module imports matplotlib, which the set-up did not install, so the datasheet's plots
       failed on a fresh machine.
     - breaks the README's set-up
     - ``make deps`` installs every package that the project's Python imports.
     - tests/test_imports.py imports every module of hubmatch and checks the Makefile's package list against
       every import, in CI.
   * - R32
     - Benches loaded MATCH without the encoder's gates; the extracted macro took 3.62 ns at slow (scratch, commit
       0d935ce).
     - stretch missed
     - Wider StrongARM chain, tail and XPOH.
     - row and search benches with encoder gates; whole-macro scratch runs.
