Supply node read as a parameter
===============================

ngspice reads a node name that stands past the 99th node of an instance line as a parameter when the name is
also a parameter's. Every bench sets the parameter ``vdd``, and the supply of the wide blocks was the node
``VDD`` near the end of their port lists. Such a node was quietly replaced by a new node called ``{vdd}``, which
nothing drove.

We met it twice, both times on the schematic in ``signoff sim`` runs at tt of first-cut benches that were changed
since. In the first slice benches, entries 13 and 15 named the top-level node ``vdd`` at node 108 of
their instance lines and ran from about 0.92 V through leakage. Their MATCH outputs sat between the rails and the
mismatch bench at tt counted three to seven sense errors, while entry 14, fed through its own meter on the node
``vdd14``, worked. In the first macro bench the whole array lost its VDD the same way at node 136 of the
``match_array`` instance. Every latch resolved, but no MATCH output rose, and the bench counted 255 wrong outputs
at tt. A search of the expanded netlist (``listing e``) for ``{vdd}`` showed the cause. A deck with 100 plain
nodes and the supply last reproduces it, and the same deck with 96 does not.

Every subcircuit with 100 ports or more (match_core, match_array, hub_match and the bench's entry_slice) now
takes VDDP, VDD and VSS first, and the benches name their supply node ``vsupply``. The test
``tests/test_netlists.py`` fails on any instance line that names a parameter past node 99.
