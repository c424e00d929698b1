Model search time short of the extracted row
============================================

The first cut of the model bench took the latch and its output from a run of the schematic sense_latch alone,
with SAE driven by a 100 ps edge. Its search time came out short of the model bench's own run of the extracted row
at every corner: 12.8% at tt, 14.8% at slow and 15.3% at fs_cold, against the 15% of the model agreement row. The
row run showed the cause. After SAE the extracted latch took 0.82 ns to a match and 0.57 ns to a miss at tt, where
the schematic latch took 0.51 and 0.43 ns. The extraction puts 2 to 5 fF of wire on each of the latch's own nets
(5.0 fF on OUTX and OUTM, 4.7 fF on Q, 3.5 fF on MATCHB), and the row's SAE rises in 141 ps (10 to 90%) against the
80 ps of the latch run.

We now load the schematic latch's nets in the latch run with the capacitance that Magic's extraction of match_core
gives each of them, read from the netlist that signoff hands the bench, and drive SAE with the slew that the row
run measures. The model then lies within 1.9 to 5.3% of the row run, above it at every corner (CI run of commit
3b08ac5, the HUB-MATCH datasheet, section Figures).

The first latch run also asked for decisions at 20 and 10 mV. At tt the 10 mV decision to a match went the wrong
way, because the latch's kickback lands on two floating lines of different capacitance (ML about 11 fF, RML less)
and offsets the input by more than 10 mV. The row never senses less than about 140 mV, so the fit now uses
differences from 200 down to 50 mV.

These first-cut figures come from runs of the model bench with `signoff sim` on its first cut, before it was
committed, outside CI.
