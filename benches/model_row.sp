HUB-MATCH model row run: the drawn row in the row bench's sequence, with a meter on every block

.include model_row_setup.spice

vdd vsupply 0 {vdd}

* The sequence ends at stop_ns; the quiet tail gives each block's idle current.
.tran 0.1n {stop_ns*1e-9 + 20e-9} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk eval shr sae match15 ml15 rml15 sl0 vmeter_header#branch vmeter_phase_vddp#branch vmeter_phase_vdd#branch
+ vmeter_search#branch vmeter_vdd15#branch vmeter_vddp15#branch vmeter_rst15#branch vmeter_pre_n15#branch
+ vmeter_shr15#branch vmeter_sae15#branch
run
wrdata model_row.dat v(clk) v(eval) v(shr) v(sae) v(match15) v(ml15) v(rml15) v(sl0) i(vmeter_header)
+ i(vmeter_phase_vddp) i(vmeter_phase_vdd) i(vmeter_search) i(vmeter_vdd15) i(vmeter_vddp15) i(vmeter_rst15)
+ i(vmeter_pre_n15) i(vmeter_shr15) i(vmeter_sae15)
quit
.endc
.end
