.subckt match_sense ML RML
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ RST PRE_N SHR SAE HOLD HOLDB MATCH VDDP VDD VSS

* REPLICA STACKS
* Columns are mirrored in pairs, so the four search devices of bits 2k and
* 2k+1 and one RST device share a single diffusion island. This keeps the RST
* gate load at eight devices. A full-width search loads RML with 40 diffusion
* halves against 32 on ML, so RML droops slightly more than the worst match.
XRT0 RML SL0 PAIR0 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as the cell search device
XRF0 RML SLB0 PAIR0 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT1 RML SL1 PAIR0 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF1 RML SLB1 PAIR0 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRR0 PAIR0 RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.68u ps=0.98u $ minimum: RST swing is counted in the search energy
XRT2 RML SL2 PAIR1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF2 RML SLB2 PAIR1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT3 RML SL3 PAIR1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF3 RML SLB3 PAIR1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRR1 PAIR1 RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.68u ps=0.98u $ as XRR0
XRT4 RML SL4 PAIR2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF4 RML SLB4 PAIR2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT5 RML SL5 PAIR2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF5 RML SLB5 PAIR2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRR2 PAIR2 RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.68u ps=0.98u $ as XRR0
XRT6 RML SL6 PAIR3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF6 RML SLB6 PAIR3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT7 RML SL7 PAIR3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF7 RML SLB7 PAIR3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRR3 PAIR3 RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.68u ps=0.98u $ as XRR0
XRT8 RML SL8 PAIR4 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF8 RML SLB8 PAIR4 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT9 RML SL9 PAIR4 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF9 RML SLB9 PAIR4 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRR4 PAIR4 RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.68u ps=0.98u $ as XRR0
XRT10 RML SL10 PAIR5 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF10 RML SLB10 PAIR5 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT11 RML SL11 PAIR5 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF11 RML SLB11 PAIR5 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRR5 PAIR5 RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.68u ps=0.98u $ as XRR0
XRT12 RML SL12 PAIR6 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF12 RML SLB12 PAIR6 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT13 RML SL13 PAIR6 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF13 RML SLB13 PAIR6 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRR6 PAIR6 RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.68u ps=0.98u $ as XRR0
XRT14 RML SL14 PAIR7 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF14 RML SLB14 PAIR7 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRT15 RML SL15 PAIR7 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRF15 RML SLB15 PAIR7 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.0285p pd=0.98u ps=0.68u $ as XRT0
XRR7 PAIR7 RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.051p pd=0.68u ps=0.98u $ as XRR0

* RESERVOIRS AND LINE BALLAST
* Five units share into ML and two into RML. Four more units sit on each line,
* so Vs stays near 0.4 V, where the NMOS share switch still settles at slow and
* the latch inputs stay inside their common-mode range. All 15 units are drawn
* in one array, so Cr, Crr and the ballast move together at every cap corner.
XCR0 RESERVOIR VSS cap_cmim w=1.145u l=1.145u
XCR1 RESERVOIR VSS cap_cmim w=1.145u l=1.145u
XCR2 RESERVOIR VSS cap_cmim w=1.145u l=1.145u
XCR3 RESERVOIR VSS cap_cmim w=1.145u l=1.145u
XCR4 RESERVOIR VSS cap_cmim w=1.145u l=1.145u
XCRR0 REFERENCE VSS cap_cmim w=1.145u l=1.145u
XCRR1 REFERENCE VSS cap_cmim w=1.145u l=1.145u
XCB0 ML VSS cap_cmim w=1.145u l=1.145u
XCB1 ML VSS cap_cmim w=1.145u l=1.145u
XCB2 ML VSS cap_cmim w=1.145u l=1.145u
XCB3 ML VSS cap_cmim w=1.145u l=1.145u
XCBR0 RML VSS cap_cmim w=1.145u l=1.145u
XCBR1 RML VSS cap_cmim w=1.145u l=1.145u
XCBR2 RML VSS cap_cmim w=1.145u l=1.145u
XCBR3 RML VSS cap_cmim w=1.145u l=1.145u

* PRECHARGE, SHARE AND RESET SWITCHES
XPP RESERVOIR PRE_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum: settles in far less than the 3 ns low phase
XPPR REFERENCE PRE_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XPP
XNS RESERVOIR SHR ML VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ a 0.4 ns SHR leaves 16 mV unshared at slow
XNSR REFERENCE SHR RML VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum: half the series capacitance and more overdrive than ML
XNR ML RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum: the low phase is 3 ns or more
XNRR RML RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XNR

* SENSE
XSA ML RML SAE HOLD HOLDB MATCH VDDP VDD VSS sense_latch

* ESTIMATED WIRE LOADS
* Cell pitch 3.6 um along the row and 6 um across it. ML and RML run the 58 um
* row plus 4 um to the latch on Metal1 between VSS shields (0.12 fF/um). RST
* runs the row on Metal3 (0.08 fF/um) plus its share of the vertical trunk.
* PRE_N, SHR and SAE only cross the row pitch and a short stub.
XCWML ML VSS cparasitic c=7.4f
XCWRML RML VSS cparasitic c=7.4f
XCWRST RST VSS cparasitic c=5.6f
XCWPRE PRE_N VSS cparasitic c=0.9f
XCWSHR SHR VSS cparasitic c=0.9f
XCWSAE SAE VSS cparasitic c=0.9f

.ends match_sense
