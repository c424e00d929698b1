.subckt search_driver K EVAL SL VDDP VSS

* KEY GATE
XP1 select_b K VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min, drives one inverter
XP2 select_b EVAL VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min, keeps EVAL load near 1 fF
XN1 select_b EVAL stack VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.79u $ EVAL arrives last, so it sits at the output
XN2 stack K VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.114p as=0.408p pd=1.39u ps=3.08u $ K settles long before EVAL, so width here loads nothing on the path

* LINE DRIVER
XP3 SL select_b VDDP VDDP sg13_lv_pmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u $ 20 fF line, the search lines' rise is on the search path
XN3 SL select_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fall only ends the cycle
.ends search_driver
