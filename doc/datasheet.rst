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

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Note
   * - CLK high
     - at least 6 ns
     - no maximum
   * - CLK low
     - at least 3 ns
     - no maximum, since RST and PRE_N hold the lines while CLK is low
   * - Input setup to CLK rise
     - 0.5 ns
     - SLP, SLN, WE, WA, W1, W0
   * - Input hold after CLK rise
     - 6 ns
     - a host may launch the next inputs on CLK fall
   * - CLK rise to MATCH (tSEARCH)
     - at most 5 ns
     - 3.38 ns at slow, 2.08 ns at tt (Figures), with MATCH loaded by its 30 µm route to the encoder and the
       encoder's three input gates, as in the macro. A load on the pin adds about 7 ps per fF at slow.
   * - VALID, ADDR
     - registered on CLK fall
     - settled for the host by the next CLK rise
   * - PD fall to the first CLK rise (tWS)
     - at least 5 ns
     - CLK stays low while PD is high

tSEARCH is the search bench's slowest MATCH edge. The load per fF comes from a scratch run of the row bench at
slow on commit 5cd0c75 (extracted row) with 20 fF added on MATCH, which made a match 0.14 ns and a miss 0.12 ns
later. A scratch deck of the whole macro with all 16 entries extracted and no pin load gave 3.36 ns at slow on
the same circuits (the note Search time against the stretch).

The search time is set by the path below, which the row bench prints for every search of the heaviest entry
(extracted row, CI run named in Figures; times in ns after CLK at 50%). The heaviest single miss is the one
missing bit under a (1,1) key over 15 stored don't-care bits, taken at Vref - 87 mV.

.. list-table::
   :header-rows: 1

   * - Part of the path
     - tt
     - slow
     - fast
   * - SHR low
     - 0.81
     - 1.26
     - 0.54
   * - Search lines at 50%
     - 0.95
     - 1.49
     - 0.63
   * - Peak of a matching ML
     - 0.95
     - 1.52
     - 0.96
   * - Heaviest single miss crossing
     - 1.28
     - 2.04
     - 0.87
   * - SAE at 50%
     - 1.68
     - 2.70
     - 1.11
   * - SAE to MATCH, rising
     - 0.38
     - 0.68
     - 0.23
   * - SAE to MATCH, falling
     - 0.37
     - 0.63
     - 0.23
   * - Search time, row bench
     - 2.05
     - 3.36
     - 1.34

At fast the matching ML is within 4 mV of its peak from 0.8 ns on, so the time of its peak there falls on a
plateau (crossing runs of commit de8c7e7, extracted row, ff at 1.32 V and -40 C, the same point as fast). The same figures at sf_cold and fs_cold are in
Figures, and those at the crossings outside the locked corners on the page Runs at the crossings. The note Search
time against the stretch records how the path was shortened.

W1 and W0 reach the bitlines only in a write cycle. The write drivers are enabled by the latched WE, so in a
search every bitline stays at VSS, and a change of the data pins charges no bitline. A write cycle keeps EVAL low,
so MATCH, VALID and ADDR hold the last search through it.

Search cycle
------------

While CLK is low, RST holds every matchline at VSS and PRE_N holds every reservoir at VDD. After CLK rises, SHR
shares each reservoir into its line, so ML settles near VDD·Cr/(Cr + Cml) and RML near VDD·Crr/(Crr + Crml).
Cr is two cmim units and Crr one, drawn in one array with the reference unit between them. The ML share
switch has two 0.3 µm fingers, so the share completes within 5 mV at every corner and crossing. RML carries ML's wire and its 32 search-device drains with
their gates held off, so it sits at its reference level whatever the key. The key then goes onto the search
lines. A missing bit discharges ML, and SAE fires the latch once the heaviest single miss (one missing bit under a
(1,1) key over 15 stored don't-care bits) has pulled ML well below RML. The bitlines stay at VSS in searches.

SHR opens once RST has fallen and the PRE_N driver has switched, and it closes after three long-channel inverters.
EVAL follows the end of the share through one inverter, and SAE follows EVAL through four stages, each a minimum
two-high NMOS stack like the compare path. The latch keeps its decision on QB, and MATCH is a NOR of QB and HOLD
on VDD, so MATCH is low while HOLD is high and holds the last search through a write.

.. image:: search_cycle_tt.png

The plot shows entry 14 of the search bench, an extracted row, at tt in two cycles: a single miss with 15 bits
masked after 200 µs of CLK low, and a full match that follows it. signoff keeps no waveforms of a whole run, so the
plot comes from ``signoff sim signoff/hub_match.toml search --corner tt`` on the circuits of commit a9058db, the
commit of the CI run named in Figures, whose search time at tt it repeats (2.0754 ns). After SAE the latch's
input pair lifts both lines as it resolves, which no decision sees. ``python3 -m hubmatch.plots search RUN_FOLDER
doc/search_cycle_tt.png --title TITLE`` draws it and needs matplotlib.

Power-down and wake-up
----------------------

While PD is high the PMOS header is off and VDDP is discharged. Gates on VDD hold RST and PRE_N in their CLK-low
state, clamp every wordline and MATCH low, reset the SR latch of every entry and reset the encoder, so VALID and
ADDR read 0. The cells and the reservoirs stay on VDD, so the stored patterns survive. CLK must stay low while PD
is high and for tWS (5 ns) after it falls, and the header recharges VDDP inside that time. MATCH stays low from the
release to the first search, and the first search after a wake-up is correct, whether it follows straight on or
comes after a write.

The wakeup bench measures the release of PD to the first correct MATCH (at most 20 ns, 8.30 ns at slow) and to the
first correct VALID, which the encoder registers on the first CLK fall (Figures).

A MATCH or VALID that rises for a moment while it must be low would wake the main core for nothing, and samples
alone can miss it. The wakeup bench therefore also takes the highest level of MATCH13 to MATCH15 (the slice's only MATCH
lines) and VALID over every span in which they must stay low:

- from halfway through each power-down, by when PD has clamped them, to the first SAE after the release for MATCH
  and to the CLK fall of that search for VALID;
- between neighbouring samples of the sequence that both expect the output at 0.

The project's own row holds the highest level under 10% of VDD at every corner. In the CI run named in Figures it
is 2.42% at fast, the most, and 2.07% at tt. In runs of commit 32896b8 at tt and slow the peaks were on MATCH14 as
PD rises (24.4 and 18.9 mV).

The macro bench searches with a fully masked key right before its second power-down, so the SR latch of every
entry holds Q=1 when PD rises, and every MATCH is checked high 0.2 ns before. Any MATCH that leaves the low band
between a release of PD and the first SAE after it counts as a wrong output. The case sets no latch by name, so it
runs alike on the extracted and on the schematic entry 15.

Drawn row
---------

.. image:: match_core_layout.png

The row (``layout/match_core.py``, drawn with the kit's PCells) holds 16 cells at a 4.0 µm pitch along ML, the
replica line RML beside it behind a VSS shield with its 32 held-off devices spread along it, and the sense block
at the row's end: the three cmim units in one line with the reference unit between the two reservoir units, the line
switches, and the latch with its input pair and both cross-coupled pairs split into common-centroid halves. The
row is 10.9 µm tall, with VSS rails on both edges, so abutted rows shield each other's lines. It passes the kit's
KLayout DRC deck with no error and matches its schematic in netgen, in the run named in Figures, and covers
1024 µm². The project's
own measurement of LU.b and of the wide-metal spacing rules (``make rules``) finds no violation in it.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - 85 C
     - worst case
   * - fast
     - ff
     - 1.32 V
     - -40 C
     - best case
   * - sf_cold
     - sf
     - 1.08 V
     - -40 C
     - best case
   * - fs_cold
     - fs
     - 1.08 V
     - -40 C
     - worst case

The search, margin and energy figures are those of entries 14 and 15 of the search bench, between live
neighbours and with the sense blocks of the other 13 entries on the row control lines, and the energy is entry 14's, each part from its own meter. The model's figures come from the model
bench (next section), which runs its own blocks at each corner. Its macro current is the sum of its parts, and the
whole macro on transistors draws more at tt.

.. include:: figures.rst

signoff's own table calls each row of the kind-models configuration "met on the schematic", while the cells of
those runs hold Magic's extraction of match_core. The figures above that involve match_core come from the
extracted row.

The macro bench holds every entry's sense path and MATCH output, the cells of bit 15 and the whole of entry 15
(the extracted row) in transistors, and the other 225 cells as their estimated loads.

.. image:: corners.png

The plot shows the matchline energy and the search time of the table at each corner, with the limits (30 fJ at tt
and 5 ns) dashed and the 3.5 ns stretch dotted. ``python3 -m hubmatch.plots corners build/signoff
doc/corners.png --title TITLE`` draws it from the CI run's folders.

The latch offset, measured on its own at slow with each device group alone mismatched, is on the page Offset of
the sense latch. The runs of each block's shortest bench at the crossings outside the locked corners are on the
page Runs at the crossings.

Model
-----

``hubmatch/model.py`` holds the macro's equations, and the model bench runs it at every corner with parameters
that it takes from its own runs at that corner, through the corner header and netlist that signoff gives it. Every
figure in this section comes from the model bench in the CI run named in Figures. Its runs:

- the drawn row as extracted, in the row bench's sequence, with a meter on every block;
- one search-line column, which is a search driver, the line's wire and the 16 cells it gates, beside an idle write
  driver and wordline driver;
- the sense latch (schematic) deciding between floating lines at 200 down to 50 mV, with SAE at the row's edge and
  the extraction's wiring on the latch's own nets;
- the latch's input pair in .noise;
- the encoder and the write decoder in the kit's standard cells at 20 MHz.

The equations:

- Swing. ML settles at Vs = VDD·Cr/(Cr + Cml) and RML at Vref = VDD·Crr/(Crr + Crml). Cr and Crr follow the kit's
  expression at the corner's cap scale, with the extraction's wiring of each reservoir node to VSS, and Cml and
  Crml are the line capacitances that the row run's shared levels imply (at tt 6.0 fF of reservoir, 1.7 fF of it wiring, and 13.4 fF of
  line, 10.0 fF of it the line's extracted wire). The bench prints the spread of Vs over the cap corners, which scale
  the reservoir and the wire by 0.9 to 1.1 with the junction and gate part of the line held (0.331 to 0.418 V at
  tt).
- Lines at SAE. A missing stack draws the mean current that the column run measures from Vs down to Vref, and
  below Vref ML decays with the time constant of one stack, divided among the missing stacks. Each inner node that
  a search device floats onto ML lifts it by the amount the row run's heaviest match shows and adds capacitance
  while ML falls. That capacitance is the one that leaves the row run's ML at SAE in its heaviest single miss
  (0.41 to 0.57 fF a node over the corners).
- Sense errors. A latch reads wrongly at the rate Q((dV - 15 mV)/sigma), where dV is the margin at SAE, 15 mV is
  the kickback budget and sigma combines the latch offset and noise. The offset is that of the whole latch at the
  sensing common mode, from the record of the offset runs (slow, 30 samples, on the page Offset of the sense
  latch), and it serves every corner since only slow was measured. The noise is an estimate from .noise, because
  ngspice's devices are silent in transient and it has no periodic noise analysis: the input pair's density with
  its drains held at 0.2 V, integrated from 10 MHz to 1/(2T), where T is the time from SAE to the latch outputs
  crossing 0.3 VDD at 50 mV.
- Delay. The search time is CLK to SAE, from the row run, plus the latch and its output, a + tau·ln(1 V/dV) fitted
  to the latch run for a match and for a miss, at the margin dV that the lines give. The model's slowest case is
  compared with the slowest search of its own row run at the same corner.
- Current. Each part's energy per search is its supply charge over one search with every key bit unmasked, less
  its idle current, times VDD, and the current is that energy at 20 M searches/s plus every part's idle current.
  The figure is the sum of the parts below under that workload. The whole macro on transistors draws more than
  this sum at tt, which the model's parts do not yet account for.

The parts of the current:

.. list-table::
   :header-rows: 1

   * - Part
     - What one search costs
   * - search lines
     - 16 drivers whose key bit is 1 and 16 whose bit is 0, each with its line and 16 cells
   * - write drivers, bitlines held at VSS
     - 32 drivers whose data pin rises or falls, with EN low
   * - phase generator and row control lines
     - the whole phase generator, which drives RST, PRE_N, SHR and SAE of 16 rows (the drawn one and 15 estimates)
       and EVAL of 32 search drivers
   * - sense latches
     - 16 decisions that each flip MATCH, an upper bound, since most entries keep their output
   * - reservoirs of the rows
     - 16 reservoir recharges
   * - encoder and decoder
     - one random MATCH word every search
   * - leakage
     - the idle current of every block, with the cells of 16 rows

.. image:: miss_sense_rate.png

The plot shows the model's rate of a miss read as a match against the number of mismatching bits, for the
heaviest key ((1,1) on every other bit, over stored don't cares) and for a masked key, at each corner. A single
miss under the heaviest key is the worst case at every corner. With two or more missing bits ML has reached VSS
well before SAE, so the rate no longer falls. The rate of a full match read as a miss, and the worst miss, are in
the table of Figures as log10 of the rate. ``python3 -m hubmatch.plots rates build/signoff
doc/miss_sense_rate.png --title TITLE`` draws the plot from the projections that the model bench writes beside its runs in the
CI run named in Figures.

Logic
-----

The encoder and the write decoder are SystemVerilog (``rtl/``), held together by hub_match_logic and mapped to the
kit's standard cells.

- The logic bench runs a self-checking testbench in Icarus on the RTL and on the gate netlist, with directed and
  fixed-seed random vectors against a model of the port table (lowest entry wins, VALID, one word select only while
  WLP is high). It counts every output that differs from the model, an unknown one too.
- The reset test asserts RESET_B with every other input unknown except WLP, which the phase generator holds low in
  power-down, and counts every output bit that is not 0 or 1.
- ``scripts/flow.py`` takes the logic through the kit's stock OpenROAD flow and times the routed design at the slow
  and fast Liberty corners with a 5% derate. The page The logic through the stock OpenROAD flow gives its
  constraints and paths.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Mismatches against the model, RTL and gates
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Router violations
     - 0
     - 0
   * - Worst setup slack, slow and fast, 5% derate
     - 0.0597 ns (slow)
     - at least 0
   * - Worst hold slack, slow and fast, 5% derate
     - 3.9836 ns (slow)
     - at least 0

The figures come from the CI run named in Figures. In the same run, signoff's fault check planted a reversed
priority (highest entry wins) in a copy, and the logic bench counted 25786 mismatches there.

Open items
----------

The figures below come from the extracted row in the CI run named in Figures, except the cost of a wider share
switch, which comes from scratch runs of the search bench at tt at commit e070b9f with the extracted row's
switch widened in its netlist.

- SAE to MATCH on a match takes 0.77 ns at ss, 1.08 V and -40 C, against the project's own stretch of 0.7 ns, which
  it meets at every locked corner (0.68 ns at slow). The StrongARM resolves a match most slowly there, with both
  of its inputs high and its thresholds at their highest.
- SHR falls 1.26 ns after CLK at slow, against the 1.1 ns of the plan. The share completes inside it at every
  corner and crossing, so a shorter SHR would need a wider share switch, at about 0.3 fJ per search at tt for each
  0.15 µm, against the 0.4 fJ left in the 21 fJ budget.
