HUB-MATCH wake-up bench: the slice with its header, phase generator and priority encoder

.include ../spice/tcam_cell.spice
.include ../spice/sense_latch.spice
.include ../spice/match_sense.spice
.include ../spice/match_core.spice
.include ../spice/search_driver.spice
.include ../spice/phase_sense_stage.spice
.include ../spice/phase_gen.spice
.include ../spice/power_header.spice
.include ../build/logic/hub_match_encoder.spice
.include slice.spice
.include ../build/stimulus/wakeup.spice

vdd vsupply 0 {vdd}

* PRIORITY ENCODER
* Entries 0 to 12 are not in the slice, so their MATCH inputs are tied low.
xencoder clk holdb 0 0 0 0 0 0 0 0 0 0 0 0 0 match13 match14 match15 valid addr0 addr1 addr2 addr3 vsupply 0 hub_match_encoder
* One standard-cell input and a short route on each output.
xvalid_load valid 0 cparasitic c=10f
xaddr_load0 addr0 0 cparasitic c=10f
xaddr_load1 addr1 0 cparasitic c=10f
xaddr_load2 addr2 0 cparasitic c=10f
xaddr_load3 addr3 0 cparasitic c=10f

.tran 0.1n {stop_ns*1e-9} 0 1n

.control
set wr_singlescale
set wr_vecnames
save clk pd sae match13 match14 match15 valid addr0 addr1 addr2 addr3 ml14 rml14 vddp hold
run
wrdata wakeup.dat v(clk) v(pd) v(sae) v(match13) v(match14) v(match15) v(valid) v(addr0) v(addr1) v(addr2) v(addr3) v(ml14) v(rml14) v(vddp) v(hold)
quit
.endc
.end
