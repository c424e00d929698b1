Search time against the stretch
===============================

The extracted row took 4.56 ns at slow and 4.59 ns at ss, 1.08 V and -40 C (the crossing ss_cold), against the
3.5 ns stretch and an aim of 3.0 ns, which would leave room for the line load of the drawn array. We shortened
the path in three attempts, each measured with the row bench on the extracted row. The row bench prints every
part of the path for each search of the heaviest entry, and the tables give the worst of each part.

All figures below come from scratch runs of ``signoff sim signoff/match_core.toml row`` at slow and of the same
bench at ss_cold through the configuration that ``make crossings`` writes, on the extracted row, outside CI. Each
run was made on the commit that the attempt names, or on a copy of the tree that held exactly its circuits.

Path at slow
------------

Times are in ns from CLK at 50%. The miss crossing is the heaviest single miss at Vref - 87 mV, and the slack is
SAE after that crossing.

.. list-table::
   :header-rows: 1

   * - Part at slow
     - Before (2e879ac)
     - Attempt 1 (f916e50)
     - Attempt 2 (986e0ef)
     - Attempt 3 (bddeaef)
   * - CLK to SHR low
     - 1.351
     - 1.366
     - 1.365
     - 1.240
   * - CLK to the search lines at 50%
     - 1.797
     - 1.616
     - 1.615
     - 1.490
   * - Peak of a matching ML
     - 1.842
     - 1.667
     - 1.642
     - 1.527
   * - Heaviest single miss crossing
     - 2.338
     - 2.171
     - 2.169
     - 2.034
   * - SAE at 50%
     - 3.101
     - 2.731
     - 2.732
     - 2.612
   * - SAE slack
     - 0.754
     - 0.555
     - 0.557
     - 0.565
   * - SAE to MATCH, rising
     - 1.470
     - 1.468
     - 0.889
     - 0.837
   * - SAE to MATCH, falling
     - 0.967
     - 0.974
     - 0.673
     - 0.656
   * - Search time at slow
     - 4.559
     - 4.194
     - 3.614
     - 3.436
   * - Search time at ss_cold
     - 4.594
     - 4.213
     - 3.632
     - 3.467

Attempt 1: EVAL, the search lines and the SAE chain
---------------------------------------------------

EVAL followed the stop of the share through three inverters and rose 0.13 ns after SHR fell at slow. We take it
through one inverter, widen the EVAL driver (3.6 µm) and its NAND3 (1.4 µm), the search line driver's PMOS
(3.6 µm) and the key device of its NAND2 (1.2 µm). The search lines now reach 50% 0.18 ns earlier at slow. The
SAE chain lost its fifth stage, and its NAND into the SAE driver was narrowed to 0.4 µm so that fast keeps
0.21 ns between the heaviest single miss and SAE. With four stages of the same size fast kept only 0.196 ns.

Attempt 2: the output path
--------------------------

After SAE the latch took 1.47 ns to a match. SAEB fell 0.15 ns after SAE, OUTM took 0.42 ns more, and then QB,
Q, MATCHB and MATCH each took 0.14 to 0.28 ns, because Q rose through three PMOS devices in series and MATCH came
through a NAND and an inverter with 3.5 fF of wire on MATCHB. The new latch drives MATCH from QB, and each edge of
QB goes through one device: OUTM pulls it down on a match and RESETB (OUTX through an inverter) pulls it up on a
miss. Q sits on the other side of the latch and only keeps the state, with long keepers that lose every fight.
MATCH is a NOR of QB and HOLD on VDD. The enable inverter's NMOS was widened to 0.8 µm. The redrawn latch keeps QB
and MATCH on Metal1 (2.9 and 0.9 fF of wire).

In schematic runs of the row at slow the remaining time is the StrongARM itself. On a match both inputs sit high
(ML about 0.4 V, RML about 0.2 V at the extracted row), so the PMOS pair carries little current and OUTM creeps
through the NMOS threshold. A wider input pair (1.2/0.15 µm) gave 0.1 ns on the schematic but did not fit the
drawn PMOS chain without a new floor plan, and a PMOS booster on each output made the match slower, because it
loads OUTM before it helps.

Attempt 3: the start of the share and the latch's pull-downs
------------------------------------------------------------

The share started from PRE_N through an inverter, 0.43 ns after CLK at slow. It now starts from the input of the
PRE_N driver and from RST, two stages earlier, so SHR opens 0.13 ns earlier while PRE_N still reaches 90% before
SHR reaches 10% at every corner (by 37 ps at fast, the least). The same runs show the search lines 30% up at
least 42 ps after SHR is back under 10%, at fast. These come from scratch runs of the row bench at the five locked
corners with the phase generator's nets saved. The enable inverter's NMOS went to 1.2 µm and XNB and XNQ to
0.8 µm. The matchline energy at tt is 20.81 fJ on the extracted row in the CI run of commit 9dfeee9, which
holds the circuits of this attempt.

The end of the share
--------------------

CLK to SHR low stays 1.24 ns at slow, against the 1.1 ns of the plan. The plan took the share to be complete in
about a third of its pulse, but the row bench shows ML 33 mV short of a complete share when SHR closes at slow, and
81 mV short at ss_cold. The share switch (0.3 µm) runs out of overdrive as ML nears Vs, because its source rises
with ML. A 0.6 µm switch would finish sooner, but it cost 1.0 fJ more on the schematic in the search bench at tt
(9.91 to 10.90 fJ, a scratch run), which puts the extracted 20.83 fJ over the 21 fJ budget. We kept the pulse
and the switch at that commit, so the shortfall grew no worse.

The share was later completed without a longer pulse. Two reservoir units in place of three lower Vs to about
0.35 V at 1.08 V, where the share switch, now two 0.3 µm fingers, keeps enough overdrive to finish inside SHR at
every corner and crossing (the note Incomplete share at the end of SHR). The fewer units paid for the wider
switch's gate. The SAE driver's pull-down stack was narrowed for the crossing ff, 1.32 V, 85 C, which cost 18 ps at
slow in scratch runs of the row bench's deck on the extracted row with the stack edited, at commit c81a889. The path of that circuit at slow is in the datasheet's path table, from the CI run it names.

Result
------

The extracted row takes 3.44 ns at slow and 3.47 ns at ss_cold, under the 3.5 ns stretch, but above the 3.0 ns
aim, so the stretch is likely to be missed again once the drawn array adds its line load. SAE to MATCH on a match
(0.84 ns at slow) still holds most of the time above the aim, and the StrongARM's resolution at a high input
common mode holds most of that.
