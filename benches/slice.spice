* The slice of the array that the search, wakeup and mismatch benches hold in transistors: entries 13 to 15
* with their own search drivers, phase generator and header, and entries 0 to 12 as lumped loads.

* SUPPLY AND PHASES
xheader pd vddp hold holdb vsupply 0 power_header
xphase clk we hold holdb rst pre_n shr eval sae wlp vddp vsupply 0 phase_gen
* WLP drives only the decoder in the macro; here it sees an estimated 2 fF of wire and gates.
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

* LIVE ENTRIES
* Word line and bitlines sit at VSS, as in a search with the write port idle; the data comes from .ic.
* Entry 14 reaches RST, PRE_N, SHR and VDD through zero-volt meters, so its own share of each can be measured.
xentry13 vddp vsupply 0 ml13 rml13
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rst pre_n shr sae hold holdb match13 match_core
xentry14 vddp vdd14 0 ml14 rml14
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rst14 pre_n14 shr14 sae hold holdb match14 match_core
xentry15 vddp vsupply 0 ml15 rml15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rst pre_n shr sae hold holdb match15 match_core
vmeter_vdd14 vsupply vdd14 0
vmeter_rst14 rst rst14 0
vmeter_pre_n14 pre_n pre_n14 0
vmeter_shr14 shr shr14 0
* Neighbouring matchlines couple 0.3 fF across their VSS shield; each MATCH runs 30 um to the encoder at 0.15 fF/um.
xcouple_ml13 ml13 ml14 cparasitic c=0.3f
xcouple_ml14 ml14 ml15 cparasitic c=0.3f
xmatch_load13 match13 0 cparasitic c=4.5f
xmatch_load14 match14 0 cparasitic c=4.5f
xmatch_load15 match15 0 cparasitic c=4.5f

* ENTRIES 0 TO 12 AS LOADS
* Per entry: two minimum search gates on each search line (0.26 fF each), RST on 18 minimum gates and 5.6 fF
* of wire, PRE_N on two minimum PMOS gates, SHR on two share switches, SAE on the latch enable inverter.
* The search lines also carry their wire across all 16 row pitches of 6 um at 0.15 fF/um.
xload_sl0 sl0 0 cparasitic c=21.16f
xload_slb0 slb0 0 cparasitic c=21.16f
xload_sl1 sl1 0 cparasitic c=21.16f
xload_slb1 slb1 0 cparasitic c=21.16f
xload_sl2 sl2 0 cparasitic c=21.16f
xload_slb2 slb2 0 cparasitic c=21.16f
xload_sl3 sl3 0 cparasitic c=21.16f
xload_slb3 slb3 0 cparasitic c=21.16f
xload_sl4 sl4 0 cparasitic c=21.16f
xload_slb4 slb4 0 cparasitic c=21.16f
xload_sl5 sl5 0 cparasitic c=21.16f
xload_slb5 slb5 0 cparasitic c=21.16f
xload_sl6 sl6 0 cparasitic c=21.16f
xload_slb6 slb6 0 cparasitic c=21.16f
xload_sl7 sl7 0 cparasitic c=21.16f
xload_slb7 slb7 0 cparasitic c=21.16f
xload_sl8 sl8 0 cparasitic c=21.16f
xload_slb8 slb8 0 cparasitic c=21.16f
xload_sl9 sl9 0 cparasitic c=21.16f
xload_slb9 slb9 0 cparasitic c=21.16f
xload_sl10 sl10 0 cparasitic c=21.16f
xload_slb10 slb10 0 cparasitic c=21.16f
xload_sl11 sl11 0 cparasitic c=21.16f
xload_slb11 slb11 0 cparasitic c=21.16f
xload_sl12 sl12 0 cparasitic c=21.16f
xload_slb12 slb12 0 cparasitic c=21.16f
xload_sl13 sl13 0 cparasitic c=21.16f
xload_slb13 slb13 0 cparasitic c=21.16f
xload_sl14 sl14 0 cparasitic c=21.16f
xload_slb14 slb14 0 cparasitic c=21.16f
xload_sl15 sl15 0 cparasitic c=21.16f
xload_slb15 slb15 0 cparasitic c=21.16f
xload_rst rst 0 cparasitic c=133.9f
xload_pre_n pre_n 0 cparasitic c=16.9f
xload_shr shr 0 cparasitic c=19.5f
xload_sae sae 0 cparasitic c=28.6f
