.subckt match_core VDDP VDD VSS ML RML
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15
+ BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7 BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15
+ BL0_0 BL0_1 BL0_2 BL0_3 BL0_4 BL0_5 BL0_6 BL0_7 BL0_8 BL0_9 BL0_10 BL0_11 BL0_12 BL0_13 BL0_14 BL0_15
+ BL0B_0 BL0B_1 BL0B_2 BL0B_3 BL0B_4 BL0B_5 BL0B_6 BL0B_7 BL0B_8 BL0B_9 BL0B_10 BL0B_11 BL0B_12 BL0B_13 BL0B_14 BL0B_15
+ RST PRE_N SHR SAE HOLD HOLDB MATCH

* The supplies come first. ngspice reads a node name past the 99th node of an
* instance line as a parameter where the two names match, and every bench sets
* the parameter vdd.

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

* REPLICA, RESERVOIRS, SWITCHES AND LATCH
XSENSE ML RML RST PRE_N SHR SAE HOLD HOLDB MATCH VDDP VDD VSS match_sense

.ends match_core
