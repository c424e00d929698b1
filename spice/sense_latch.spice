.subckt sense_latch INP INN SAE HOLD HOLDB MATCH VDDP VDD VSS
+ mismatch_input=1 mismatch_cross_p=1 mismatch_cross_n=1 mismatch_rest=1

* ENABLE INVERTER
XPE SAEB SAE VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u mm_ok={mismatch_rest} $ drives the tail and four resets
XNE SAEB SAE VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u mm_ok={mismatch_rest} $ SAEB falls on the search's path and turns the tail on

* STRONGARM
* A lower INN draws more current in the right branch, so OUTM rises and
* sets the latch when INP (ML) is above INN (RML). A match leaves both inputs
* high (ML near 0.35 V), where the three PMOS in series from VDDP carry
* little current, so the chain and its tail are wide for that edge. At slow
* and 0.3 V common mode the input pair alone gives 7.7 mV sigma, the PMOS and
* NMOS cross pairs 4.8 and 4.4 mV, and the whole latch 9.1 mV (30 samples,
* schematic, the record of the latch offset runs).
XPT TAIL SAEB VDDP VDDP sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u mm_ok={mismatch_rest} $ twice the input pair's width, so TAIL stays near VDDP
XPIP XL INP TAIL VDDP sg13_lv_pmos w=1.6u l=0.15u ad=0.544p as=0.544p pd=3.88u ps=3.88u mm_ok={mismatch_input} $ W*L 0.24 um2
XPIN XR INN TAIL VDDP sg13_lv_pmos w=1.6u l=0.15u ad=0.544p as=0.544p pd=3.88u ps=3.88u mm_ok={mismatch_input} $ as XPIP
XPCL OUTX OUTM XL VDDP sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u mm_ok={mismatch_cross_p} $ as wide as the input pair, one diffusion height with it
XPCR OUTM OUTX XR VDDP sg13_lv_pmos w=1.6u l=0.13u ad=0.544p as=0.544p pd=3.88u ps=3.88u mm_ok={mismatch_cross_p} $ as XPCL
XNCL OUTX OUTM VSS VSS sg13_lv_nmos w=1u l=0.16u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok={mismatch_cross_n} $ W*L 0.16 um2 for 9.8 mV
XNCR OUTM OUTX VSS VSS sg13_lv_nmos w=1u l=0.16u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok={mismatch_cross_n} $ as XNCL

* RESET WHILE SAE IS LOW
XRXL XL SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ minimum: light load on the integrating nodes
XRXR XR SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ as XRXL
XROX OUTX SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ minimum: light load on the outputs
XROM OUTM SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ as XROX

* SET AND RESET INVERTERS
XPSI SETB OUTM VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok={mismatch_rest} $ 2x min W: drives the Q set device only
XNSI SETB OUTM VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok={mismatch_rest} $ as XPSI
XPRI RESETB OUTX VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok={mismatch_rest} $ as XPSI, so OUTX and OUTM see one load
XNRI RESETB OUTX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok={mismatch_rest} $ as XPSI

* LATCH
* QB drives MATCH, so each of its edges goes through one device: OUTM pulls it
* down on a match and RESETB pulls it up on a miss. Q follows on the other side
* and only keeps the state. HOLD clears Q and cuts its set path, and HOLDB holds
* QB high, from power-down until the detector sees VDDP up.
XNB QB OUTM VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u mm_ok={mismatch_rest} $ match edge: MATCH's pull-up gates and the keepers
XPB QB RESETB VDDP VDDP sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok={mismatch_rest} $ miss edge, against XNKB
XPBH QB HOLDB VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ minimum: static set
XNQ Q OUTX VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u mm_ok={mismatch_rest} $ as XNB, so OUTX and OUTM see one load
XPQ Q1 SETB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=1.58u ps=1.88u mm_ok={mismatch_rest} $ two in series, off the output path
XPH Q HOLD Q1 VDDP sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=1.58u mm_ok={mismatch_rest} $ as XPQ
XNH Q HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok={mismatch_rest} $ static clear against XPKQ

* KEEPERS
XPKQ Q QB VDDP VDDP sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ long L: hold the state and lose every fight
XNKQ Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ as XPKQ
XPKB QB Q VDDP VDDP sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ as XPKQ
XNKB QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u mm_ok={mismatch_rest} $ as XPKQ

* OUTPUT ON VDD
* MATCH is a NOR of QB and HOLD. HOLD opens its pull-up and holds it low while
* VDDP is down or ramping, so a floating QB never draws current from VDD.
XPOH MATCH_TOP HOLD VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.636p as=0.456p pd=4.66u ps=3.16u mm_ok={mismatch_rest} $ two fingers: HOLD is static in a search, so only XPO loads QB
XPO MATCH QB MATCH_TOP VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.228p as=0.408p pd=1.58u ps=3.08u mm_ok={mismatch_rest} $ drives the MATCH route and the encoder's gates
XNO MATCH QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u mm_ok={mismatch_rest} $ miss edge of MATCH
XNOH MATCH HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u mm_ok={mismatch_rest} $ static clear

.ends sense_latch
