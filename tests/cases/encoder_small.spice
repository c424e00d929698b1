* A mapped encoder of three entries, written for the tests of scripts/encoder_inputs.py
.subckt small_encoder CLK RESET_B MATCH0 MATCH1 MATCH2 VALID VDD VSS
X0 net5 MATCH1 VDD VSS sg13g2_inv_1
X1 net6 MATCH0 net5 VDD VSS sg13g2_nor2_1
X2 net7 net6 MATCH2
+ VDD VSS sg13g2_nand2b_1
X3 net8 CLK VDD VSS sg13g2_inv_1
X4 VALID net8 net7 RESET_B VDD VSS sg13g2_dfrbpq_1
.ends small_encoder
