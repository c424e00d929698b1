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

The load of MATCH
-----------------

The search and row benches loaded each MATCH with its 30 µm route alone, while in the macro every MATCH also drives
three gates of the mapped encoder (for MATCH15 a nor2, a nor4 and a nand2b input). The latch offset bench and the
model's latch run carried those gates, the benches that time the search did not. The benches that hold a few
entries now take the encoder's input gates from its mapped netlist (``scripts/encoder_inputs.py``), with every
other input low.

With that load the heaviest match right after a miss on its care bit took 3.52 ns at slow on the row bench, in a
scratch run of its deck at commit 0d935ce. The row bench's other 15 rows are capacitors, and in the macro their
latches fire on VDDP at the same SAE, so the whole macro is slower still. A scratch deck, not kept, of the whole
macro with all 16 entries extracted (the netlist of ``spice/hub_match.spice`` with ``spice/match_array.spice``, no
pin load, CLK high 6 ns and low 3 ns) took 3.62 ns at slow for the same case on the circuits of commit 0d935ce,
and 3.54 ns for a binary entry matching its key right after a miss. In that run VDDP fell to 0.94 V while the 30
search lines of a (1,1) key rose. The row bench differed from the macro in two ways that bear on this edge:

- SAE carries 16 enable inverters whose NMOS is 1.2 µm, where the row view's estimate still held the 0.3 µm of an
  earlier latch, so SAE rises more slowly and each latch's SAEB follows it later (79 ps at slow on the row bench,
  119 ps with real gates);
- the other latches resolve on VDDP at the same SAE.

A row bench whose 15 other entries keep their sense blocks on their own lines read 3.64 ns on the same circuits,
within 0.02 ns of the whole macro. The search bench's view now holds those sense blocks, and the estimated SAE
gate of an entry in the other views is the enable inverter's 0.6 and 1.2 µm. The row bench keeps estimated loads,
because the drawn row's configuration judges its rows on drawn blocks alone, and signoff failed the rows of a row
bench with schematic sense blocks as met on the schematic only.

Attempt 4: the StrongARM's PMOS chain and the MATCH pull-up
------------------------------------------------------------

At slow the match took 0.08 ns from SAE to SAEB, 0.42 ns from SAEB to OUTM at 50%, 0.21 ns from OUTM to QB and
0.20 ns from QB to MATCH (row bench with the encoder's gates). On a match both inputs sit high, so the tail, the
input device and the cross-coupled PMOS in series from VDDP carry little current, and MATCH rises through two 1.2 µm
PMOS in series. We tried these changes on the extracted row of commit 0d935ce, by editing its netlist's device
widths in scratch runs, and measured each on the row bench with live sense blocks and on the whole macro:

.. list-table::
   :header-rows: 1

   * - Change at slow
     - Row bench with sense blocks, slow
     - The same, ss at -40 C
     - Whole macro, slow
   * - None
     - 3.640
     - 3.647
     - 3.622
   * - XPOH 2.5 times, PMOS cross pair, tail twice, XNB 1.5 times
     - 3.505
     - 3.520
     - 3.487
   * - The same, input pair at 0.13 µm long
     - 3.470
     - 3.504
     - 3.451
   * - The same, input pair twice as wide
     - 3.367
     - 3.325
     - 3.351

On the row bench with the encoder's gates, widening only XPOH, whose gate HOLD is still during a search, gained
36 ps at no cost to QB. Widening XPO as well gained 15 ps more but slowed the falling edge by 20 ps. A narrower NMOS
cross pair gained 25 ps at a cost in offset, and a shorter one gained nothing. A wider input pair adds gate
capacitance to ML, so the heaviest single miss crosses Vref - 87 mV about 11 ps later at ff, 1.32 V and 85 C, which
left 0.219 ns of slack on the bench with sense blocks.

We kept the last line. The input pair and the PMOS cross pair are now 1.6 µm, each drawn as two 0.8 µm halves in
one diffusion of one height, the tail 4 µm, XNB 1.2 µm and XPOH two 1.2 µm fingers either side of its VDD square
(2.4 µm, where the scratch runs took 3 µm). The row grew to 1024 µm² and passes DRC and LVS.

Result
------

The whole macro with all 16 entries extracted, in the scratch deck above on the circuits of commit 5cd0c75, takes
3.36 ns at slow and 3.33 ns at ss, 1.08 V and -40 C for the heaviest match after a miss, 2.06 ns at tt and 1.36 ns
at fast, with no wrong output. The equal XNQ of that commit keeps OUTX and OUTM under one load. With XNB alone
widened, the latch offset bench found 13 mV of offset with no device mismatched. On the row bench SAE to MATCH on
a match is now under the project's own 0.7 ns at every locked corner. The datasheet gives the figures of the CI
run. The plan's aim of 3.0 ns is still missed.
