HUB-MATCH model column run: one search line with its driver and the 16 cells it gates, beside an idle write driver and wordline driver

.include model_column_setup.spice

vdd vsupply 0 {vdd}

* PINS
* EVAL stands for the phase generator's output, the key pins and the write data for the host's, each through
* 200 ohm with 100 ps edges. The write data rises and falls once, as the host may change it in every search.
veval pin_eval 0 pwl(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0)
vkey_on pin_key_on 0 {vdd}
vkey_off pin_key_off 0 0
vdata pin_data 0 pwl(0 0 11n 0 11.1n {vdd} 36n {vdd} 36.1n 0)
reval pin_eval eval 200
rkey_on pin_key_on key_on 200
rkey_off pin_key_off key_off 200
rdata pin_data data 200

* SEARCH DRIVERS
* One driver whose key bit is 1 and one whose key bit is 0, as in every unmasked bit.
vmeter_on vsupply vddp_on 0
vmeter_off vsupply vddp_off 0
xdriver_on key_on eval sl vddp_on 0 search_driver
xdriver_off key_off eval slb vddp_off 0 search_driver

* CELLS OF THE COLUMN
* Cell 0 stores 0, so its stack opens when SL rises and discharges its line. The other cells store 1.
* Each cell's ML carries the rest of its row's line, charged to Vs as after the share.
xcell0 ml0 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell1 ml1 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell2 ml2 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell3 ml3 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell4 ml4 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell5 ml5 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell6 ml6 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell7 ml7 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell8 ml8 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell9 ml9 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell10 ml10 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell11 ml11 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell12 ml12 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell13 ml13 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell14 ml14 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xcell15 ml15 sl slb 0 0 0 0 0 vsupply 0 tcam_cell
xline0 ml0 0 cparasitic c={line_ff*1e-15}
xline1 ml1 0 cparasitic c={line_ff*1e-15}
xline2 ml2 0 cparasitic c={line_ff*1e-15}
xline3 ml3 0 cparasitic c={line_ff*1e-15}
xline4 ml4 0 cparasitic c={line_ff*1e-15}
xline5 ml5 0 cparasitic c={line_ff*1e-15}
xline6 ml6 0 cparasitic c={line_ff*1e-15}
xline7 ml7 0 cparasitic c={line_ff*1e-15}
xline8 ml8 0 cparasitic c={line_ff*1e-15}
xline9 ml9 0 cparasitic c={line_ff*1e-15}
xline10 ml10 0 cparasitic c={line_ff*1e-15}
xline11 ml11 0 cparasitic c={line_ff*1e-15}
xline12 ml12 0 cparasitic c={line_ff*1e-15}
xline13 ml13 0 cparasitic c={line_ff*1e-15}
xline14 ml14 0 cparasitic c={line_ff*1e-15}
xline15 ml15 0 cparasitic c={line_ff*1e-15}
xwire_sl sl 0 cparasitic c={16*column_ff*1e-15}
xwire_slb slb 0 cparasitic c={16*column_ff*1e-15}
.ic v(ml0)={vs} v(ml1)={vs} v(ml2)={vs} v(ml3)={vs} v(ml4)={vs} v(ml5)={vs} v(ml6)={vs} v(ml7)={vs}
.ic v(ml8)={vs} v(ml9)={vs} v(ml10)={vs} v(ml11)={vs} v(ml12)={vs} v(ml13)={vs} v(ml14)={vs} v(ml15)={vs}
.ic v(xcell0.accept1)=0 v(xcell0.naccept1)={vdd} v(xcell0.accept0)={vdd} v(xcell0.naccept0)=0
.ic v(xcell1.accept1)={vdd} v(xcell1.naccept1)=0 v(xcell1.accept0)=0 v(xcell1.naccept0)={vdd}
.ic v(xcell2.accept1)={vdd} v(xcell2.naccept1)=0 v(xcell2.accept0)=0 v(xcell2.naccept0)={vdd}
.ic v(xcell3.accept1)={vdd} v(xcell3.naccept1)=0 v(xcell3.accept0)=0 v(xcell3.naccept0)={vdd}
.ic v(xcell4.accept1)={vdd} v(xcell4.naccept1)=0 v(xcell4.accept0)=0 v(xcell4.naccept0)={vdd}
.ic v(xcell5.accept1)={vdd} v(xcell5.naccept1)=0 v(xcell5.accept0)=0 v(xcell5.naccept0)={vdd}
.ic v(xcell6.accept1)={vdd} v(xcell6.naccept1)=0 v(xcell6.accept0)=0 v(xcell6.naccept0)={vdd}
.ic v(xcell7.accept1)={vdd} v(xcell7.naccept1)=0 v(xcell7.accept0)=0 v(xcell7.naccept0)={vdd}
.ic v(xcell8.accept1)={vdd} v(xcell8.naccept1)=0 v(xcell8.accept0)=0 v(xcell8.naccept0)={vdd}
.ic v(xcell9.accept1)={vdd} v(xcell9.naccept1)=0 v(xcell9.accept0)=0 v(xcell9.naccept0)={vdd}
.ic v(xcell10.accept1)={vdd} v(xcell10.naccept1)=0 v(xcell10.accept0)=0 v(xcell10.naccept0)={vdd}
.ic v(xcell11.accept1)={vdd} v(xcell11.naccept1)=0 v(xcell11.accept0)=0 v(xcell11.naccept0)={vdd}
.ic v(xcell12.accept1)={vdd} v(xcell12.naccept1)=0 v(xcell12.accept0)=0 v(xcell12.naccept0)={vdd}
.ic v(xcell13.accept1)={vdd} v(xcell13.naccept1)=0 v(xcell13.accept0)=0 v(xcell13.naccept0)={vdd}
.ic v(xcell14.accept1)={vdd} v(xcell14.naccept1)=0 v(xcell14.accept0)=0 v(xcell14.naccept0)={vdd}
.ic v(xcell15.accept1)={vdd} v(xcell15.naccept1)=0 v(xcell15.accept0)=0 v(xcell15.naccept0)={vdd}

* WRITE PORT, IDLE
* The write driver keeps its bitline pair at VSS while EN is low; the wordline driver holds WL low.
vmeter_write vsupply vddp_write 0
vmeter_word_vddp vsupply vddp_word 0
vmeter_word_vdd vsupply vdd_word 0
xwrite data 0 bl blb vddp_write 0 write_driver
xword 0 0 wl vddp_word vdd_word 0 wordline_driver
xwire_bl bl 0 cparasitic c={16*column_ff*1e-15}
xwire_blb blb 0 cparasitic c={16*column_ff*1e-15}
xwire_wl wl 0 cparasitic c={16*wordline_ff*1e-15}

.tran 0.02n 60n 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save eval sl slb ml0 ml1 bl wl vmeter_on#branch vmeter_off#branch vmeter_write#branch vmeter_word_vddp#branch
+ vmeter_word_vdd#branch
run
wrdata model_column.dat v(eval) v(sl) v(slb) v(ml0) v(ml1) v(bl) v(wl) i(vmeter_on) i(vmeter_off) i(vmeter_write)
+ i(vmeter_word_vddp) i(vmeter_word_vdd)
quit
.endc
.end
