Incomplete share at the end of SHR
==================================

The row bench prints how far ML and RML fall short of a complete share when SHR starts to close: the gap still
open between the line and its reservoir, scaled by the line's share of the charge that has moved. With three
reservoir units and a single 0.3 µm share switch, RML settled at every corner and ML did not. These figures come
from scratch runs of the row bench on the extracted row at commit e070b9f, at the locked corners and at three
crossings:

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - ML short of a complete share (mV)
   * - tt
     - 8.6
   * - slow
     - 33.1
   * - fast
     - 1.8
   * - sf_cold
     - 44.6
   * - fs_cold
     - 47.2
   * - tt, 1.08 V, -40 C
     - 47.0
   * - ss, 1.08 V, -40 C
     - 80.9

Cause
-----

The share switch is an NMOS whose source is ML, so its overdrive at the end of the share is VDD - Vs less a
threshold raised by the body effect. The drawn wiring of the reservoir node added 3.8 fF to its three 2.15 fF units,
which put a complete share near 0.42 V at 1.08 V. At -40 C that leaves the switch about 0.1 V of overdrive. A DC
sweep of the kit's model of the switch alone at ss and -40 C (a scratch deck) gives about 85 kOhm with ML at 0.4 V, so the last part of the share ran with a
time constant near 0.4 ns against an SHR of about 0.6 ns. On the schematic, with less line
capacitance and so a higher Vs, a wider switch hardly helped (117 mV short at slow with 0.3 µm, 90 mV with
0.8 µm, in scratch runs of the row bench on the schematic at commit e070b9f), which is what a switch near its threshold does.

Attempts
--------

- Wider switch alone. The extracted row's netlist was edited to a 0.6, 0.9 and 1.2 µm switch in scratch runs at
  ss, 1.08 V, -40 C: 36, 18 and 12 mV short. The drawn two-finger 0.6 µm switch with three units (a scratch run
  of the row bench on that layout, not committed) left 44 mV at ss, 1.08 V, -40 C, 12 mV at sf_cold and fs_cold,
  5.2 mV at slow, took the matchline energy at tt to 21.96 fJ, over the 21 fJ budget, and the SAE slack at fast
  to 0.193 ns.
- The reservoir's bridge over the reference on TopMetal2 in place of the TopMetal1 strip above the array. Magic
  extracted 3.97 fF of wiring on the reservoir node against 4.11 fF with the strip, too little to matter, so the
  strip was kept.
- Two reservoir units in place of three, with the two-finger switch. The node's wiring drops to 3.4 fF, a complete
  share sits near 0.35 V at 1.08 V, and the switch keeps about 0.2 V of overdrive.

Fix
---

The reservoir is two units on ML and one on RML (Cr Crr Cr in one line, so the reference unit sits at the array's
centre), and the ML share switch is two 0.3 µm fingers either side of the reservoir's drain. SHR keeps its width.
The matchline energy at tt fell to 20.38 fJ in a scratch run of the search bench at commit c81a889 (reservoir
12.63 fJ, SHR 4.01 fJ).

Two smaller repairs followed from the wider runs:

- The crossing runs now include ff at 1.32 V and 85 C, which no earlier run held. There the heaviest single miss
  crossed Vref - 87 mV only 0.196 ns before SAE, so the pull-down stack before the SAE driver was narrowed from
  0.4 to 0.34 µm (0.205 ns there, and 18 ps more search time at slow, in scratch runs of the edited deck).
- The wider switch adds 0.3 µm of gate to SHR in every row. Once the estimated loads of the other 15 rows in the
  bench views carried it (40.5 fF on SHR instead of 31.2 fF), SHR fell later against the search lines and the slack
  at ff, 1.32 V, 85 C dropped back to 0.196 ns. The SHR driver was widened from 3 and 1.5 µm to 4 and 2 µm.

In the crossing runs of commit de8c7e7 (Runs at the crossings), ML is at most 1.7 mV short at every process corner
at both supply ends and both temperature ends, the most at ss, 1.08 V, -40 C. The worst margin at SAE of the row
bench is 129 mV (ss with best-case passives) and the least SAE slack 0.202 ns (ff, 1.32 V, 85 C). The figures of
the CI run are in the datasheet.
