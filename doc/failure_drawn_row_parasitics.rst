Drawn row slower and costlier than its schematic
================================================

The first drawn row passed DRC and LVS, but its extracted netlist missed two rows that the schematic met. In
scratch runs of the search bench at tt and of the row bench at slow (``signoff sim``, on the extracted row of the
layout merged in commit 0be8dab):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - First drawn row
   * - Vs and Vref after the share, tt
     - 0.42 and 0.18 V
     - 0.48 and 0.31 V
   * - Matchline energy at tt
     - 16.9 fJ
     - 30.6 fJ
   * - Search time of the row bench at slow
     - 3.9 ns
     - 5.58 ns
   * - Worst match margin of the row bench at slow
     - 190 mV
     - 56 mV

The cause was wiring in the sense block. The reservoir node carried 8.1 fF and the reference node 4.9 fF of wire,
most of it Metal4 running under the Metal5 bottom plates of the cmim units, which sit at VSS. That charge is taken
from VDD and shared into the lines every search, so it raised Vs and, worse, Vref (the reference unit itself is only
2.15 fF), which cut Vs - Vref at the 1.08 V corners to about 0.1 V. The latch's two outputs ran side by side with
5.1 fF between them, and each carried over 9 fF, which slowed its regeneration from the small margin further. The
control trunks RST, PRE_N and SHR ran next to each other and cost about 4 to 5 fJ each.

The fix was in the drawing alone, with no device changed:

- the reservoir units join on TopMetal1 and each node comes down one via stack to its switches, with nothing under
  a plate;
- the latch's PMOS and NMOS pairs are each one ABBA chain about OUTM, with XL and XR inside the diffusion and OUTX
  and OUTM on opposite sides of the chains (OUTX to OUTM now 0.35 fF);
- the control nets are short stubs at their gates.

The figures after the fix are those of the datasheet.
