Matchline energy over its limit
===============================

The specification allows 30 fJ per entry per search at tt, the worse of match and miss, latch excluded. The
first cut measures 34.9 fJ on the schematic in the search bench at tt, in the CI run of commit 8d7a25e, with each
part taken from its own meter:

.. list-table::
   :header-rows: 1

   * - Part
     - Full match (fJ)
     - Single miss (fJ)
   * - Reservoir recharge from VDD
     - 16.95
     - 16.96
   * - RST wire and gates
     - 12.50
     - 12.48
   * - PRE_N
     - 2.10
     - 2.10
   * - SHR
     - 3.37
     - 3.36
   * - Total
     - 34.92
     - 34.89

Attempt 1 (this first cut): the replica stacks of two mirrored columns share one inner node and one RST device,
so RST drives 8 replica gates instead of 32. RST is still the second largest part, and most of it is the
estimated 5.6 fF of row wire. The row stays in signoff/pending with this figure.

What we know for the next attempts:

- A 3 and 1 unit reservoir with no ballast gave 26.7 fJ in a scratch run of match_core alone at tt, with margins
  of 160 and 187 mV at tt and 133 and 166 mV at slow. It departs from the 5 and 2 unit plan, so it needs the
  same review as any change of the architecture before it is taken.
- One replica shared by two neighbouring entries would halve the replica's reservoir, RST gates and RST wire, at
  the cost of twice the kickback on RML and a drawn unit that spans two rows.
- The RST wire figure is an estimate. The drawn row will replace it, and it may move the total either way.

Attempt 2 took the first and third of these, after the plan was reviewed again (R16 to R19 in the design
review). The reservoir is three units on ML and one on RML with no unit on any line, RML carries 32
search-device drains whose gates sit at VSS instead of active stacks, RST reaches only the two line resets of
the sense block, and the share switch on ML is cut from 0.6 to 0.3 um. On the schematic, in a scratch run of
the search bench at commit 274bd02:

.. list-table::
   :header-rows: 1

   * - Part
     - Full match at tt (fJ)
   * - Reservoir recharge from VDD
     - 10.00
   * - RST wire and gates
     - 2.19
   * - PRE_N
     - 2.11
   * - SHR
     - 2.61
   * - Total
     - 16.91

The single miss gives 16.90 fJ. Both margins stayed above 155 mV at every corner in the same runs, so the
change costs no sense margin.

The row names the extracted row. The first drawn row measured 30.6 fJ, because of wiring on the reservoir nodes and
the control nets (the note Drawn row slower and costlier than its schematic). After that was redrawn, a scratch run
of the search bench at tt on the extracted row (commit 814fd12) gave 20.8 fJ: 14.0 reservoir, 2.0 RST, 1.8 PRE_N
and 3.1 SHR. The datasheet gives the figure of the CI run.
