HUB-MATCH datasheet
===================

HUB-MATCH is a 16-entry by 16-bit ternary CAM hard macro on IHP SG13G2, for the wake-up receiver of a
duty-cycled radio SoC. Every figure below is from the schematic, with junction areas and estimated wire loads,
in the run named beside it. Nothing is drawn yet, so no figure is from an extracted layout.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Dir
     - Width
     - Function
   * - VDD, VSS
     - supply
     -
     - 1.08 to 1.32 V, always on
   * - CLK
     - in
     - 1
     - high searches or writes, low holds the precharge
   * - PD
     - in
     - 1
     - high powers the periphery down; CLK stays low while PD is high and for 5 ns after it falls
   * - SLP, SLN
     - in
     - 16 + 16
     - key per bit: (1,0) searches 1, (0,1) searches 0, (0,0) masks the bit, (1,1) matches only a don't care
   * - WE
     - in
     - 1
     - the cycle writes entry WA and makes no search
   * - WA
     - in
     - 4
     - write address
   * - W1, W0
     - in
     - 16 + 16
     - stored bit: (1,0) stores 1, (0,1) stores 0, (1,1) don't care, (0,0) misses every unmasked key bit
   * - MATCH
     - out
     - 16
     - entry i matched; held until the next search resolves and through writes; low after power-down until the
       first search
   * - VALID
     - out
     - 1
     - registered on CLK fall: some entry matched
   * - ADDR
     - out
     - 4
     - registered on CLK fall: the lowest matching entry

Every input is set up 0.5 ns before CLK rises and held 6 ns after it. CLK is high for at least 6 ns and low for
at least 3 ns, with no maximum on either.

W1 and W0 reach the bitlines only in a write cycle. The write drivers are enabled by the latched WE, so in a
search every bitline stays at VSS, and a change of the data pins charges no bitline.

Search cycle
------------

While CLK is low, RST holds every matchline at VSS and PRE_N holds every reservoir at VDD. After CLK rises, SHR
shares each reservoir into its line, so ML settles near VDD·Cr/(Cr + Cml) and RML near VDD·Crr/(Crr + Crml). The
key then goes onto the search lines. A missing bit discharges ML, and SAE fires the latch once the slowest single
miss has pulled ML well below RML.

.. image:: search_cycle_tt.png

The plot shows entry 14 of the search bench at tt in two cycles: a full match that follows a miss, and the slowest
miss (one unmasked bit) after 200 µs of CLK low. It is drawn by ``hubmatch/plots.py`` (``python3 -m hubmatch.plots
RUN_FOLDER doc/search_cycle_tt.png``, which needs matplotlib) from the tt run of the search bench in the CI run
named below.

Figures
-------

The corners: tt is typical at 1.20 V and 27 C; slow is ss at 1.08 V and 85 C with worst-case passives; fast is
ff at 1.32 V and -40 C with best-case passives; sf_cold and fs_cold are the skewed corners at 1.08 V and -40 C.
Every figure is from the schematic, in the CI run ``.ci/run`` of commit 8d7a25e on 2026-12-25 in a clean clone.
The search, margin and energy figures are those of entry 14 of the search bench, between two live neighbours.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - slow
     - fast
     - sf_cold
     - fs_cold
     - Limit
   * - Wrong outputs, macro bench
     - count
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wrong decisions, search bench
     - count
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Search edge to latch output, slowest case
     - ns
     - 2.70
     - 4.38
     - 1.78
     - 3.35
     - 3.34
     - 5 (stretch 3.5)
   * - ML - RML at SAE, worst match
     - mV
     - 149.8
     - 134.9
     - 162.8
     - 122.0
     - 128.9
     -
   * - RML - ML at SAE, worst miss
     - mV
     - 208.1
     - 187.5
     - 228.0
     - 186.4
     - 188.3
     -
   * - Matchline energy per entry per search, worse of match and miss
     - fJ
     - 34.9
     - 29.9
     - 39.9
     - 28.0
     - 28.4
     - 30 at tt
   * - Power-down release to first correct MATCH
     - ns
     - 7.73
     - 9.44
     - 6.81
     - 8.40
     - 8.40
     - 20
   * - Power-down release to first VALID, registered on the first CLK fall
     - ns
     - 15.29
     - 15.45
     - 15.19
     - 15.34
     - 15.38
     -

The energy at tt by part, each from its own meter, is 16.95 fJ of reservoir recharge from VDD, 12.50 fJ on RST,
2.10 fJ on PRE_N and 3.37 fJ on SHR for a repeated full match (34.92 fJ), and almost the same for a repeated
single miss (34.89 fJ). It is over its limit; the note Matchline energy over its limit has the analysis.

Mismatch, 30 fixed-seed samples at slow: no sense error, and the worst margin is 132.8 mV (sample 10).

Array retention leakage, projected from one cell of each stored kind at fast and 85 C: 0.626 µA.

The macro bench holds every entry's sense path and MATCH output, the cells of bit 15 and the whole of entry 15 in
transistors, and the other 225 cells as their estimated loads.

Not yet known: the macro supply current and the model's agreement (the model is not built), the logic's bench and
flow figures, and every figure of a drawn or extracted row.
