.subckt sense_latch INP INN SAE HOLD HOLDB MATCH VDDP VDD VSS

* ENABLE INVERTER
XPE SAEB SAE VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives tail and four resets
XNE SAEB SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* STRONGARM
* A lower INN draws more current in the right branch, so OUTM rises and
* sets the latch when INP (ML) is above INN (RML).
XPT TAIL SAEB VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ resolves 87 mV in about 150 ps at slow
XPIP XL INP TAIL VDDP sg13_lv_pmos w=0.8u l=0.15u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ W*L 0.12 um2: 6.4 mV sigma
XPIN XR INN TAIL VDDP sg13_lv_pmos w=0.8u l=0.15u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPCL OUTX OUTM XL VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ W*L 0.104 um2: 6.8 mV sigma
XPCR OUTM OUTX XR VDDP sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNCL OUTX OUTM VSS VSS sg13_lv_nmos w=1u l=0.16u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ W*L 0.16 um2: 9.8 mV sigma
XNCR OUTM OUTX VSS VSS sg13_lv_nmos w=1u l=0.16u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* RESET WHILE SAE IS LOW
XRXL XL SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum: small load on the integrating nodes
XRXR XR SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XROX OUTX SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XROM OUTM SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* SR LATCH
* HOLD is a third input on the Q side, so Q is forced low from power-down
* until VDDP is up and stays low until the first search.
XPQ1 Q1 OUTX VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.98u ps=1.28u $ three in series: 2x min W
XPQ2 Q2 HOLD Q1 VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u
XPQ3 Q QB Q2 VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.98u
XNQ1 Q OUTX VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum: one load per side
XNQ2 Q HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNQ3 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPB1 B1 OUTM VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.98u ps=1.28u $ same input load as XPQ1
XPB2 QB Q B1 VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.98u
XNB1 QB OUTM VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNB2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* OUTPUT ON VDD
* HOLDB cuts the NMOS path of the NAND while VDDP is down or ramping, so a
* floating Q never draws current from VDD.
XPG1 MATCHB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPG2 MATCHB HOLDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNG1 MATCHB Q G1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.98u $ two in series: 2x min W
XNG2 G1 HOLDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.102p pd=0.98u ps=1.28u
XPO MATCH MATCHB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the MATCH route across the array
XNO MATCH MATCHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends sense_latch
