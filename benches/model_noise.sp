HUB-MATCH model noise run: input-referred noise of the sense latch's input pair while it integrates, from .noise

.include model_noise_setup.spice

vdd vsupply 0 {vdd}

* INPUT PAIR
* The tail and input devices of sense_latch (XPT, XPIP, XPIN) with SAE high. While the latch integrates, the
* drains of the pair sit near VSS, so each drain is held there by a zero-volt meter, and the difference of the two
* drain currents is the output. The pair's white noise, taken over the integration window, estimates the noise of
* one decision; the cross pairs only join once the integrating nodes pass a threshold.
vinp inp 0 dc {vref} ac 1
vinn inn 0 dc {vref}
xtail tail 0 vsupply vsupply sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as XPT of sense_latch
xinput_p drain_p inp tail vsupply sg13_lv_pmos w=0.8u l=0.15u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as XPIP
xinput_n drain_n inn tail vsupply sg13_lv_pmos w=0.8u l=0.15u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as XPIN
vdrain_p drain_p drain_level 0
vdrain_n drain_n drain_level 0
vlevel drain_level 0 {drain_level}
hcurrent_p current_p 0 vdrain_p 1
hcurrent out current_p vdrain_n -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vinp dec 10 1e6 1e11
setplot noise1
wrdata model_noise.dat inoise_spectrum onoise_spectrum
quit
.endc
.end
