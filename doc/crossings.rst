Runs at the crossings
=====================

Made by ``python3 scripts/crossings.py --cores 8`` on 2026-12-26 at commit de8c7e7.
The row bench was run at every process corner at both ends of the supply and temperature ranges, and
at ss_bcs and ff_wcs. The other blocks' shortest benches were run once at each of the four crossings
below, and the mismatch bench with 60 fixed-seed samples at ss_cold alone.
The runs use the netlists that the configuration names (the extracted row where it has a layout, the
schematics elsewhere). What signoff printed is kept as it was, failures too. The runs are outside CI.
The cell bench's row sets 85 C, so that bench runs at 85 C at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Crosses
   * - ss_cold
     - ss, 1.08 V, -40 C, wcs
     - slow transistors, cold
   * - ff_hot_low
     - ff, 1.08 V, 85 C, bcs
     - fast transistors, hot, at the low supply
   * - ss_bcs
     - ss, 1.08 V, 85 C, bcs
     - slow transistors against best-case passives
   * - ff_wcs
     - ff, 1.32 V, -40 C, wcs
     - fast transistors against worst-case passives

The grid pairs each process with the passives of its locked corner, and tt with the kit's typical
passives, as the locked tt corner names none. Four of its points are locked corners (ss_1p08_85 is slow,
ff_1p32_m40 fast, sf_1p08_m40 sf_cold and fs_1p08_m40 fs_cold), ss_1p08_m40 is the same point as
ss_cold and ff_1p08_85 as ff_hot_low.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Crosses
   * - tt_1p08_m40
     - tt, 1.08 V, -40 C, typical
     - low supply, cold
   * - tt_1p08_85
     - tt, 1.08 V, 85 C, typical
     - low supply, hot
   * - tt_1p32_m40
     - tt, 1.32 V, -40 C, typical
     - high supply, cold
   * - tt_1p32_85
     - tt, 1.32 V, 85 C, typical
     - high supply, hot
   * - ss_1p08_m40
     - ss, 1.08 V, -40 C, wcs
     - low supply, cold
   * - ss_1p08_85
     - ss, 1.08 V, 85 C, wcs
     - low supply, hot
   * - ss_1p32_m40
     - ss, 1.32 V, -40 C, wcs
     - high supply, cold
   * - ss_1p32_85
     - ss, 1.32 V, 85 C, wcs
     - high supply, hot
   * - ff_1p08_m40
     - ff, 1.08 V, -40 C, bcs
     - low supply, cold
   * - ff_1p08_85
     - ff, 1.08 V, 85 C, bcs
     - low supply, hot
   * - ff_1p32_m40
     - ff, 1.32 V, -40 C, bcs
     - high supply, cold
   * - ff_1p32_85
     - ff, 1.32 V, 85 C, bcs
     - high supply, hot
   * - sf_1p08_m40
     - sf, 1.08 V, -40 C, bcs
     - low supply, cold
   * - sf_1p08_85
     - sf, 1.08 V, 85 C, bcs
     - low supply, hot
   * - sf_1p32_m40
     - sf, 1.32 V, -40 C, bcs
     - high supply, cold
   * - sf_1p32_85
     - sf, 1.32 V, 85 C, bcs
     - high supply, hot
   * - fs_1p08_m40
     - fs, 1.08 V, -40 C, wcs
     - low supply, cold
   * - fs_1p08_85
     - fs, 1.08 V, 85 C, wcs
     - low supply, hot
   * - fs_1p32_m40
     - fs, 1.32 V, -40 C, wcs
     - high supply, cold
   * - fs_1p32_85
     - fs, 1.32 V, 85 C, wcs
     - high supply, hot

row
---

Holds match_core, match_sense, sense_latch, search_driver, phase_gen, power_header. ``signoff sim build/crossings/match_core.toml row --corner tt_1p08_m40,tt_1p08_85,tt_1p32_m40,tt_1p32_85,ss_1p08_m40,ss_1p08_85,ss_1p32_m40,ss_1p32_85,ff_1p08_m40,ff_1p08_85,ff_1p32_m40,ff_1p32_85,sf_1p08_m40,sf_1p08_85,sf_1p32_m40,sf_1p32_85,fs_1p08_m40,fs_1p08_85,fs_1p32_m40,fs_1p32_85,ss_bcs,ff_wcs -j 8 --out build/crossings/row`` exited 0.

::

    row tt_1p08_m40: wrong_decisions=0, search_time_ns=2.611, worst_margin_mv=134.14, clk_to_shr_low_ns=0.915, clk_to_lines_ns=1.1074, match_peak_ns=1.146, miss_crossing_ns=1.4902, clk_to_sae_ns=1.9545, sae_to_match_rise_ns=0.6665, sae_to_match_fall_ns=0.513, sae_slack_ns=0.4537, share_shortfall_mv=-0.632
    row tt_1p08_85: wrong_decisions=0, search_time_ns=2.6456, worst_margin_mv=133.1, clk_to_shr_low_ns=1.0197, clk_to_lines_ns=1.1904, match_peak_ns=1.2085, miss_crossing_ns=1.6413, clk_to_sae_ns=2.0643, sae_to_match_rise_ns=0.5943, sae_to_match_fall_ns=0.4898, sae_slack_ns=0.4197, share_shortfall_mv=-0.513
    row tt_1p32_m40: wrong_decisions=0, search_time_ns=1.6654, worst_margin_mv=164.58, clk_to_shr_low_ns=0.6406, clk_to_lines_ns=0.7508, match_peak_ns=0.7608, miss_crossing_ns=1.0045, clk_to_sae_ns=1.3024, sae_to_match_rise_ns=0.3705, sae_to_match_fall_ns=0.3036, sae_slack_ns=0.293, share_shortfall_mv=-0.656
    row tt_1p32_85: wrong_decisions=0, search_time_ns=1.8255, worst_margin_mv=163.42, clk_to_shr_low_ns=0.7534, clk_to_lines_ns=0.8594, match_peak_ns=1.3061, miss_crossing_ns=1.1738, clk_to_sae_ns=1.4714, sae_to_match_rise_ns=0.3676, sae_to_match_fall_ns=0.3168, sae_slack_ns=0.2932, share_shortfall_mv=-0.564
    row ss_1p08_m40: wrong_decisions=0, search_time_ns=3.4564, worst_margin_mv=131.24, clk_to_shr_low_ns=1.1454, clk_to_lines_ns=1.3901, match_peak_ns=1.4316, miss_crossing_ns=1.8786, clk_to_sae_ns=2.5147, sae_to_match_rise_ns=0.9691, sae_to_match_fall_ns=0.693, sae_slack_ns=0.6072, share_shortfall_mv=1.656
    row ss_1p08_85: wrong_decisions=0, search_time_ns=3.466, worst_margin_mv=134.86, clk_to_shr_low_ns=1.2655, clk_to_lines_ns=1.4869, match_peak_ns=1.5123, miss_crossing_ns=2.0351, clk_to_sae_ns=2.6279, sae_to_match_rise_ns=0.8463, sae_to_match_fall_ns=0.6574, sae_slack_ns=0.5832, share_shortfall_mv=-0.555
    row ss_1p32_m40: wrong_decisions=0, search_time_ns=2.0364, worst_margin_mv=166.52, clk_to_shr_low_ns=0.7648, clk_to_lines_ns=0.8957, match_peak_ns=0.9252, miss_crossing_ns=1.1871, clk_to_sae_ns=1.5732, sae_to_match_rise_ns=0.4798, sae_to_match_fall_ns=0.3802, sae_slack_ns=0.369, share_shortfall_mv=-0.692
    row ss_1p32_85: wrong_decisions=0, search_time_ns=2.2443, worst_margin_mv=165.51, clk_to_shr_low_ns=0.8969, clk_to_lines_ns=1.0265, match_peak_ns=1.0426, miss_crossing_ns=1.3694, clk_to_sae_ns=1.7729, sae_to_match_rise_ns=0.4773, sae_to_match_fall_ns=0.3999, sae_slack_ns=0.398, share_shortfall_mv=-0.58
    row ff_1p08_m40: wrong_decisions=0, search_time_ns=2.0082, worst_margin_mv=132.52, clk_to_shr_low_ns=0.7394, clk_to_lines_ns=0.889, match_peak_ns=0.9088, miss_crossing_ns=1.2228, clk_to_sae_ns=1.5499, sae_to_match_rise_ns=0.4711, sae_to_match_fall_ns=0.3771, sae_slack_ns=0.321, share_shortfall_mv=-0.576
    row ff_1p08_85: wrong_decisions=0, search_time_ns=2.0672, worst_margin_mv=131.86, clk_to_shr_low_ns=0.8357, clk_to_lines_ns=0.9683, match_peak_ns=1.4303, miss_crossing_ns=1.4042, clk_to_sae_ns=1.6624, sae_to_match_rise_ns=0.4301, sae_to_match_fall_ns=0.3642, sae_slack_ns=0.2568, share_shortfall_mv=-0.495
    row ff_1p32_m40: wrong_decisions=0, search_time_ns=1.361, worst_margin_mv=162.47, clk_to_shr_low_ns=0.5399, clk_to_lines_ns=0.6303, match_peak_ns=0.9574, miss_crossing_ns=0.861, clk_to_sae_ns=1.0914, sae_to_match_rise_ns=0.2817, sae_to_match_fall_ns=0.2372, sae_slack_ns=0.2263, share_shortfall_mv=-0.643
    row ff_1p32_85: wrong_decisions=0, search_time_ns=1.5015, worst_margin_mv=161.68, clk_to_shr_low_ns=0.6415, clk_to_lines_ns=0.7267, match_peak_ns=1.0943, miss_crossing_ns=1.0354, clk_to_sae_ns=1.2381, sae_to_match_rise_ns=0.2814, sae_to_match_fall_ns=0.2481, sae_slack_ns=0.2023, share_shortfall_mv=-0.561
    row sf_1p08_m40: wrong_decisions=0, search_time_ns=2.5847, worst_margin_mv=130.73, clk_to_shr_low_ns=0.9204, clk_to_lines_ns=1.1025, match_peak_ns=1.1454, miss_crossing_ns=1.5195, clk_to_sae_ns=1.9853, sae_to_match_rise_ns=0.6125, sae_to_match_fall_ns=0.4924, sae_slack_ns=0.4529, share_shortfall_mv=-0.693
    row sf_1p08_85: wrong_decisions=0, search_time_ns=2.6245, worst_margin_mv=129.69, clk_to_shr_low_ns=1.0218, clk_to_lines_ns=1.1816, match_peak_ns=1.1988, miss_crossing_ns=1.6684, clk_to_sae_ns=2.0826, sae_to_match_rise_ns=0.5542, sae_to_match_fall_ns=0.4724, sae_slack_ns=0.4082, share_shortfall_mv=-0.559
    row sf_1p32_m40: wrong_decisions=0, search_time_ns=1.6536, worst_margin_mv=160.41, clk_to_shr_low_ns=0.6482, clk_to_lines_ns=0.7505, match_peak_ns=0.7705, miss_crossing_ns=1.0257, clk_to_sae_ns=1.3139, sae_to_match_rise_ns=0.3471, sae_to_match_fall_ns=0.2936, sae_slack_ns=0.282, share_shortfall_mv=-0.685
    row sf_1p32_85: wrong_decisions=0, search_time_ns=1.8099, worst_margin_mv=159.17, clk_to_shr_low_ns=0.7588, clk_to_lines_ns=0.8553, match_peak_ns=0.8675, miss_crossing_ns=1.1801, clk_to_sae_ns=1.4735, sae_to_match_rise_ns=0.3469, sae_to_match_fall_ns=0.3077, sae_slack_ns=0.2885, share_shortfall_mv=-0.592
    row fs_1p08_m40: wrong_decisions=0, search_time_ns=2.6811, worst_margin_mv=137.34, clk_to_shr_low_ns=0.9178, clk_to_lines_ns=1.1214, match_peak_ns=1.1429, miss_crossing_ns=1.4926, clk_to_sae_ns=1.9524, sae_to_match_rise_ns=0.7396, sae_to_match_fall_ns=0.531, sae_slack_ns=0.449, share_shortfall_mv=-0.594
    row fs_1p08_85: wrong_decisions=0, search_time_ns=2.7133, worst_margin_mv=136.47, clk_to_shr_low_ns=1.0283, clk_to_lines_ns=1.2131, match_peak_ns=1.2094, miss_crossing_ns=1.6519, clk_to_sae_ns=2.0832, sae_to_match_rise_ns=0.6441, sae_to_match_fall_ns=0.5043, sae_slack_ns=0.428, share_shortfall_mv=-0.482
    row fs_1p32_m40: wrong_decisions=0, search_time_ns=1.69, worst_margin_mv=168.46, clk_to_shr_low_ns=0.6361, clk_to_lines_ns=0.7543, match_peak_ns=0.7657, miss_crossing_ns=0.9872, clk_to_sae_ns=1.3055, sae_to_match_rise_ns=0.3909, sae_to_match_fall_ns=0.309, sae_slack_ns=0.3123, share_shortfall_mv=-0.612
    row fs_1p32_85: wrong_decisions=0, search_time_ns=1.8608, worst_margin_mv=167.54, clk_to_shr_low_ns=0.7537, clk_to_lines_ns=0.8698, match_peak_ns=1.3409, miss_crossing_ns=1.1842, clk_to_sae_ns=1.4862, sae_to_match_rise_ns=0.3876, sae_to_match_fall_ns=0.323, sae_slack_ns=0.3001, share_shortfall_mv=-0.536
    row ss_bcs: wrong_decisions=0, search_time_ns=3.3987, worst_margin_mv=129.06, clk_to_shr_low_ns=1.2495, clk_to_lines_ns=1.469, match_peak_ns=1.4916, miss_crossing_ns=2.012, clk_to_sae_ns=2.5962, sae_to_match_rise_ns=0.8142, sae_to_match_fall_ns=0.6501, sae_slack_ns=0.5746, share_shortfall_mv=-0.565
    row ff_wcs: wrong_decisions=0, search_time_ns=1.3826, worst_margin_mv=169.25, clk_to_shr_low_ns=0.5461, clk_to_lines_ns=0.6367, match_peak_ns=0.9754, miss_crossing_ns=0.861, clk_to_sae_ns=1.1034, sae_to_match_rise_ns=0.2873, sae_to_match_fall_ns=0.2404, sae_slack_ns=0.2388, share_shortfall_mv=-0.63
    row tt_1p08_m40 temp=-40: wrong_decisions=0, search_time_ns=2.611, worst_margin_mv=134.14, clk_to_shr_low_ns=0.915, clk_to_lines_ns=1.1074, match_peak_ns=1.146, miss_crossing_ns=1.4902, clk_to_sae_ns=1.9545, sae_to_match_rise_ns=0.6665, sae_to_match_fall_ns=0.513, sae_slack_ns=0.4537, share_shortfall_mv=-0.632
    row tt_1p08_85 temp=-40: wrong_decisions=0, search_time_ns=2.611, worst_margin_mv=134.14, clk_to_shr_low_ns=0.915, clk_to_lines_ns=1.1074, match_peak_ns=1.146, miss_crossing_ns=1.4902, clk_to_sae_ns=1.9545, sae_to_match_rise_ns=0.6665, sae_to_match_fall_ns=0.513, sae_slack_ns=0.4537, share_shortfall_mv=-0.632
    row tt_1p32_m40 temp=-40: wrong_decisions=0, search_time_ns=1.6654, worst_margin_mv=164.58, clk_to_shr_low_ns=0.6406, clk_to_lines_ns=0.7508, match_peak_ns=0.7608, miss_crossing_ns=1.0045, clk_to_sae_ns=1.3024, sae_to_match_rise_ns=0.3705, sae_to_match_fall_ns=0.3036, sae_slack_ns=0.293, share_shortfall_mv=-0.656
    row tt_1p32_85 temp=-40: wrong_decisions=0, search_time_ns=1.6654, worst_margin_mv=164.58, clk_to_shr_low_ns=0.6406, clk_to_lines_ns=0.7508, match_peak_ns=0.7608, miss_crossing_ns=1.0045, clk_to_sae_ns=1.3024, sae_to_match_rise_ns=0.3705, sae_to_match_fall_ns=0.3036, sae_slack_ns=0.293, share_shortfall_mv=-0.656
    row ss_1p08_m40 temp=-40: wrong_decisions=0, search_time_ns=3.4564, worst_margin_mv=131.24, clk_to_shr_low_ns=1.1454, clk_to_lines_ns=1.3901, match_peak_ns=1.4316, miss_crossing_ns=1.8786, clk_to_sae_ns=2.5147, sae_to_match_rise_ns=0.9691, sae_to_match_fall_ns=0.693, sae_slack_ns=0.6072, share_shortfall_mv=1.656
    row ss_1p08_85 temp=-40: wrong_decisions=0, search_time_ns=3.4564, worst_margin_mv=131.24, clk_to_shr_low_ns=1.1454, clk_to_lines_ns=1.3901, match_peak_ns=1.4316, miss_crossing_ns=1.8786, clk_to_sae_ns=2.5147, sae_to_match_rise_ns=0.9691, sae_to_match_fall_ns=0.693, sae_slack_ns=0.6072, share_shortfall_mv=1.656
    row ss_1p32_m40 temp=-40: wrong_decisions=0, search_time_ns=2.0364, worst_margin_mv=166.52, clk_to_shr_low_ns=0.7648, clk_to_lines_ns=0.8957, match_peak_ns=0.9252, miss_crossing_ns=1.1871, clk_to_sae_ns=1.5732, sae_to_match_rise_ns=0.4798, sae_to_match_fall_ns=0.3802, sae_slack_ns=0.369, share_shortfall_mv=-0.692
    row ss_1p32_85 temp=-40: wrong_decisions=0, search_time_ns=2.0364, worst_margin_mv=166.52, clk_to_shr_low_ns=0.7648, clk_to_lines_ns=0.8957, match_peak_ns=0.9252, miss_crossing_ns=1.1871, clk_to_sae_ns=1.5732, sae_to_match_rise_ns=0.4798, sae_to_match_fall_ns=0.3802, sae_slack_ns=0.369, share_shortfall_mv=-0.692
    row ff_1p08_m40 temp=-40: wrong_decisions=0, search_time_ns=2.0082, worst_margin_mv=132.52, clk_to_shr_low_ns=0.7394, clk_to_lines_ns=0.889, match_peak_ns=0.9088, miss_crossing_ns=1.2228, clk_to_sae_ns=1.5499, sae_to_match_rise_ns=0.4711, sae_to_match_fall_ns=0.3771, sae_slack_ns=0.321, share_shortfall_mv=-0.576
    row ff_1p08_85 temp=-40: wrong_decisions=0, search_time_ns=2.0082, worst_margin_mv=132.52, clk_to_shr_low_ns=0.7394, clk_to_lines_ns=0.889, match_peak_ns=0.9088, miss_crossing_ns=1.2228, clk_to_sae_ns=1.5499, sae_to_match_rise_ns=0.4711, sae_to_match_fall_ns=0.3771, sae_slack_ns=0.321, share_shortfall_mv=-0.576
    row ff_1p32_m40 temp=-40: wrong_decisions=0, search_time_ns=1.361, worst_margin_mv=162.47, clk_to_shr_low_ns=0.5399, clk_to_lines_ns=0.6303, match_peak_ns=0.9574, miss_crossing_ns=0.861, clk_to_sae_ns=1.0914, sae_to_match_rise_ns=0.2817, sae_to_match_fall_ns=0.2372, sae_slack_ns=0.2263, share_shortfall_mv=-0.643
    row ff_1p32_85 temp=-40: wrong_decisions=0, search_time_ns=1.361, worst_margin_mv=162.47, clk_to_shr_low_ns=0.5399, clk_to_lines_ns=0.6303, match_peak_ns=0.9574, miss_crossing_ns=0.861, clk_to_sae_ns=1.0914, sae_to_match_rise_ns=0.2817, sae_to_match_fall_ns=0.2372, sae_slack_ns=0.2263, share_shortfall_mv=-0.643
    row sf_1p08_m40 temp=-40: wrong_decisions=0, search_time_ns=2.5847, worst_margin_mv=130.73, clk_to_shr_low_ns=0.9204, clk_to_lines_ns=1.1025, match_peak_ns=1.1454, miss_crossing_ns=1.5195, clk_to_sae_ns=1.9853, sae_to_match_rise_ns=0.6125, sae_to_match_fall_ns=0.4924, sae_slack_ns=0.4529, share_shortfall_mv=-0.693
    row sf_1p08_85 temp=-40: wrong_decisions=0, search_time_ns=2.5847, worst_margin_mv=130.73, clk_to_shr_low_ns=0.9204, clk_to_lines_ns=1.1025, match_peak_ns=1.1454, miss_crossing_ns=1.5195, clk_to_sae_ns=1.9853, sae_to_match_rise_ns=0.6125, sae_to_match_fall_ns=0.4924, sae_slack_ns=0.4529, share_shortfall_mv=-0.693
    row sf_1p32_m40 temp=-40: wrong_decisions=0, search_time_ns=1.6536, worst_margin_mv=160.41, clk_to_shr_low_ns=0.6482, clk_to_lines_ns=0.7505, match_peak_ns=0.7705, miss_crossing_ns=1.0257, clk_to_sae_ns=1.3139, sae_to_match_rise_ns=0.3471, sae_to_match_fall_ns=0.2936, sae_slack_ns=0.282, share_shortfall_mv=-0.685
    row sf_1p32_85 temp=-40: wrong_decisions=0, search_time_ns=1.6536, worst_margin_mv=160.41, clk_to_shr_low_ns=0.6482, clk_to_lines_ns=0.7505, match_peak_ns=0.7705, miss_crossing_ns=1.0257, clk_to_sae_ns=1.3139, sae_to_match_rise_ns=0.3471, sae_to_match_fall_ns=0.2936, sae_slack_ns=0.282, share_shortfall_mv=-0.685
    row fs_1p08_m40 temp=-40: wrong_decisions=0, search_time_ns=2.6811, worst_margin_mv=137.34, clk_to_shr_low_ns=0.9178, clk_to_lines_ns=1.1214, match_peak_ns=1.1429, miss_crossing_ns=1.4926, clk_to_sae_ns=1.9524, sae_to_match_rise_ns=0.7396, sae_to_match_fall_ns=0.531, sae_slack_ns=0.449, share_shortfall_mv=-0.594
    row fs_1p08_85 temp=-40: wrong_decisions=0, search_time_ns=2.6811, worst_margin_mv=137.34, clk_to_shr_low_ns=0.9178, clk_to_lines_ns=1.1214, match_peak_ns=1.1429, miss_crossing_ns=1.4926, clk_to_sae_ns=1.9524, sae_to_match_rise_ns=0.7396, sae_to_match_fall_ns=0.531, sae_slack_ns=0.449, share_shortfall_mv=-0.594
    row fs_1p32_m40 temp=-40: wrong_decisions=0, search_time_ns=1.69, worst_margin_mv=168.46, clk_to_shr_low_ns=0.6361, clk_to_lines_ns=0.7543, match_peak_ns=0.7657, miss_crossing_ns=0.9872, clk_to_sae_ns=1.3055, sae_to_match_rise_ns=0.3909, sae_to_match_fall_ns=0.309, sae_slack_ns=0.3123, share_shortfall_mv=-0.612
    row fs_1p32_85 temp=-40: wrong_decisions=0, search_time_ns=1.69, worst_margin_mv=168.46, clk_to_shr_low_ns=0.6361, clk_to_lines_ns=0.7543, match_peak_ns=0.7657, miss_crossing_ns=0.9872, clk_to_sae_ns=1.3055, sae_to_match_rise_ns=0.3909, sae_to_match_fall_ns=0.309, sae_slack_ns=0.3123, share_shortfall_mv=-0.612
    row ss_bcs temp=-40: wrong_decisions=0, search_time_ns=3.3711, worst_margin_mv=129.88, clk_to_shr_low_ns=1.1305, clk_to_lines_ns=1.3727, match_peak_ns=1.4183, miss_crossing_ns=1.8568, clk_to_sae_ns=2.4832, sae_to_match_rise_ns=0.9152, sae_to_match_fall_ns=0.6838, sae_slack_ns=0.5967, share_shortfall_mv=-0.726
    row ff_wcs temp=-40: wrong_decisions=0, search_time_ns=1.3826, worst_margin_mv=169.25, clk_to_shr_low_ns=0.5461, clk_to_lines_ns=0.6367, match_peak_ns=0.9754, miss_crossing_ns=0.861, clk_to_sae_ns=1.1034, sae_to_match_rise_ns=0.2873, sae_to_match_fall_ns=0.2404, sae_slack_ns=0.2388, share_shortfall_mv=-0.63
    row tt_1p08_m40 temp=85: wrong_decisions=0, search_time_ns=2.6456, worst_margin_mv=133.1, clk_to_shr_low_ns=1.0197, clk_to_lines_ns=1.1904, match_peak_ns=1.2085, miss_crossing_ns=1.6413, clk_to_sae_ns=2.0643, sae_to_match_rise_ns=0.5943, sae_to_match_fall_ns=0.4898, sae_slack_ns=0.4197, share_shortfall_mv=-0.513
    row tt_1p08_85 temp=85: wrong_decisions=0, search_time_ns=2.6456, worst_margin_mv=133.1, clk_to_shr_low_ns=1.0197, clk_to_lines_ns=1.1904, match_peak_ns=1.2085, miss_crossing_ns=1.6413, clk_to_sae_ns=2.0643, sae_to_match_rise_ns=0.5943, sae_to_match_fall_ns=0.4898, sae_slack_ns=0.4197, share_shortfall_mv=-0.513
    row tt_1p32_m40 temp=85: wrong_decisions=0, search_time_ns=1.8255, worst_margin_mv=163.42, clk_to_shr_low_ns=0.7534, clk_to_lines_ns=0.8594, match_peak_ns=1.3061, miss_crossing_ns=1.1738, clk_to_sae_ns=1.4714, sae_to_match_rise_ns=0.3676, sae_to_match_fall_ns=0.3168, sae_slack_ns=0.2932, share_shortfall_mv=-0.564
    row tt_1p32_85 temp=85: wrong_decisions=0, search_time_ns=1.8255, worst_margin_mv=163.42, clk_to_shr_low_ns=0.7534, clk_to_lines_ns=0.8594, match_peak_ns=1.3061, miss_crossing_ns=1.1738, clk_to_sae_ns=1.4714, sae_to_match_rise_ns=0.3676, sae_to_match_fall_ns=0.3168, sae_slack_ns=0.2932, share_shortfall_mv=-0.564
    row ss_1p08_m40 temp=85: wrong_decisions=0, search_time_ns=3.466, worst_margin_mv=134.86, clk_to_shr_low_ns=1.2655, clk_to_lines_ns=1.4869, match_peak_ns=1.5123, miss_crossing_ns=2.0351, clk_to_sae_ns=2.6279, sae_to_match_rise_ns=0.8463, sae_to_match_fall_ns=0.6574, sae_slack_ns=0.5832, share_shortfall_mv=-0.555
    row ss_1p08_85 temp=85: wrong_decisions=0, search_time_ns=3.466, worst_margin_mv=134.86, clk_to_shr_low_ns=1.2655, clk_to_lines_ns=1.4869, match_peak_ns=1.5123, miss_crossing_ns=2.0351, clk_to_sae_ns=2.6279, sae_to_match_rise_ns=0.8463, sae_to_match_fall_ns=0.6574, sae_slack_ns=0.5832, share_shortfall_mv=-0.555
    row ss_1p32_m40 temp=85: wrong_decisions=0, search_time_ns=2.2443, worst_margin_mv=165.51, clk_to_shr_low_ns=0.8969, clk_to_lines_ns=1.0265, match_peak_ns=1.0426, miss_crossing_ns=1.3694, clk_to_sae_ns=1.7729, sae_to_match_rise_ns=0.4773, sae_to_match_fall_ns=0.3999, sae_slack_ns=0.398, share_shortfall_mv=-0.58
    row ss_1p32_85 temp=85: wrong_decisions=0, search_time_ns=2.2443, worst_margin_mv=165.51, clk_to_shr_low_ns=0.8969, clk_to_lines_ns=1.0265, match_peak_ns=1.0426, miss_crossing_ns=1.3694, clk_to_sae_ns=1.7729, sae_to_match_rise_ns=0.4773, sae_to_match_fall_ns=0.3999, sae_slack_ns=0.398, share_shortfall_mv=-0.58
    row ff_1p08_m40 temp=85: wrong_decisions=0, search_time_ns=2.0672, worst_margin_mv=131.86, clk_to_shr_low_ns=0.8357, clk_to_lines_ns=0.9683, match_peak_ns=1.4303, miss_crossing_ns=1.4042, clk_to_sae_ns=1.6624, sae_to_match_rise_ns=0.4301, sae_to_match_fall_ns=0.3642, sae_slack_ns=0.2568, share_shortfall_mv=-0.495
    row ff_1p08_85 temp=85: wrong_decisions=0, search_time_ns=2.0672, worst_margin_mv=131.86, clk_to_shr_low_ns=0.8357, clk_to_lines_ns=0.9683, match_peak_ns=1.4303, miss_crossing_ns=1.4042, clk_to_sae_ns=1.6624, sae_to_match_rise_ns=0.4301, sae_to_match_fall_ns=0.3642, sae_slack_ns=0.2568, share_shortfall_mv=-0.495
    row ff_1p32_m40 temp=85: wrong_decisions=0, search_time_ns=1.5015, worst_margin_mv=161.68, clk_to_shr_low_ns=0.6415, clk_to_lines_ns=0.7267, match_peak_ns=1.0943, miss_crossing_ns=1.0354, clk_to_sae_ns=1.2381, sae_to_match_rise_ns=0.2814, sae_to_match_fall_ns=0.2481, sae_slack_ns=0.2023, share_shortfall_mv=-0.561
    row ff_1p32_85 temp=85: wrong_decisions=0, search_time_ns=1.5015, worst_margin_mv=161.68, clk_to_shr_low_ns=0.6415, clk_to_lines_ns=0.7267, match_peak_ns=1.0943, miss_crossing_ns=1.0354, clk_to_sae_ns=1.2381, sae_to_match_rise_ns=0.2814, sae_to_match_fall_ns=0.2481, sae_slack_ns=0.2023, share_shortfall_mv=-0.561
    row sf_1p08_m40 temp=85: wrong_decisions=0, search_time_ns=2.6245, worst_margin_mv=129.69, clk_to_shr_low_ns=1.0218, clk_to_lines_ns=1.1816, match_peak_ns=1.1988, miss_crossing_ns=1.6684, clk_to_sae_ns=2.0826, sae_to_match_rise_ns=0.5542, sae_to_match_fall_ns=0.4724, sae_slack_ns=0.4082, share_shortfall_mv=-0.559
    row sf_1p08_85 temp=85: wrong_decisions=0, search_time_ns=2.6245, worst_margin_mv=129.69, clk_to_shr_low_ns=1.0218, clk_to_lines_ns=1.1816, match_peak_ns=1.1988, miss_crossing_ns=1.6684, clk_to_sae_ns=2.0826, sae_to_match_rise_ns=0.5542, sae_to_match_fall_ns=0.4724, sae_slack_ns=0.4082, share_shortfall_mv=-0.559
    row sf_1p32_m40 temp=85: wrong_decisions=0, search_time_ns=1.8099, worst_margin_mv=159.17, clk_to_shr_low_ns=0.7588, clk_to_lines_ns=0.8553, match_peak_ns=0.8675, miss_crossing_ns=1.1801, clk_to_sae_ns=1.4735, sae_to_match_rise_ns=0.3469, sae_to_match_fall_ns=0.3077, sae_slack_ns=0.2885, share_shortfall_mv=-0.592
    row sf_1p32_85 temp=85: wrong_decisions=0, search_time_ns=1.8099, worst_margin_mv=159.17, clk_to_shr_low_ns=0.7588, clk_to_lines_ns=0.8553, match_peak_ns=0.8675, miss_crossing_ns=1.1801, clk_to_sae_ns=1.4735, sae_to_match_rise_ns=0.3469, sae_to_match_fall_ns=0.3077, sae_slack_ns=0.2885, share_shortfall_mv=-0.592
    row fs_1p08_m40 temp=85: wrong_decisions=0, search_time_ns=2.7133, worst_margin_mv=136.47, clk_to_shr_low_ns=1.0283, clk_to_lines_ns=1.2131, match_peak_ns=1.2094, miss_crossing_ns=1.6519, clk_to_sae_ns=2.0832, sae_to_match_rise_ns=0.6441, sae_to_match_fall_ns=0.5043, sae_slack_ns=0.428, share_shortfall_mv=-0.482
    row fs_1p08_85 temp=85: wrong_decisions=0, search_time_ns=2.7133, worst_margin_mv=136.47, clk_to_shr_low_ns=1.0283, clk_to_lines_ns=1.2131, match_peak_ns=1.2094, miss_crossing_ns=1.6519, clk_to_sae_ns=2.0832, sae_to_match_rise_ns=0.6441, sae_to_match_fall_ns=0.5043, sae_slack_ns=0.428, share_shortfall_mv=-0.482
    row fs_1p32_m40 temp=85: wrong_decisions=0, search_time_ns=1.8608, worst_margin_mv=167.54, clk_to_shr_low_ns=0.7537, clk_to_lines_ns=0.8698, match_peak_ns=1.3409, miss_crossing_ns=1.1842, clk_to_sae_ns=1.4862, sae_to_match_rise_ns=0.3876, sae_to_match_fall_ns=0.323, sae_slack_ns=0.3001, share_shortfall_mv=-0.536
    row fs_1p32_85 temp=85: wrong_decisions=0, search_time_ns=1.8608, worst_margin_mv=167.54, clk_to_shr_low_ns=0.7537, clk_to_lines_ns=0.8698, match_peak_ns=1.3409, miss_crossing_ns=1.1842, clk_to_sae_ns=1.4862, sae_to_match_rise_ns=0.3876, sae_to_match_fall_ns=0.323, sae_slack_ns=0.3001, share_shortfall_mv=-0.536
    row ss_bcs temp=85: wrong_decisions=0, search_time_ns=3.3987, worst_margin_mv=129.06, clk_to_shr_low_ns=1.2495, clk_to_lines_ns=1.469, match_peak_ns=1.4916, miss_crossing_ns=2.012, clk_to_sae_ns=2.5962, sae_to_match_rise_ns=0.8142, sae_to_match_fall_ns=0.6501, sae_slack_ns=0.5746, share_shortfall_mv=-0.565
    row ff_wcs temp=85: wrong_decisions=0, search_time_ns=1.5248, worst_margin_mv=168.67, clk_to_shr_low_ns=0.6483, clk_to_lines_ns=0.7334, match_peak_ns=1.1102, miss_crossing_ns=1.0385, clk_to_sae_ns=1.2517, sae_to_match_rise_ns=0.2861, sae_to_match_fall_ns=0.2501, sae_slack_ns=0.2119, share_shortfall_mv=-0.554
    row search_time, met: 3.466 ns (at most 5) at ss_1p08_85; 22 values from 1.361 to 3.466
    row row_sense_margin, met: 129.06 mV (at least 87) at ss_bcs; 22 values from 129.06 to 169.25
    row sae_slack, met: 0.2023 ns (at least 0.2) at ff_1p32_85; 22 values from 0.2023 to 0.6072
    row sae_to_match_rise, missed: 0.9691 ns (at most 0.7) at ss_1p08_m40; 22 values from 0.2814 to 0.9691, 4 outside
    row sae_to_match_fall, met: 0.693 ns (at most 0.7) at ss_1p08_m40; 22 values from 0.2372 to 0.693
    row clk_to_shr_low, missed: 1.2655 ns (at most 1.1) at ss_1p08_85; 22 values from 0.5399 to 1.2655, 3 outside
    row share_shortfall, met: 1.656 mV (at most 5) at ss_1p08_m40; 22 values from -0.693 to 1.656
    row share_shortfall_cold, met: 1.656 mV (at most 5) at ss_1p08_m40 temp=-40; 22 values from -0.726 to 1.656
    row sae_slack_hot, met: 0.2023 ns (at least 0.2) at ff_1p32_m40 temp=85; 22 values from 0.2023 to 0.5832
    Not a sign-off. Extracted netlists; runs in build/crossings/row/spec

wakeup
------

Holds power_header, phase_gen, hub_match_encoder. ``signoff sim build/crossings/hub_match.toml wakeup --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 8 --out build/crossings/wakeup`` exited 0.

::

    wakeup ss_cold: wakeup_wrong_outputs=0, low_window_max_pct=1.59, wakeup_ns=8.4814, first_valid_ns=15.454
    wakeup ff_hot_low: wakeup_wrong_outputs=0, low_window_max_pct=2.48, wakeup_ns=7.0953, first_valid_ns=15.275
    wakeup ss_bcs: wakeup_wrong_outputs=0, low_window_max_pct=1.85, wakeup_ns=8.4063, first_valid_ns=15.438
    wakeup ff_wcs: wakeup_wrong_outputs=0, low_window_max_pct=2.37, wakeup_ns=6.3948, first_valid_ns=15.197
    row wakeup, met on the schematic: 8.4814 ns (at most 20) at ss_cold; 4 values from 6.3948 to 8.4814
    row wakeup_low_windows, met on the schematic: 2.48 % (at most 10) at ff_hot_low; 4 values from 1.59 to 2.48
    Not a sign-off. Schematic of power_header, phase_gen, search_driver, sg13g2_inv_1, sg13g2_nor4_1 and 10 more; runs in build/crossings/wakeup/spec

cell_leakage
------------

Holds tcam_cell. ``signoff sim build/crossings/hub_match.toml cell_leakage --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 8 --out build/crossings/cell_leakage`` exited 0.

::

    cell_leakage ss_cold temp=85: leak_one=-2.29e-11, leak_zero=-2.29e-11, leak_care=-2.269e-11, leak_never=-2.311e-11, state_one=1.08, state_never=1.08, cell_leakage_na=0.02311, array_leakage_ua=0.0059163
    cell_leakage ff_hot_low temp=85: leak_one=-2.2066e-09, leak_zero=-2.2066e-09, leak_care=-2.2039e-09, leak_never=-2.2093e-09, state_one=1.08, state_never=1.08, cell_leakage_na=2.2093, array_leakage_ua=0.56558
    cell_leakage ss_bcs temp=85: leak_one=-2.29e-11, leak_zero=-2.29e-11, leak_care=-2.269e-11, leak_never=-2.311e-11, state_one=1.08, state_never=1.08, cell_leakage_na=0.02311, array_leakage_ua=0.0059163
    cell_leakage ff_wcs temp=85: leak_one=-2.4371e-09, leak_zero=-2.4371e-09, leak_care=-2.427e-09, leak_never=-2.4472e-09, state_one=1.32, state_never=1.32, cell_leakage_na=2.4472, array_leakage_ua=0.62649
    row retention_leakage, met on the schematic: 0.6264934 uA (at most 1) at ff_wcs temp=85; 4 values from 0.0059163 to 0.62649
    Not a sign-off. Schematic of tcam_cell; runs in build/crossings/cell_leakage/spec

macro
-----

Holds write_driver, wordline_driver, hub_match_decoder. ``signoff sim build/crossings/hub_match.toml macro --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 8 --out build/crossings/macro`` exited 0.

::

    macro ss_cold: match_after_wake_up_mv=2.89, wrong_outputs=0
    macro ff_hot_low: match_after_wake_up_mv=5.38, wrong_outputs=0
    macro ss_bcs: match_after_wake_up_mv=3.66, wrong_outputs=0
    macro ff_wcs: match_after_wake_up_mv=5.3, wrong_outputs=0
    row function_typical, met on the schematic: 0 count (at most 0) at ss_cold; 4 values from 0 to 0
    row function, met on the schematic: 0 count (at most 0) at ss_cold; 4 values from 0 to 0
    Not a sign-off. Schematic of power_header, phase_gen, search_driver, write_driver, wordline_driver and 16 more; runs in build/crossings/macro/spec

mismatch
--------

Holds match_core, match_sense, sense_latch under mismatch. ``signoff sim build/crossings/hub_match.toml mismatch --corner ss_cold -j 8 --out build/crossings/mismatch --samples 60`` exited 0.

::

    mismatch ss_cold mismatch: sense_errors=0, worst_margin_mv=120.34..128.98(sigma 1.8)
    row mismatch_sense_errors, met on the schematic: 0 count (at most 0) at ss_cold sample 1; 60 values from 0 to 0
    Not a sign-off. Schematic of power_header, phase_gen, search_driver; runs in build/crossings/mismatch/spec
