Offset of the sense latch
=========================

The sense latch is a StrongARM with a PMOS input pair, a PMOS and an NMOS cross pair, and no trim. Its
input-referred offset was budgeted per device group in the design review (finding R5), and is measured here on one
latch by itself.

The figures come from the schematic, in the run of 2026-12-26 on commit 5cd0c75 with uncommitted changes, at the
corner slow (ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs) over 30 fixed-seed mismatch samples. ``make
latch-offset`` repeats the run and writes this page again.

Method
------

The bench (latch_offset) holds the latch, the 4.5 fF route of MATCH and the three encoder gates that MATCH drives.
SAE and HOLD are driven with 100 ps edges and the inputs are held at fixed levels, each through 200 ohm. The
supplies VDDP and VDD are both at the corner's supply. In every run the input difference is bisected in 11 steps
over +-80 mV, and the run fails where either end of that range decides the wrong way. The offset is the difference
INP - INN at which MATCH turns from low to high, so a positive offset needs ML that much above RML to read a match.

Each sample is measured with every device mismatched (all), with one group alone mismatched, with none, and with
all once more at the end. We check that none is alike in every sample and that the repeat equals all in every
sample, so the mismatch of a sample holds across the resets of its run and leaves a group that is switched off. The
kit draws no value for a device held nominal, so a group alone takes other draws than the same group within all.
The groups are therefore compared with all through their sigmas, never sample by sample.

Note that the inputs are held by the bench, so the kickback onto ML and RML is not in these figures. It is budgeted
on its own at 15 mV. The hand estimates below are those of the design review's first budget (finding R5), and the
two cross pairs' estimates stand before the gain of the input pair divides them.

Results
-------

Offset at an input common mode of 300 mV, in mV:

.. list-table::
   :header-rows: 1

   * - Case
     - Mismatched
     - Mean
     - Sigma
     - Worst
     - Hand estimate of sigma
   * - all
     - every device of the latch
     - -0.51
     - 9.06
     - 19.57 (sample 24)
     - 13.5
   * - input
     - input pair XPIP, XPIN
     - -0.99
     - 7.68
     - -14.80 (sample 21)
     - 6.4
   * - cross_p
     - PMOS cross pair XPCL, XPCR
     - -0.63
     - 4.81
     - -9.88 (sample 23)
     - 6.8
   * - cross_n
     - NMOS cross pair XNCL, XNCR
     - -1.77
     - 4.38
     - -9.73 (sample 30)
     - 9.8
   * - rest
     - tail, enable, resets, SR latch and output
     - -1.03
     - 0.68
     - -1.99 (sample 6)
     -
   * - none
     - none
     - -0.98
     - 0.00
     - -0.98 (sample 1)
     -
   * - again
     - every device, measured again last
     - -0.51
     - 9.06
     - 19.57 (sample 24)
     -

Sigma of each case at each common mode, with the mean and the worst sample of all, in mV:

.. list-table::
   :header-rows: 1

   * - Figure
     - 250 mV
     - 300 mV
     - 450 mV
   * - sigma of all
     - 10.33
     - 9.06
     - 7.00
   * - sigma of input
     - 7.80
     - 7.68
     - 7.58
   * - sigma of cross_p
     - 6.12
     - 4.81
     - 2.05
   * - sigma of cross_n
     - 5.06
     - 4.38
     - 3.22
   * - sigma of rest
     - 0.81
     - 0.68
     - 0.39
   * - groups in quadrature
     - 11.16
     - 10.09
     - 8.50
   * - mean of all
     - -0.85
     - -0.51
     - 0.39
   * - worst of all
     - 20.82 (sample 24)
     - 19.57 (sample 24)
     - 17.38 (sample 24)

The largest sigma of all is 10.33 mV (at 250 mV), within the limit of 16 mV. With it the sense margins need 4.5
sigma plus 15 mV of kickback, 61.5 mV, against the 87 mV that they are designed for. The worst sample at 300 mV is
sample 24 with 19.57 mV.
