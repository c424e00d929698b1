HUB-MATCH model latch run: one sense latch deciding between a floating line pair, ten times, at falling input differences

.include model_latch_setup.spice

vdd vsupply 0 {vdd}

* INPUT LEVELS
* Each decision loads ML and RML through a share switch like the row's, which opens before SAE rises, so the lines
* float and take the latch's kickback as in the row. RML sits at Vref and ML steps to Vref plus or minus 200, 150,
* 100, 70 and 50 mV, with the sign alternating so that MATCH changes in every decision.
vinp pin_ml 0 pwl(
+ 0 {vref+0.2} 5n {vref+0.2} 5.1n {vref-0.2} 10n {vref-0.2} 10.1n {vref+0.15} 15n {vref+0.15} 15.1n {vref-0.15}
+ 20n {vref-0.15} 20.1n {vref+0.1} 25n {vref+0.1} 25.1n {vref-0.1} 30n {vref-0.1} 30.1n {vref+0.07}
+ 35n {vref+0.07} 35.1n {vref-0.07} 40n {vref-0.07} 40.1n {vref+0.05} 45n {vref+0.05} 45.1n {vref-0.05} )
vinn pin_rml 0 {vref}
vshare pin_share 0 pwl(0 0
+ 0.3n 0 0.4n {vdd} 1.3n {vdd} 1.4n 0 5.3n 0 5.4n {vdd} 6.3n {vdd} 6.4n 0
+ 10.3n 0 10.4n {vdd} 11.3n {vdd} 11.4n 0 15.3n 0 15.4n {vdd} 16.3n {vdd} 16.4n 0
+ 20.3n 0 20.4n {vdd} 21.3n {vdd} 21.4n 0 25.3n 0 25.4n {vdd} 26.3n {vdd} 26.4n 0
+ 30.3n 0 30.4n {vdd} 31.3n {vdd} 31.4n 0 35.3n 0 35.4n {vdd} 36.3n {vdd} 36.4n 0
+ 40.3n 0 40.4n {vdd} 41.3n {vdd} 41.4n 0 45.3n 0 45.4n {vdd} 46.3n {vdd} 46.4n 0 )
vsae pin_sae 0 pwl(0 0
+ 2n 0 {2e-9+sae_ramp} {vdd} 4n {vdd} {4e-9+sae_ramp} 0 7n 0 {7e-9+sae_ramp} {vdd} 9n {vdd} {9e-9+sae_ramp} 0
+ 12n 0 {12e-9+sae_ramp} {vdd} 14n {vdd} {14e-9+sae_ramp} 0 17n 0 {17e-9+sae_ramp} {vdd} 19n {vdd} {19e-9+sae_ramp} 0
+ 22n 0 {22e-9+sae_ramp} {vdd} 24n {vdd} {24e-9+sae_ramp} 0 27n 0 {27e-9+sae_ramp} {vdd} 29n {vdd} {29e-9+sae_ramp} 0
+ 32n 0 {32e-9+sae_ramp} {vdd} 34n {vdd} {34e-9+sae_ramp} 0 37n 0 {37e-9+sae_ramp} {vdd} 39n {vdd} {39e-9+sae_ramp} 0
+ 42n 0 {42e-9+sae_ramp} {vdd} 44n {vdd} {44e-9+sae_ramp} 0 47n 0 {47e-9+sae_ramp} {vdd} 49n {vdd} {49e-9+sae_ramp} 0 )
vhold pin_hold 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
vholdb pin_holdb 0 pwl(0 0 0.2n 0 0.3n {vdd})
rpin_share pin_share share 200
rpin_sae pin_sae sae 200
rpin_hold pin_hold hold 200
rpin_holdb pin_holdb holdb 200
xshare_ml pin_ml share ml 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as the share switch XNS of match_sense
xshare_rml pin_rml share rml 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as xshare_ml, so the bench adds no kick difference of its own
xline_ml ml 0 cparasitic c={line_ff*1e-15}
xline_rml rml 0 cparasitic c={replica_ff*1e-15}

* LATCH
* SAE rises with the row's edge, and the setup adds the extracted row's wiring on the latch's own nets.
vmeter_latch_vddp vsupply vddp_latch 0
vmeter_latch_vdd vsupply vdd_latch 0
xlatch ml rml sae hold holdb match vddp_latch vdd_latch 0 sense_latch

* NEXT STAGE
* MATCH runs 30 um to the encoder and drives three of its gates, as in the latch offset bench.
xwire_match match 0 cparasitic c=4.5f
xfirst_four any_low 0 match 0 0 vsupply 0 sg13g2_nor4_1
xlowest_one lowest_one 0 match 0 vsupply 0 sg13g2_nor3_1
xlowest_zero lowest_zero 0 0 match vsupply 0 sg13g2_a21oi_1

.tran 0.01n 50n 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sae match ml rml xlatch.outx xlatch.outm vmeter_latch_vddp#branch vmeter_latch_vdd#branch
run
wrdata model_latch.dat v(sae) v(match) v(ml) v(rml) v(xlatch.outx) v(xlatch.outm) i(vmeter_latch_vddp)
+ i(vmeter_latch_vdd)
quit
.endc
.end
