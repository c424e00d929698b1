.subckt match_sense ML RML RST PRE_N SHR SAE HOLD HOLDB MATCH VDDP VDD VSS

* REPLICA LOADING
* RML carries the drains of 32 search devices like ML, with their gates held at
* VSS, so it tracks ML's junction and overlap capacitance over process and cap
* corners. No stack on RML ever turns on, so RML sits at Vref whatever the key.
XRT0 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as the cell search device, held off
XRF0 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT1 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF1 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT2 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF2 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT3 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF3 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT4 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF4 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT5 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF5 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT6 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF6 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT7 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF7 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT8 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF8 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT9 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF9 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT10 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF10 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT11 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF11 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT12 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF12 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT13 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF13 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT14 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF14 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT15 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF15 RML VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0

* RESERVOIRS
* Whole units of the smallest cmim, drawn in one array with the reference unit
* between the two reservoir units, so Cr/Crr holds at every cap corner. With the
* drawn wiring of each node, two units on ML and one on RML put Vs near 0.38 V
* and Vref near 0.23 V at 1.2 V. A third unit put Vs near 0.42 V at 1.08 V,
* too close to VDD less the share switch's threshold for the share to finish
* at -40 C.
XCR0 RESERVOIR VSS cap_cmim w=1.145u l=1.145u
XCR1 RESERVOIR VSS cap_cmim w=1.145u l=1.145u
XCRR0 REFERENCE VSS cap_cmim w=1.145u l=1.145u

* PRECHARGE, SHARE AND RESET SWITCHES
XPP RESERVOIR PRE_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum: settles in far less than the 3 ns low phase
XPPR REFERENCE PRE_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XPP
XNS0 RESERVOIR SHR ML VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.051p as=0.051p pd=0.64u ps=0.64u $ two fingers: ML within 2 mV of Vs at ss, 1.08 V, -40 C, where the switch has the least overdrive
XNS1 RESERVOIR SHR ML VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.051p as=0.102p pd=0.64u ps=1.28u $ as XNS0, drain shared with it
XNSR REFERENCE SHR RML VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum: half the series capacitance and more overdrive than ML
XNR ML RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum: the low phase is 3 ns or more
XNRR RML RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XNR

* SENSE
XSA ML RML SAE HOLD HOLDB MATCH VDDP VDD VSS sense_latch

.ends match_sense
