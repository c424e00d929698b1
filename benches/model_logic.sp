HUB-MATCH model logic run: the encoder and the write decoder in the kit's standard cells, searching at 20 MHz

.include model_logic_setup.spice

vdd vsupply 0 {vdd}

* LOGIC
* The pins CLK and MATCH come from the setup, each through 200 ohm; MATCH changes 3 ns after CLK rises, as the
* latches resolve, and CLK stops at the end so the last 40 ns give the idle current.
vmeter_logic vsupply vdd_logic 0
vreset pin_reset_b 0 {vdd}
vwrite_pulse pin_wlp 0 0
vaddress pin_wa 0 0
rreset pin_reset_b reset_b 200
rwrite_pulse pin_wlp wlp 200
raddress pin_wa wa 200
xencoder clk reset_b match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ valid addr0 addr1 addr2 addr3 vdd_logic 0 hub_match_encoder
xdecoder wlp wa wa wa wa ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15
+ vdd_logic 0 hub_match_decoder

* LOADS
* Each MATCH route runs 30 um from its latch, and VALID and ADDR drive a pin each. WS stays low in searches.
xload_match0 match0 0 cparasitic c=4.5f
xload_match1 match1 0 cparasitic c=4.5f
xload_match2 match2 0 cparasitic c=4.5f
xload_match3 match3 0 cparasitic c=4.5f
xload_match4 match4 0 cparasitic c=4.5f
xload_match5 match5 0 cparasitic c=4.5f
xload_match6 match6 0 cparasitic c=4.5f
xload_match7 match7 0 cparasitic c=4.5f
xload_match8 match8 0 cparasitic c=4.5f
xload_match9 match9 0 cparasitic c=4.5f
xload_match10 match10 0 cparasitic c=4.5f
xload_match11 match11 0 cparasitic c=4.5f
xload_match12 match12 0 cparasitic c=4.5f
xload_match13 match13 0 cparasitic c=4.5f
xload_match14 match14 0 cparasitic c=4.5f
xload_match15 match15 0 cparasitic c=4.5f
xload_valid valid 0 cparasitic c=10f
xload_addr0 addr0 0 cparasitic c=10f
xload_addr1 addr1 0 cparasitic c=10f
xload_addr2 addr2 0 cparasitic c=10f
xload_addr3 addr3 0 cparasitic c=10f

.tran 0.05n {stop_ns*1e-9} 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk valid addr0 vmeter_logic#branch
run
wrdata model_logic.dat v(clk) v(valid) v(addr0) i(vmeter_logic)
quit
.endc
.end
