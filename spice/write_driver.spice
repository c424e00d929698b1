.subckt write_driver D EN BL BLB VDDP VSS

* DATA INVERTER
XP1 data_b D VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives one enable gate
XN1 data_b D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min

* ENABLE GATES
* EN low holds both gate outputs high, so BL and BLB both sit at VSS outside a write.
XP4 bl_b D VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives one bitline driver
XP5 bl_b EN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as P4
XN4 bl_b EN bl_stack VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.79u $ 2x for the series pair
XN5 bl_stack D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.057p as=0.204p pd=0.79u ps=1.88u $ as N4
XP6 blb_b data_b VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as P4
XP7 blb_b EN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as P4
XN6 blb_b EN blb_stack VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.79u $ as N4
XN7 blb_stack data_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.057p as=0.204p pd=0.79u ps=1.88u $ as N4

* BITLINE DRIVERS
XP2 BL bl_b VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 15 fF line, settles well before WL opens
XN2 BL bl_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ overpowers the cell pull-up through the access device
XP3 BLB blb_b VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as P2
XN3 BLB blb_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as N2
.ends write_driver
