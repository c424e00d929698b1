HUB-MATCH macro bench: the macro writes, searches, powers down and wakes, with the array's critical row and column live

.include ../spice/tcam_cell.spice
.include ../spice/sense_latch.spice
.include ../spice/match_sense.spice
.include ../spice/match_core.spice
.include ../spice/search_driver.spice
.include ../spice/phase_sense_stage.spice
.include ../spice/phase_gen.spice
.include ../spice/power_header.spice
.include ../spice/wordline_driver.spice
.include ../spice/write_driver.spice
.include ../build/logic/hub_match_decoder.spice
.include ../build/logic/hub_match_encoder.spice
.include array_slice.spice
.include ../spice/hub_match.spice
.include ../build/stimulus/macro.spice

vdd vsupply 0 {vdd}

xdut vsupply 0 clk we pd slp0 slp1 slp2 slp3 slp4 slp5 slp6 slp7 slp8 slp9 slp10 slp11 slp12 slp13 slp14 slp15
+ sln0 sln1 sln2 sln3 sln4 sln5 sln6 sln7 sln8 sln9 sln10 sln11 sln12 sln13 sln14 sln15 wa0 wa1 wa2 wa3 w1_0
+ w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9 w1_10 w1_11 w1_12 w1_13 w1_14 w1_15 w0_0 w0_1 w0_2 w0_3 w0_4
+ w0_5 w0_6 w0_7 w0_8 w0_9 w0_10 w0_11 w0_12 w0_13 w0_14 w0_15 match0 match1 match2 match3 match4 match5 match6
+ match7 match8 match9 match10 match11 match12 match13 match14 match15 valid addr0 addr1 addr2 addr3 hub_match

* OUTPUT LOADS
* One standard-cell input and a short route on each output.
xload_match0 match0 0 cparasitic c=10f
xload_match1 match1 0 cparasitic c=10f
xload_match2 match2 0 cparasitic c=10f
xload_match3 match3 0 cparasitic c=10f
xload_match4 match4 0 cparasitic c=10f
xload_match5 match5 0 cparasitic c=10f
xload_match6 match6 0 cparasitic c=10f
xload_match7 match7 0 cparasitic c=10f
xload_match8 match8 0 cparasitic c=10f
xload_match9 match9 0 cparasitic c=10f
xload_match10 match10 0 cparasitic c=10f
xload_match11 match11 0 cparasitic c=10f
xload_match12 match12 0 cparasitic c=10f
xload_match13 match13 0 cparasitic c=10f
xload_match14 match14 0 cparasitic c=10f
xload_match15 match15 0 cparasitic c=10f
xload_valid valid 0 cparasitic c=10f
xload_addr0 addr0 0 cparasitic c=10f
xload_addr1 addr1 0 cparasitic c=10f
xload_addr2 addr2 0 cparasitic c=10f
xload_addr3 addr3 0 cparasitic c=10f

.tran 0.1n {stop_ns*1e-9} 0 1n

.control
set wr_singlescale
set wr_vecnames
save clk pd xdut.sae match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 valid addr0 addr1 addr2 addr3
run
wrdata macro.dat v(clk) v(pd) v(xdut.sae) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6)
+ v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(valid) v(addr0)
+ v(addr1) v(addr2) v(addr3)
quit
.endc
.end
