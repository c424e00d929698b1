HUB-MATCH row bench: the drawn row with its search drivers, phase generator and header, loaded as in the array

.include ../spice/tcam_cell.spice
.include ../spice/sense_latch.spice
.include ../spice/match_sense.spice
.include ../spice/match_core.spice
.include ../spice/search_driver.spice
.include ../spice/phase_sense_stage.spice
.include ../spice/phase_gen.spice
.include ../spice/power_header.spice
.include ../build/logic/hub_match_encoder_inputs.spice
.include row_view.spice
.include ../build/stimulus/row.spice

vdd vsupply 0 {vdd}

* ENCODER INPUTS
* Each live MATCH drives the encoder's gates as in the macro, with every other input low.
xencoder_inputs 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 match15 vsupply 0 hub_match_encoder_inputs

.tran 0.1n {stop_ns*1e-9} 0 1n

.control
set wr_singlescale
set wr_vecnames
save clk shr sae match15 ml15 rml15 sl15 slb15 xentry15.xsense.reservoir xentry15.xsense.reference
run
let reservoir15 = v(xentry15.xsense.reservoir)
let reference15 = v(xentry15.xsense.reference)
wrdata row.dat v(clk) v(shr) v(sae) v(match15) v(ml15) v(rml15) v(sl15) v(slb15) reservoir15 reference15
quit
.endc
.end
