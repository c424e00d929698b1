HUB-MATCH datasheet
===================

HUB-MATCH is a 16-entry by 16-bit ternary CAM hard macro on IHP SG13G2, for the wake-up receiver of a
duty-cycled radio SoC. One entry, the matchline row, is drawn, and every bench that holds it simulates its
extracted netlist. The other blocks are simulated on their schematics, with junction areas and estimated wire
loads. Each figure below names its run and whether it comes from the extracted row or the schematic.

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
shares each reservoir into its line, so ML settles near VDD·Cr/(Cr + Cml) and RML near VDD·Crr/(Crr + Crml).
Cr is three cmim units and Crr one, drawn in one array. RML carries ML's wire and its 32 search-device drains with
their gates held off, so it sits at its reference level whatever the key. The key then goes onto the search
lines. A missing bit discharges ML, and SAE fires the latch once the heaviest single miss (one missing bit under a
(1,1) key over 15 stored don't-care bits) has pulled ML well below RML. The bitlines stay at VSS in searches.

.. image:: search_cycle_tt.png

The plot shows entry 14 of the search bench at tt in two cycles: a full match that follows a miss, and a single
miss with 15 bits masked after 200 µs of CLK low. It is drawn by ``hubmatch/plots.py`` (``python3 -m hubmatch.plots
RUN_FOLDER doc/search_cycle_tt.png``, which needs matplotlib) from the tt run of the search bench in the CI run
named in Figures, whose search bench runs the extracted row.

Drawn row
---------

.. image:: match_core_layout.png

The row (``layout/match_core.py``, drawn with the kit's PCells) holds 16 cells at a 4.0 µm pitch along ML, the
replica line RML beside it behind a VSS shield with its 32 held-off devices spread along it, and the sense block
at the row's end: the four cmim units in one line with the reference unit between reservoir units, the line
switches, and the latch with its input pair and both cross-coupled pairs split into common-centroid halves. The
row is 10.9 µm tall, with VSS rails on both edges, so abutted rows shield each other's lines. It passes the kit's
KLayout DRC deck with no error and matches its schematic in netgen, in the run named in Figures, and covers
1002.7 µm². The project's
own measurement of LU.b and of the wide-metal spacing rules (``make rules``) finds no violation in it.

Figures
-------

The corners: tt is typical at 1.20 V and 27 C; slow is ss at 1.08 V and 85 C with worst-case passives; fast is
ff at 1.32 V and -40 C with best-case passives; sf_cold is sf at 1.08 V and -40 C with best-case passives, and
fs_cold is fs at 1.08 V and -40 C with worst-case passives. The search, margin and energy figures are those of
entries 14 and 15 of the search bench, between live neighbours, and the energy is entry 14's, each part from its
own meter.

.. include:: figures.rst

signoff's own table calls each row of the kind-models configuration "met on the schematic", while the cells of
those runs hold Magic's extraction of match_core; the figures above that involve match_core come from the
extracted row.

The macro bench holds every entry's sense path and MATCH output, the cells of bit 15 and the whole of entry 15
(the extracted row) in transistors, and the other 225 cells as their estimated loads.

The latch offset, measured on its own at slow with each device group alone mismatched, is on the page Offset of
the sense latch. The runs of each block's shortest bench at the crossings outside the locked corners are on the
page Runs at the crossings.

Not yet known: the macro supply current and the model's agreement (the model is not built), and the logic's bench
and flow figures.
