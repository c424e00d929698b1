.subckt tcam_cell ML SL SLB WL BL1 BL1B BL0 BL0B VDD VSS

* ACCEPT1 BIT
* The bits are never read, so the pull-downs stay minimum and only the
* pull-ups are weakened (long L) for the write and for retention leakage.
XP1T ACCEPT1 NACCEPT1 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long L: weak against the access device, a third of the off current
XN1T ACCEPT1 NACCEPT1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum: longer L leaks more on this NMOS
XP1F NACCEPT1 ACCEPT1 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XP1T
XN1F NACCEPT1 ACCEPT1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XN1T
XA1T BL1 WL ACCEPT1 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ write margin at sf cold
XA1F BL1B WL NACCEPT1 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ as XA1T

* ACCEPT0 BIT
XP0T ACCEPT0 NACCEPT0 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XP1T
XN0T ACCEPT0 NACCEPT0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XN1T
XP0F NACCEPT0 ACCEPT0 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XP1T
XN0F NACCEPT0 ACCEPT0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XN1T
XA0T BL0 WL ACCEPT0 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ as XA1T
XA0F BL0B WL NACCEPT0 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ as XA1T

* COMPARE STACKS
* Minimum devices discharge the line well inside the sense delay, and
* anything wider only adds line capacitance and inner-node droop.
XS1 ML SL N1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ minimum: ML load and droop
XL1 N1 NACCEPT1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.68u ps=0.98u $ minimum: inner-node droop
XS0 ML SLB N0 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XS1
XL0 N0 NACCEPT0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.68u ps=0.98u $ as XL1

.ends tcam_cell
