HUB-MATCH row bench: one matchline row with its search drivers, phase generator and header, loaded as in the array

.include ../spice/tcam_cell.spice
.include ../spice/sense_latch.spice
.include ../spice/match_sense.spice
.include ../spice/match_core.spice
.include ../spice/search_driver.spice
.include ../spice/phase_sense_stage.spice
.include ../spice/phase_gen.spice
.include ../spice/power_header.spice
.include ../build/stimulus/row.spice

vdd vsupply 0 {vdd}

* SUPPLY AND PHASES
xheader pd vddp hold holdb vsupply 0 power_header
xphase clk we hold holdb rst pre_n shr eval sae wlp vddp vsupply 0 phase_gen
xwlp_load wlp 0 cparasitic c=2f

* SEARCH LINES
xsearch_p0 slp0 eval sl0 vddp 0 search_driver
xsearch_n0 sln0 eval slb0 vddp 0 search_driver
xsearch_p1 slp1 eval sl1 vddp 0 search_driver
xsearch_n1 sln1 eval slb1 vddp 0 search_driver
xsearch_p2 slp2 eval sl2 vddp 0 search_driver
xsearch_n2 sln2 eval slb2 vddp 0 search_driver
xsearch_p3 slp3 eval sl3 vddp 0 search_driver
xsearch_n3 sln3 eval slb3 vddp 0 search_driver
xsearch_p4 slp4 eval sl4 vddp 0 search_driver
xsearch_n4 sln4 eval slb4 vddp 0 search_driver
xsearch_p5 slp5 eval sl5 vddp 0 search_driver
xsearch_n5 sln5 eval slb5 vddp 0 search_driver
xsearch_p6 slp6 eval sl6 vddp 0 search_driver
xsearch_n6 sln6 eval slb6 vddp 0 search_driver
xsearch_p7 slp7 eval sl7 vddp 0 search_driver
xsearch_n7 sln7 eval slb7 vddp 0 search_driver
xsearch_p8 slp8 eval sl8 vddp 0 search_driver
xsearch_n8 sln8 eval slb8 vddp 0 search_driver
xsearch_p9 slp9 eval sl9 vddp 0 search_driver
xsearch_n9 sln9 eval slb9 vddp 0 search_driver
xsearch_p10 slp10 eval sl10 vddp 0 search_driver
xsearch_n10 sln10 eval slb10 vddp 0 search_driver
xsearch_p11 slp11 eval sl11 vddp 0 search_driver
xsearch_n11 sln11 eval slb11 vddp 0 search_driver
xsearch_p12 slp12 eval sl12 vddp 0 search_driver
xsearch_n12 sln12 eval slb12 vddp 0 search_driver
xsearch_p13 slp13 eval sl13 vddp 0 search_driver
xsearch_n13 sln13 eval slb13 vddp 0 search_driver
xsearch_p14 slp14 eval sl14 vddp 0 search_driver
xsearch_n14 sln14 eval slb14 vddp 0 search_driver
xsearch_p15 slp15 eval sl15 vddp 0 search_driver
xsearch_n15 sln15 eval slb15 vddp 0 search_driver

* THE ROW
* Word line and bitlines sit at VSS, as in a search with the write port idle; the data comes from .ic.
xentry15 vddp vsupply 0 ml15 rml15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rst pre_n shr sae hold holdb match15 match_core

* NEXT STAGE AND THE OTHER 15 ROWS
* MATCH drives one encoder input over 30 um of wire. Each other row puts one minimum search gate (0.26 fF) on
* every search line, which also crosses 16 row pitches of 6 um at 0.15 fF/um; RST two reset gates, PRE_N two
* precharge gates, SHR the two share switches and SAE the latch enable inverter, each with 0.9 fF of wire.
xmatch_load match15 0 cparasitic c=7.0f
xload_sl0 sl0 0 cparasitic c=18.30f
xload_slb0 slb0 0 cparasitic c=18.30f
xload_sl1 sl1 0 cparasitic c=18.30f
xload_slb1 slb1 0 cparasitic c=18.30f
xload_sl2 sl2 0 cparasitic c=18.30f
xload_slb2 slb2 0 cparasitic c=18.30f
xload_sl3 sl3 0 cparasitic c=18.30f
xload_slb3 slb3 0 cparasitic c=18.30f
xload_sl4 sl4 0 cparasitic c=18.30f
xload_slb4 slb4 0 cparasitic c=18.30f
xload_sl5 sl5 0 cparasitic c=18.30f
xload_slb5 slb5 0 cparasitic c=18.30f
xload_sl6 sl6 0 cparasitic c=18.30f
xload_slb6 slb6 0 cparasitic c=18.30f
xload_sl7 sl7 0 cparasitic c=18.30f
xload_slb7 slb7 0 cparasitic c=18.30f
xload_sl8 sl8 0 cparasitic c=18.30f
xload_slb8 slb8 0 cparasitic c=18.30f
xload_sl9 sl9 0 cparasitic c=18.30f
xload_slb9 slb9 0 cparasitic c=18.30f
xload_sl10 sl10 0 cparasitic c=18.30f
xload_slb10 slb10 0 cparasitic c=18.30f
xload_sl11 sl11 0 cparasitic c=18.30f
xload_slb11 slb11 0 cparasitic c=18.30f
xload_sl12 sl12 0 cparasitic c=18.30f
xload_slb12 slb12 0 cparasitic c=18.30f
xload_sl13 sl13 0 cparasitic c=18.30f
xload_slb13 slb13 0 cparasitic c=18.30f
xload_sl14 sl14 0 cparasitic c=18.30f
xload_slb14 slb14 0 cparasitic c=18.30f
xload_sl15 sl15 0 cparasitic c=18.30f
xload_slb15 slb15 0 cparasitic c=18.30f
xload_rst rst 0 cparasitic c=21.30f
xload_pre_n pre_n 0 cparasitic c=19.50f
xload_shr shr 0 cparasitic c=25.20f
xload_sae sae 0 cparasitic c=36.90f

.tran 0.1n {stop_ns*1e-9} 0 1n

.control
set wr_singlescale
set wr_vecnames
save clk shr sae match15 ml15 rml15
run
wrdata row.dat v(clk) v(shr) v(sae) v(match15) v(ml15) v(rml15)
quit
.endc
.end
