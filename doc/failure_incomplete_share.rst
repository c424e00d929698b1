Incomplete share at the end of SHR
==================================

The plan sized the ML share switch (XNS, 0.3/0.13 µm) to settle five times over inside SHR at slow, and the search
time work meant to shorten SHR on that basis. The row bench now prints how far ML and RML fall short of a complete
share when SHR starts to close: the gap still open between the line and its reservoir, scaled by the line's share
of the charge that has moved. RML settles completely at every corner. ML does not:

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
   * - ss_cold
     - 80.9
   * - ss_bcs
     - 12.9
   * - ff_hot_low
     - 1.3
   * - ff_wcs
     - 8.6

The locked corners come from scratch runs of the row bench on the extracted row at commit bddeaef, and the
crossings from the run of ``make crossings`` at the same commit (Runs at the crossings). The figures before that
commit were the same within 2.2 mV, because the pulse and the switch did not change.

The cause is the switch's overdrive. Its source is ML, so as ML rises toward Vs (about 0.4 V) its gate-source
voltage falls to about 0.7 V at 1.08 V, only a little above the threshold of a slow, cold NMOS with its body
effect, and the last part of the share runs with a time constant of about 0.2 ns at slow. RML has half the series
capacitance and sits lower, so its switch keeps more overdrive.

The margins already include the shortfall, so every sense margin row holds (112.6 mV at ss_cold, the least).
A 0.6 µm switch would bring the share within a few mV, but it costs 1.0 fJ per search at tt (schematic search
bench, 9.91 to 10.90 fJ, a scratch run), which takes the extracted row over the 21 fJ budget of the search time
work. We kept the switch and the pulse, and did not shorten SHR, so that the shortfall grows no further. The row
share_shortfall (at most 5 mV) stays a stretch row in the project's own limits and in the pending list. A lower
energy for the SHR and reference wiring would pay for a wider switch.
