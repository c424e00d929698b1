* A block with one transistor of its own and two copies of a child, written for the tests of hubmatch/loads.py
.subckt parent_block A B OUT VDD VSS
XN1 OUT A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ w=9u in a comment
XC1 B OUT
+ VDD VSS child_gate
XC2 A OUT VDD VSS child_gate
XCAP OUT VSS cap_cmim w=1.145u l=1.145u
.ends parent_block
