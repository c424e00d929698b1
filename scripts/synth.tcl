yosys -import

set top     $::env(TOP)
set rtl     $::env(RTL)
set liberty $::env(LIBERTY)
set out     $::env(OUT)

# Physical-only cells, tristates, clock gates, scan flops and delay cells
# stay out of the mapping.
set dont_use {
  sg13g2_sighold sg13g2_antennanp sg13g2_fill_* sg13g2_decap_*
  sg13g2_ebufn_* sg13g2_einvn_* sg13g2_lgcp_* sg13g2_slgcp_*
  sg13g2_sdf* sg13g2_dlygate*
}
set dont_use_args {}
foreach cell $dont_use {
  lappend dont_use_args -dont_use $cell
}

# READ
read_liberty -lib $liberty
read_slang --top $top {*}$rtl

# GENERIC SYNTHESIS
synth -top $top -flatten

# TECHNOLOGY MAPPING
dfflibmap -liberty $liberty {*}$dont_use_args
opt_merge
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# A port wired straight to another port gets a buffer, because a subcircuit
# cannot name one node twice.
insbuf -buf sg13g2_buf_1 A X

# CHECK AND WRITE
check -assert -mapped
tee -o [file rootname $out].stat stat -liberty $liberty
if {[file extension $out] eq ".v"} {
  write_verilog -noattr $out
} else {
  write_json $out
}
