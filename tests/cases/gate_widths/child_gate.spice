* The child of parent_block, written for the tests of hubmatch/loads.py
.subckt child_gate IN OUT VDD VSS
+ skew=1
XP OUT IN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XN OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends child_gate

* A second subcircuit in the same file, whose gates are not the child's
.subckt child_other IN VSS
XN2 VSS IN VSS VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
.ends child_other
