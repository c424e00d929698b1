.subckt phase_sense_stage IN OUT VDDP VSS
XP1 slow_b IN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ quick reset when EVAL falls
XN1 slow_b IN stack VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0142p pd=0.98u ps=0.34u $ min stack like the compare path, sets the delay
XN2 stack IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0142p as=0.051p pd=0.34u ps=0.98u $ as N1
XN3 VSS slow_b VSS VSS sg13_lv_nmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ gate load so the stack discharge dominates
XP2 OUT slow_b VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min
XN4 OUT slow_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ min
.ends phase_sense_stage
