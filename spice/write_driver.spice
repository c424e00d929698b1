.subckt write_driver D BL BLB VDDP VSS

* DATA INVERTER
XP1 data_b D VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives one bitline driver
XN1 data_b D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min

* BITLINE DRIVERS
XP2 BL data_b VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 15 fF line, settles well before WL opens
XN2 BL data_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ overpowers the cell pull-up through the access device
XP3 BLB D VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as P2
XN3 BLB D VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as N2
.ends write_driver
