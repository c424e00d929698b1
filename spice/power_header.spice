.subckt power_header PD VDDP HOLD HOLDB VDD VSS

* PD BUFFERS
XP1 down_b PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the pin
XN1 down_b PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min
XP2 down down_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ drives the discharge, gate driver and hold logic
XN2 down down_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ turns the discharge off before the header opens

* HEADER GATE DRIVER
XP3 gate_b down VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ one gate load
XN3 gate_b down VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min
XP4 gate gate_b VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ closes the header within a few hundred ps
XN4 gate gate_b VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u $ weak on purpose, the slow gate fall limits the inrush

* HEADER
XP5 VDDP gate VDD VDD sg13_lv_pmos w=120u l=0.13u ng=24 ad=20.4p as=22.1p pd=128.16u ps=138.84u $ about 25 ohm at slow, 2 mA peaks under 60 mV

* VDDP DISCHARGE
XN5 VDDP down VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ empties VDDP in about 10 ns, small crowbar at the PD edges

* VDDP DECAP
XC1 VDDP VSS cap_cmim w=14u l=14u $ 0.3 pF each, carries the search line edges
XC2 VDDP VSS cap_cmim w=14u l=14u $ as C1
XC3 VDDP VSS cap_cmim w=14u l=14u $ as C1
XC4 VDDP VSS cap_cmim w=14u l=14u $ as C1

* VDDP DETECTOR
* No hold device here because the detector must see VDDP. It conducts only while VDDP passes mid-rail.
XP6 low VDDP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ strong side
XN6 low VDDP VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak side lifts the trip point above mid-rail
XP7 low_b low VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min
XN7 low_b low VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ min
XP8 low_late low_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min
XN8 low_late low_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ min

* HOLD
XP9 hold_top down VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.114p as=0.408p pd=1.39u ps=3.08u $ series pair of the NOR
XP10 run low_late hold_top VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.114p pd=3.08u ps=1.39u $ as P9
XN9 run down VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min
XN10 run low_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min
XP11 HOLD run VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 16 clamps and latches on HOLD
XN11 HOLD run VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ release edge of HOLD
XP12 run_b run VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ one gate load
XN12 run_b run VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min
XP13 HOLDB run_b VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ release edge of HOLDB
XN13 HOLDB run_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 16 hold devices on HOLDB
.ends power_header
