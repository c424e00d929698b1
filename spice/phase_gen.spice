.subckt phase_gen CLK WE HOLD HOLDB RST PRE_N SHR EVAL SAE WLP WRITE_EN VDDP VDD VSS

* CLOCK BUFFER
XP1 clock_b CLK VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ drives the RST gate and the clock inverter
XN1 clock_b CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as P1
XP2 clock clock_b VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u $ six gate loads
XN2 clock clock_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as P2

* RESET, ALWAYS ON
XP3 hold_top HOLD VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.19p as=0.68p pd=2.19u ps=4.68u $ hold device, no crowbar while VDDP is down
XP4 release clock_b hold_top VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.19p pd=4.68u ps=2.19u $ series pair into the RST driver
XN3 release clock_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ RST rise is not critical
XN4 release HOLD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as N3
XP5 RST release VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 200 fF over 16 rows
XN5 RST release VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ fast RST fall opens the share early

* PRECHARGE, ALWAYS ON
XP6 precharge_on clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ one gate load
XP7 precharge_on HOLDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as P6
XN6 precharge_on clock hold_stack VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.095p pd=2.68u ps=1.19u $ 2x for the series pair, fast PRE_N rise
XN7 hold_stack HOLDB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.095p as=0.34p pd=1.19u ps=2.68u $ hold device, no crowbar while VDDP is down
XP8 PRE_N precharge_on VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 40 fF over 16 rows
XN8 PRE_N precharge_on VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as P8

* SHARE PULSE
* Started from the RST net and from the input of the PRE_N driver. PRE_N is at half swing before
* share_start rises, and SHR opens two stages later, 0.23 ns after PRE_N at slow.
XP10 start_top RST VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.114p as=0.408p pd=1.39u ps=3.08u $ series pair
XP11 share_start precharge_on start_top VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.114p pd=3.08u ps=1.39u $ series pair
XN10 share_start RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min
XN11 share_start precharge_on VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min
XP12 share_1 share_start VDDP VDDP sg13_lv_pmos w=0.3u l=0.42u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L sets the SHR width
XN12 share_1 share_start VSS VSS sg13_lv_nmos w=0.15u l=0.42u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long L sets the SHR width
XP13 share_2 share_1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.42u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as P12
XN13 share_2 share_1 VSS VSS sg13_lv_nmos w=0.15u l=0.42u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as N12
XP14 share_stop_b share_2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.42u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as P12
XN14 share_stop_b share_2 VSS VSS sg13_lv_nmos w=0.15u l=0.42u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as N12
XP15 share_b share_start VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the SHR inverter
XP16 share_b share_stop_b VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as P15
XN15 share_b share_start share_stack VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.095p pd=2.68u ps=1.19u $ 2x for the series pair
XN16 share_stack share_stop_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.095p as=0.34p pd=1.19u ps=2.68u $ as N15
XP17 SHR share_b VDDP VDDP sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 45 fF over 16 rows, each with two ML share fingers
XN17 SHR share_b VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ SHR off before a missing ML falls, 0.2 ns of SAE slack at ff, 1.32 V, 85 C

* EVAL CLOCK
XP20 eval_clock share_stop_b VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ one stage, the search lines still rise 0.25 ns after SHR falls at slow
XN20 eval_clock share_stop_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as P20

* WRITE ENABLE LATCH
* The latch opens only after clock and eval_clock have both fallen, because a WE
* edge launched on CLK fall must not reach EVAL.
XP21 open_top clock VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.076p as=0.272p pd=0.99u ps=2.28u $ series pair, drives the latch clocks
XP22 latch_open eval_clock open_top VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.076p pd=2.28u ps=0.99u $ as P21
XN21 latch_open clock VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ closes the latch as CLK rises
XN22 latch_open eval_clock VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ min
XP23 latch_hold latch_open VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the latch clocks
XN23 latch_hold latch_open VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as P23
XP24 input_top WE VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.057p as=0.204p pd=0.79u ps=1.88u $ clocked input stage
XP25 write_b latch_hold input_top VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.79u $ as P24
XN24 write_b latch_open input_bottom VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.0285p pd=1.28u ps=0.49u $ as P24
XN25 input_bottom WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.0285p as=0.102p pd=0.49u ps=1.28u $ as P24
XP26 write write_b VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ write pulse gate, keeper and WRITE_EN buffer
XN26 write write_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as P26
XP27 keep_top write VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.0285p as=0.102p pd=0.49u ps=1.28u $ min keeper
XP28 write_b latch_open keep_top VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.0285p pd=1.28u ps=0.49u $ min keeper
XN27 write_b latch_hold keep_bottom VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0142p pd=0.98u ps=0.34u $ min keeper
XN28 keep_bottom write VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0142p as=0.051p pd=0.34u ps=0.98u $ min keeper

* WRITE ENABLE BUFFER
XP47 write_buffer_b write VDDP VDDP sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the WRITE_EN inverter
XN47 write_buffer_b write VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as P47
XP48 WRITE_EN write_buffer_b VDDP VDDP sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 32 write driver enables and the row wire, 140 fF
XN48 WRITE_EN write_buffer_b VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as P48

* EVAL
XP29 eval_b clock VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ one gate load
XP30 eval_b eval_clock VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as P29
XP31 eval_b write_b VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as P29
XN29 eval_b eval_clock eval_stack1 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.476p as=0.133p pd=3.48u ps=1.59u $ series stack of three into the 3.6 um EVAL driver, eval_clock comes last
XN30 eval_stack1 clock eval_stack2 VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.133p as=0.133p pd=1.59u ps=1.59u $ as N29
XN31 eval_stack2 write_b VSS VSS sg13_lv_nmos w=1.4u l=0.13u ad=0.133p as=0.476p pd=1.59u ps=3.48u $ as N29
XP32 EVAL eval_b VDDP VDDP sg13_lv_pmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u $ 32 search driver inputs
XN32 EVAL eval_b VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as P32

* SENSE ENABLE DELAY
* Each stage discharges a gate load through a minimum two-high NMOS stack to follow the compare path.
* One stage adds about 0.15 ns at tt and 0.24 ns at slow. With four stages the heaviest single miss
* on the drawn row is below Vref - 87 mV 0.2 ns before SAE at ff, 1.32 V, 85 C, the least of every
* corner and crossing.
XS1 EVAL sense_1 VDDP VSS phase_sense_stage
XS2 sense_1 sense_2 VDDP VSS phase_sense_stage
XS3 sense_2 sense_3 VDDP VSS phase_sense_stage
XS4 sense_3 sense_ready VDDP VSS phase_sense_stage
XP33 sense_b sense_ready VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ one gate load
XP34 sense_b clock VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as P33
XN33 sense_b sense_ready sense_stack VSS sg13_lv_nmos w=0.34u l=0.13u ad=0.116p as=0.032p pd=1.36u ps=0.53u $ narrow: keeps 0.2 ns of slack at ff, 1.32 V, 85 C, the least of every corner and crossing
XN34 sense_stack clock VSS VSS sg13_lv_nmos w=0.34u l=0.13u ad=0.032p as=0.116p pd=0.53u ps=1.36u $ CLK fall drops SAE directly
XP35 SAE sense_b VDDP VDDP sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 16 latch tails, 30 fF
XN35 SAE sense_b VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as P35

* WRITE PULSE
XP36 write_1 clock VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L sets the WLP width
XN36 write_1 clock VSS VSS sg13_lv_nmos w=0.15u l=0.6u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long L sets the WLP width
XP37 write_2 write_1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as P36
XN37 write_2 write_1 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as N36
XP38 write_3 write_2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as P36
XN38 write_3 write_2 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as N36
XP39 write_4 write_3 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as P36
XN39 write_4 write_3 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as N36
XP40 write_5 write_4 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as P36
XN40 write_5 write_4 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as N36
XP41 write_6 write_5 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as P36
XN41 write_6 write_5 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as N36
XP42 write_stop_b write_6 VDDP VDDP sg13_lv_pmos w=0.3u l=0.6u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as P36
XN42 write_stop_b write_6 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as N36
XP43 write_pulse_b clock VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ one gate load
XP44 write_pulse_b write VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as P43
XP45 write_pulse_b write_stop_b VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as P43
XN43 write_pulse_b clock write_stack1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.057p pd=1.88u ps=0.79u $ series stack of three
XN44 write_stack1 write write_stack2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.057p as=0.057p pd=0.79u ps=0.79u $ as N43
XN45 write_stack2 write_stop_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.057p as=0.204p pd=0.79u ps=1.88u $ as N43
XP46 WLP write_pulse_b VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ decoder inputs, about 10 fF
XN46 WLP write_pulse_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as P46
.ends phase_gen
