* A cut-down extracted row for the model bench's readers: two nets of the line and two of the latch
.subckt match_core ML RML MATCH VSS
X0 ML SL0 n0 VSS sg13_lv_nmos w=0.15u l=0.13u
C0 ML VSS 2e-15
C1 ML xsense_xsa_outx 1e-15
C2 xsense_xsa_outx VSS 5e-16
C3 MATCH VSS 5e-16
X1 xsense_reservoir VSS cap_cmim l=1.145u w=1.145u
X2 xsense_reservoir VSS cap_cmim l=1.145u w=1.145u
X3 xsense_reference VSS cap_cmim l=1.145u w=1.145u
.ends
.subckt other_block ML VSS
C0 ML VSS 9e-15
.ends
