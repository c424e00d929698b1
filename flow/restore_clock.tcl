# The flow's reference-clock SDC redefines CLK with its period alone, which drops the 6 ns high phase from every
# later step. Read the constraints again before the routed design's SDC is written.
read_sdc $::env(HUB_MATCH_SDC)
set_propagated_clock [all_clocks]
