.subckt match_core ML RML
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15
+ BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7 BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14 BL0_15
+ BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11 BL0B_12 BL0B_13 BL0B_14 BL0B_15
+ RST PRE_N SHR SAE HOLD HOLDB MATCH VDDP VDD VSS

* CELLS
XC0 ML SL0 SLB0 WL BL1_0 BL1B_0 BL0_0 BL0B_0 VDD VSS tcam_cell
XC1 ML SL1 SLB1 WL BL1_1 BL1B_1 BL0_1 BL0B_1 VDD VSS tcam_cell
XC2 ML SL2 SLB2 WL BL1_2 BL1B_2 BL0_2 BL0B_2 VDD VSS tcam_cell
XC3 ML SL3 SLB3 WL BL1_3 BL1B_3 BL0_3 BL0B_3 VDD VSS tcam_cell
XC4 ML SL4 SLB4 WL BL1_4 BL1B_4 BL0_4 BL0B_4 VDD VSS tcam_cell
XC5 ML SL5 SLB5 WL BL1_5 BL1B_5 BL0_5 BL0B_5 VDD VSS tcam_cell
XC6 ML SL6 SLB6 WL BL1_6 BL1B_6 BL0_6 BL0B_6 VDD VSS tcam_cell
XC7 ML SL7 SLB7 WL BL1_7 BL1B_7 BL0_7 BL0B_7 VDD VSS tcam_cell
XC8 ML SL8 SLB8 WL BL1_8 BL1B_8 BL0_8 BL0B_8 VDD VSS tcam_cell
XC9 ML SL9 SLB9 WL BL1_9 BL1B_9 BL0_9 BL0B_9 VDD VSS tcam_cell
XC10 ML SL10 SLB10 WL BL1_10 BL1B_10 BL0_10 BL0B_10 VDD VSS tcam_cell
XC11 ML SL11 SLB11 WL BL1_11 BL1B_11 BL0_11 BL0B_11 VDD VSS tcam_cell
XC12 ML SL12 SLB12 WL BL1_12 BL1B_12 BL0_12 BL0B_12 VDD VSS tcam_cell
XC13 ML SL13 SLB13 WL BL1_13 BL1B_13 BL0_13 BL0B_13 VDD VSS tcam_cell
XC14 ML SL14 SLB14 WL BL1_14 BL1B_14 BL0_14 BL0B_14 VDD VSS tcam_cell
XC15 ML SL15 SLB15 WL BL1_15 BL1B_15 BL0_15 BL0B_15 VDD VSS tcam_cell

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

.ends match_core
