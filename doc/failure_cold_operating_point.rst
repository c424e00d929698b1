Cold operating point that did not converge
==========================================

In the first whole sign-off run, the search bench at fs_cold (1.08 V, -40 C) and the wakeup bench at sf_cold found
no operating point. Every gmin and source step failed, the transient operating point stopped with "timestep too
small", and ngspice left all but the driven nodes at NaN, so both runs gave no figure. The same benches converged
at tt, slow and fast, and at the other cold corner. An operating-point-only copy of the search deck at fs_cold
converged when the ``.ic`` lines that store the cell patterns were taken out, and also, with them kept, when every
node got a 1 TΩ shunt to ground (``rshunt=1e12``); a smaller gmin alone (1e-15) did not help. The likely cause,
not proved further, is a nearly singular matrix: at -40 C the stored cell nodes that ``.ic`` pins see only
femtoampere-scale leakage on the nodes around them, and Newton's steps diverge before gmin stepping can hold them.

The sign-off configuration now sets ``rshunt=1e12`` for every bench. A shunt draws 1.2 pA at 1.2 V, which is about
0.2 % of the 2.4 nA that one cell leaks at fast and 85 C, and far below every charge that a search moves in a
cycle. Its current comes from the supply in the end, so it can only add to the leakage and energy figures.
