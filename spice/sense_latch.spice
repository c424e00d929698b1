.subckt sense_latch INP INN SAE HOLD HOLDB MATCH VDDP VDD VSS
+ mismatch_input=1 mismatch_cross_p=1 mismatch_cross_n=1 mismatch_rest=1

* ENABLE INVERTER
XPE SAEB SAE VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u mm_ok={mismatch_rest} $ drives the tail and four resets
XNE SAEB SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok={mismatch_rest} $ half of XPE

* STRONGARM
* A lower INN draws more current in the right branch, so OUTM rises and
* sets the latch when INP (ML) is above INN (RML). At slow and 0.3 V common
* mode the input pair alone gives 10.7 mV sigma, the PMOS and NMOS cross pairs
* 6.1 and 5.0 mV, and the whole latch 11.7 mV (30 samples, schematic, the
* record of the latch offset runs).
XPT TAIL SAEB VDDP VDDP sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok={mismatch_rest} $ 87 mV reaches mid-rail in 0.36 ns at slow
XPIP XL INP TAIL VDDP sg13_lv_pmos w=0.8u l=0.15u ad=0.272p as=0.272p pd=2.28u ps=2.28u mm_ok={mismatch_input} $ W*L 0.12 um2 for 6.4 mV
XPIN XR INN TAIL VDDP sg13_lv_pmos w=0.8u l=0.15u ad=0.272p as=0.272p pd=2.28u ps=2.28u mm_ok={mismatch_input} $ as XPIP
XPCL OUTX OUTM XL VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u mm_ok={mismatch_cross_p} $ W*L 0.104 um2 for 6.8 mV
XPCR OUTM OUTX XR VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u mm_ok={mismatch_cross_p} $ as XPCL
XNCL OUTX OUTM VSS VSS sg13_lv_nmos w=1u l=0.16u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok={mismatch_cross_n} $ W*L 0.16 um2 for 9.8 mV
XNCR OUTM OUTX VSS VSS sg13_lv_nmos w=1u l=0.16u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok={mismatch_cross_n} $ as XNCL

* RESET WHILE SAE IS LOW
XRXL XL SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ minimum: light load on the integrating nodes
XRXR XR SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ as XRXL
XROX OUTX SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ minimum: light load on the outputs
XROM OUTM SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ as XROX

* SR LATCH
* HOLD is a third input on the Q side, so Q is forced low from power-down
* until VDDP is up and stays low until the first search.
XPQ1 Q1 OUTX VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=1.58u ps=1.88u mm_ok={mismatch_rest} $ three in series and Q rise is on the match path
XPQ2 Q2 HOLD Q1 VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.114p as=0.114p pd=1.58u ps=1.58u mm_ok={mismatch_rest} $ as XPQ1
XPQ3 Q QB Q2 VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=1.58u mm_ok={mismatch_rest} $ as XPQ1
XNQ1 Q OUTX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok={mismatch_rest} $ 2x min W: pulls Q down on a miss
XNQ2 Q HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ minimum: static clear
XNQ3 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ minimum: holds the state only
XPB1 B1 OUTM VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=1.58u ps=1.88u mm_ok={mismatch_rest} $ same load on OUTM as XPQ1 on OUTX
XPB2 QB Q B1 VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.98u mm_ok={mismatch_rest} $ weak: less fight with XNB1 on a match
XNB1 QB OUTM VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok={mismatch_rest} $ as XNQ1
XNB2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ as XNQ3

* OUTPUT ON VDD
* HOLDB cuts the NMOS path of the NAND while VDDP is down or ramping, so a
* floating Q never draws current from VDD.
XPG1 MATCHB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok={mismatch_rest} $ 2x min W: drives one inverter
XPG2 MATCHB HOLDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok={mismatch_rest} $ as XPG1
XNG1 MATCHB Q G1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.98u mm_ok={mismatch_rest} $ two in series: 2x min W
XNG2 G1 HOLDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.98u ps=1.28u mm_ok={mismatch_rest} $ as XNG1
XPO MATCH MATCHB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok={mismatch_rest} $ drives the MATCH route to the encoder
XNO MATCH MATCHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u mm_ok={mismatch_rest} $ half of XPO

.ends sense_latch
