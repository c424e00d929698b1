.subckt wordline_driver WS HOLD WL VDDP VDD VSS

* SELECT BUFFER
XP1 select_b WS VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the decoder output
XN1 select_b WS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min

* WORDLINE DRIVER
XP2 WL select_b VDDP VDDP sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 35 fF line, rise well inside the write pulse
XN2 WL select_b VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ fast close at the end of WLP

* POWER-DOWN CLAMP
XN3 WL HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds WL low against leakage only, VDDP is down
.ends wordline_driver
