Drawn row slower and costlier than its schematic
================================================

The first drawn row passed DRC and LVS, but its extracted netlist missed two rows that the schematic met. The
table gives scratch runs (``signoff sim``) of the search bench at tt and of the row bench at slow: on the schematic
at commit 274bd02, on the extracted first drawn row (the layout merged in commit 0be8dab), and on the extracted row
after the fix (commit 814fd12).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - First drawn row
     - Drawn row after the fix
   * - Vs and Vref after the share, tt
     - 0.42 and 0.18 V
     - 0.48 and 0.31 V
     - 0.44 and 0.24 V
   * - Matchline energy at tt
     - 16.9 fJ
     - 30.6 fJ
     - 20.8 fJ
   * - Search time of the row bench at slow
     - 3.9 ns
     - 5.58 ns
     - 4.56 ns
   * - Worst margin of the row bench at slow
     - 190 mV
     - 56 mV
     - 146 mV

The cause was wiring in the sense block. The reservoir node carried 8.1 fF and the reference node 4.9 fF of wire,
most of it Metal4 running under the Metal5 bottom plates of the cmim units, which sit at VSS. That charge is taken
from VDD and shared into the lines every search, so it raised Vs and, worse, Vref (the reference unit itself is only
2.15 fF), which cut Vs - Vref at the 1.08 V corners to about 0.1 V. The latch's two outputs ran side by side with
5.1 fF between them, and each carried over 9 fF, which slowed its regeneration from the small margin further. The
control trunks RST, PRE_N and SHR ran next to each other and cost about 4 to 5 fJ each.

The fix was in the drawing alone, with no device changed:

- the reservoir units join on TopMetal1 and each node comes down one via stack straight to its share switch, with
  nothing under a plate (reservoir node 3.8 fF and reference node 1.9 fF of wire);
- the latch's PMOS and NMOS pairs are each one ABBA chain about OUTM, with XL and XR inside the diffusion and OUTX
  and OUTM on opposite sides of the chains (OUTX to OUTM now 0.35 fF);
- the control nets are short stubs at their gates (RST 0.7, PRE_N 0.7 and SHR 1.3 fF).

The reference node still carries almost as much wire as its unit, because a unit with its 1.64 um TopMetal1 pad and
one via stack down to Metal1 costs about 0.9 fF by itself. Vref therefore sits above the 0.18 V of the plan, and
the match margin at 1.08 V is about 140 mV instead of 200. The datasheet gives the figures of the CI run.
