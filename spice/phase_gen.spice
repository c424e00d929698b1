.subckt phase_sense_stage IN OUT VDDP VSS
XP1 slow_b IN VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; quick reset when EVAL falls
XN1 slow_b IN stack VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0142p pd=0.98u ps=0.34u ; min stack like the compare path, sets the delay
XN2 stack IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0142p as=0.051p pd=0.34u ps=0.98u ; as N1
XN3 VSS slow_b VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; gate load so the stack discharge dominates
XP2 OUT slow_b VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min
XN4 OUT slow_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; min
.ends phase_sense_stage

.subckt phase_gen CLK WE HOLD HOLDB RST PRE_N SHR EVAL SAE WLP VDDP VDD VSS

* CLOCK BUFFER
XP1 clock_b CLK VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; light load on the pin
XN1 clock_b CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; as P1
XP2 clock clock_b VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; six gate loads
XN2 clock clock_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; as P2

* RESET, ALWAYS ON
XP3 release_b clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; one gate load
XP4 release_b HOLDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as P3
XN3 release_b clock hold_stack VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.076p pd=2.28u ps=0.99u ; 2x for the series pair
XN4 hold_stack HOLDB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.076p as=0.272p pd=0.99u ps=2.28u ; hold device, no crowbar while VDDP is down
XP5 reset_b release_b VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; taper into the RST driver
XN5 reset_b release_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; as P5
XP6 RST reset_b VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 200 fF over 16 rows
XN6 RST reset_b VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; fast RST fall opens the share early

* PRECHARGE, ALWAYS ON
XP7 hold_top HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.095p as=0.34p pd=1.19u ps=2.68u ; hold device, no crowbar while VDDP is down
XP8 precharge_off clock_b hold_top VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.095p pd=2.68u ps=1.19u ; series pair
XN7 precharge_off clock_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min
XN8 precharge_off HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min
XP9 precharge_on precharge_off VDD VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u ; taper into the PRE_N driver
XN9 precharge_on precharge_off VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; fast PRE_N rise
XP10 PRE_N precharge_on VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u ; 40 fF over 16 rows
XN10 PRE_N precharge_on VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as P10

* SHARE PULSE
* Starts from the RST and PRE_N nets themselves, so the non-overlap holds at every corner.
XP11 precharge_sense PRE_N VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min
XN11 precharge_sense PRE_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; min
XP12 start_top RST VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.057p as=0.204p pd=0.79u ps=1.88u ; series pair
XP13 share_start precharge_sense start_top VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.79u ; series pair
XN12 share_start RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min
XN13 share_start precharge_sense VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min
XPS1 share_1 share_start VDDP VDDP sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long L sets the SHR width
XNS1 share_1 share_start VSS VSS sg13_lv_nmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; long L sets the SHR width
XPS2 share_2 share_1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long L sets the SHR width
XNS2 share_2 share_1 VSS VSS sg13_lv_nmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; long L sets the SHR width
XPS3 share_stop_b share_2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long L sets the SHR width
XNS3 share_stop_b share_2 VSS VSS sg13_lv_nmos w=0.15u l=0.25u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; long L sets the SHR width
XP14 share_b share_start VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; one gate load
XP15 share_b share_stop_b VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as P14
XN14 share_b share_start share_stack VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.79u ; 2x for the series pair
XN15 share_stack share_stop_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.057p as=0.204p pd=0.79u ps=1.88u ; as N14
XP16 SHR share_b VDDP VDDP sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 40 fF over 16 rows
XN16 SHR share_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as P16

* EVAL CLOCK
XPE1 eval_clock share_stop_b VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; keeps EVAL behind the SHR fall
XNE1 eval_clock share_stop_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeps EVAL behind the SHR fall

* WRITE ENABLE LATCH
* Opens only after eval_clock has fallen, so a WE edge launched on CLK fall cannot reach EVAL.
XP17 latch_open eval_clock VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; drives the latch clocks
XN17 latch_open eval_clock VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as P17
XP18 latch_hold latch_open VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as P17
XN18 latch_hold latch_open VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as P17
XP19 input_top WE VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.057p as=0.204p pd=0.79u ps=1.88u ; clocked input stage
XP20 write_b latch_hold input_top VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.79u ; as P19
XN19 write_b latch_open input_bottom VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.0285p pd=1.28u ps=0.49u ; as P19
XN20 input_bottom WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.0285p as=0.102p pd=0.49u ps=1.28u ; as P19
XP21 write write_b VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; two gate loads
XN21 write write_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as P21
XP22 keep_top write VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.0285p as=0.102p pd=0.49u ps=1.28u ; min keeper
XP23 write_b latch_open keep_top VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.0285p pd=1.28u ps=0.49u ; min keeper
XN22 write_b latch_hold keep_bottom VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0142p pd=0.98u ps=0.34u ; min keeper
XN23 keep_bottom write VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0142p as=0.051p pd=0.34u ps=0.98u ; min keeper

* EVAL
XP24 eval_b clock VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; one gate load
XP25 eval_b eval_clock VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as P24
XP26 eval_b write_b VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as P24
XN24 eval_b eval_clock eval_stack1 VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.306p as=0.0855p pd=2.48u ps=1.09u ; 3x for the series stack, eval_clock comes last
XN25 eval_stack1 clock eval_stack2 VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.0855p as=0.0855p pd=1.09u ps=1.09u ; as N24
XN26 eval_stack2 write_b VSS VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.0855p as=0.306p pd=1.09u ps=2.48u ; as N24
XP27 EVAL eval_b VDDP VDDP sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 32 search driver inputs
XN27 EVAL eval_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as P27

* SENSE ENABLE DELAY
* Each stage discharges a gate load through a minimum two-high NMOS stack, so the delay follows the compare path.
* Change the stage count to move SAE.
XS1 EVAL sense_1 VDDP VSS phase_sense_stage
XS2 sense_1 sense_2 VDDP VSS phase_sense_stage
XS3 sense_2 sense_3 VDDP VSS phase_sense_stage
XS4 sense_3 sense_ready VDDP VSS phase_sense_stage
XP28 sense_b sense_ready VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; one gate load
XP29 sense_b clock VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as P28
XN28 sense_b sense_ready sense_stack VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.79u ; 2x for the series pair
XN29 sense_stack clock VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.057p as=0.204p pd=0.79u ps=1.88u ; CLK fall drops SAE directly
XP30 SAE sense_b VDDP VDDP sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 16 latch tails, 30 fF
XN30 SAE sense_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as P30

* WRITE PULSE
XPW1 write_1 clock VDDP VDDP sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long L sets the WLP width
XNW1 write_1 clock VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; long L sets the WLP width
XPW2 write_2 write_1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long L sets the WLP width
XNW2 write_2 write_1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; long L sets the WLP width
XPW3 write_3 write_2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long L sets the WLP width
XNW3 write_3 write_2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; long L sets the WLP width
XPW4 write_4 write_3 VDDP VDDP sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long L sets the WLP width
XNW4 write_4 write_3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; long L sets the WLP width
XPW5 write_stop_b write_4 VDDP VDDP sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long L sets the WLP width
XNW5 write_stop_b write_4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; long L sets the WLP width
XP31 write_pulse_b clock VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; one gate load
XP32 write_pulse_b write VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; as P31
XP33 write_pulse_b write_stop_b VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; as P31
XN31 write_pulse_b clock write_stack1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.79u ; series stack of three
XN32 write_stack1 write write_stack2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.057p as=0.057p pd=0.79u ps=0.79u ; as N31
XN33 write_stack2 write_stop_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.057p as=0.204p pd=0.79u ps=1.88u ; as N31
XP34 WLP write_pulse_b VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u ; decoder inputs, about 10 fF
XN34 WLP write_pulse_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as P34
.ends phase_gen
