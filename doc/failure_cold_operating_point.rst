Cold operating point that did not converge
==========================================

In the first whole sign-off run (``.ci/run`` on commit 5640cb4, schematic), the search bench at fs_cold (1.08 V,
-40 C) and the wakeup bench at sf_cold found no operating point. The direct Newton iteration failed, then every
gmin and source step failed, the transient operating point stopped with "timestep too small", and ngspice left all
but the driven nodes at NaN, so both runs gave no figure. The other corners of the same benches converged.

First fix, which did not hold: a 1 TΩ shunt on every node (``rshunt=1e12``). It made both failing runs converge in
operating-point-only copies and in ``signoff sim``, but in the next whole run (commit eed2f65) the search bench at
sf_cold, which had converged before, failed the same way. A smaller gmin alone (1e-15) did not help either, and
``.nodeset`` in place of the ``.ic`` lines that store the cell patterns did not help.

What the copies showed: every failure starts with a failed direct Newton iteration, and gmin and source stepping
then fail after it. The likely reason, not proved further, is that the PSP models come in through OSDI and may not
limit Newton's voltage steps the way ngspice's own models do, so a first iteration can throw a node far outside
the rails, where a model gives NaN, and the stepping starts from that state. With the direct iteration skipped
(``noopiter``), dynamic gmin stepping starts from the zero state and converged in operating-point-only copies of
all 46 runs of the sign-off (macro, search and wakeup at five corners, cell_leakage, and the 30 mismatch samples),
with no shunt.

The sign-off configuration now sets ``noopiter`` for every bench and no shunt. It changes only the path to the
operating point, not the circuit or the solution it is held to.
