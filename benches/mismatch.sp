HUB-MATCH mismatch bench: decisions of entry 14 with live neighbours, one sample a run

.include ../spice/tcam_cell.spice
.include ../spice/sense_latch.spice
.include ../spice/match_sense.spice
.include ../spice/match_core.spice
.include ../spice/search_driver.spice
.include ../spice/phase_sense_stage.spice
.include ../spice/phase_gen.spice
.include ../spice/power_header.spice
.include ../build/logic/hub_match_encoder_inputs.spice
.include slice.spice
.include ../build/stimulus/mismatch.spice

vdd vsupply 0 {vdd}

* ENCODER INPUTS
* Each live MATCH drives the encoder's gates as in the macro, with every other input low.
xencoder_inputs 0 0 0 0 0 0 0 0 0 0 0 0 0 match13 match14 match15 vsupply 0 hub_match_encoder_inputs

.tran 0.1n {stop_ns*1e-9} 0 1n

.control
set wr_singlescale
set wr_vecnames
save clk shr sae match13 match14 match15 ml14 rml14 ml15 rml15
run
wrdata mismatch.dat v(clk) v(shr) v(sae) v(match13) v(match14) v(match15) v(ml14) v(rml14) v(ml15) v(rml15)
quit
.endc
.end
