HUB-MATCH search bench: entry 14 between two live neighbours, with 200 us CLK-low holds from a cold start

.include ../spice/tcam_cell.spice
.include ../spice/sense_latch.spice
.include ../spice/match_sense.spice
.include ../spice/match_core.spice
.include ../spice/search_driver.spice
.include ../spice/phase_sense_stage.spice
.include ../spice/phase_gen.spice
.include ../spice/power_header.spice
.include ../build/logic/hub_match_encoder_inputs.spice
.include search_view.spice
.include ../build/stimulus/search.spice

vdd vsupply 0 {vdd}

* ENCODER INPUTS
* Every MATCH drives the encoder's gates as in the macro.
xencoder_inputs match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13
+ match14 match15 vsupply 0 hub_match_encoder_inputs

.tran 0.1n {stop_ns*1e-9} 0 500n

.control
set wr_singlescale
set wr_vecnames
save clk shr sae match13 match14 match15 ml14 rml14 ml15 rml15 vmeter_vdd14#branch vmeter_rst14#branch vmeter_pre_n14#branch vmeter_shr14#branch
run
wrdata search.dat v(clk) v(shr) v(sae) v(match13) v(match14) v(match15) v(ml14) v(rml14) v(ml15) v(rml15) i(vmeter_vdd14) i(vmeter_rst14) i(vmeter_pre_n14) i(vmeter_shr14)
quit
.endc
.end
