Supply node named like the corner parameter
===========================================

The first slice benches named the supply node ``vdd``, the same as the parameter that every corner sets. In
ngspice the two entries whose instance lines named that node directly (13 and 15) were not connected to the
supply. A node called ``{vdd}`` appeared in the run instead, and those entries were fed at about 0.92 V through
leakage. Their MATCH outputs sat between the rails, and the mismatch bench at tt counted three to seven sense
errors. Entry 14, fed through its own meter, worked.

The supply node of every bench is now ``vsupply``, driven by the source ``vdd`` at ``{vdd}``. No node of the
project shares a name with a parameter. The same mismatch bench at tt then gave no sense error.
