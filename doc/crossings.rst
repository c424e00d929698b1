Runs at the crossings
=====================

Made by ``python3 scripts/crossings.py --cores 7`` on 2026-12-26 at commit fa1a451.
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

Holds match_core, match_sense, sense_latch, search_driver, phase_gen, power_header. ``signoff sim build/crossings/match_core.toml row --corner tt_1p08_m40,tt_1p08_85,tt_1p32_m40,tt_1p32_85,ss_1p08_m40,ss_1p08_85,ss_1p32_m40,ss_1p32_85,ff_1p08_m40,ff_1p08_85,ff_1p32_m40,ff_1p32_85,sf_1p08_m40,sf_1p08_85,sf_1p32_m40,sf_1p32_85,fs_1p08_m40,fs_1p08_85,fs_1p32_m40,fs_1p32_85,ss_bcs,ff_wcs -j 7 --out build/crossings/row`` exited 0.

::

    row tt_1p08_m40: wrong_decisions=0, search_time_ns=2.6127, worst_margin_mv=134.18, clk_to_shr_low_ns=0.8969, clk_to_lines_ns=1.1092, match_peak_ns=1.1535, miss_crossing_ns=1.4973, clk_to_sae_ns=1.9567, sae_to_match_rise_ns=0.6678, sae_to_match_fall_ns=0.5115, sae_slack_ns=0.4477, share_shortfall_mv=-0.657
    row tt_1p08_85: wrong_decisions=0, search_time_ns=2.6476, worst_margin_mv=133.1, clk_to_shr_low_ns=0.9998, clk_to_lines_ns=1.1928, match_peak_ns=1.2111, miss_crossing_ns=1.6446, clk_to_sae_ns=2.0666, sae_to_match_rise_ns=0.5955, sae_to_match_fall_ns=0.4895, sae_slack_ns=0.4187, share_shortfall_mv=-0.53
    row tt_1p32_m40: wrong_decisions=0, search_time_ns=1.6665, worst_margin_mv=164.62, clk_to_shr_low_ns=0.6282, clk_to_lines_ns=0.752, match_peak_ns=0.764, miss_crossing_ns=1.0005, clk_to_sae_ns=1.3036, sae_to_match_rise_ns=0.3706, sae_to_match_fall_ns=0.3042, sae_slack_ns=0.2974, share_shortfall_mv=-0.673
    row tt_1p32_85: wrong_decisions=0, search_time_ns=1.8263, worst_margin_mv=163.45, clk_to_shr_low_ns=0.7398, clk_to_lines_ns=0.8613, match_peak_ns=1.2903, miss_crossing_ns=1.181, clk_to_sae_ns=1.4716, sae_to_match_rise_ns=0.3675, sae_to_match_fall_ns=0.3167, sae_slack_ns=0.2885, share_shortfall_mv=-0.579
    row ss_1p08_m40: wrong_decisions=0, search_time_ns=3.4582, worst_margin_mv=131.13, clk_to_shr_low_ns=1.1247, clk_to_lines_ns=1.3929, match_peak_ns=1.4609, miss_crossing_ns=1.8696, clk_to_sae_ns=2.5171, sae_to_match_rise_ns=0.9695, sae_to_match_fall_ns=0.6931, sae_slack_ns=0.6218, share_shortfall_mv=1.629
    row ss_1p08_85: wrong_decisions=0, search_time_ns=3.4627, worst_margin_mv=134.9, clk_to_shr_low_ns=1.2411, clk_to_lines_ns=1.4899, match_peak_ns=1.5291, miss_crossing_ns=2.0367, clk_to_sae_ns=2.6328, sae_to_match_rise_ns=0.8432, sae_to_match_fall_ns=0.6569, sae_slack_ns=0.5841, share_shortfall_mv=-0.565
    row ss_1p32_m40: wrong_decisions=0, search_time_ns=2.0342, worst_margin_mv=166.53, clk_to_shr_low_ns=0.7509, clk_to_lines_ns=0.8975, match_peak_ns=0.9206, miss_crossing_ns=1.1867, clk_to_sae_ns=1.5746, sae_to_match_rise_ns=0.4777, sae_to_match_fall_ns=0.3802, sae_slack_ns=0.3718, share_shortfall_mv=-0.701
    row ss_1p32_85: wrong_decisions=0, search_time_ns=2.2464, worst_margin_mv=165.51, clk_to_shr_low_ns=0.881, clk_to_lines_ns=1.0291, match_peak_ns=1.0484, miss_crossing_ns=1.37, clk_to_sae_ns=1.7745, sae_to_match_rise_ns=0.4778, sae_to_match_fall_ns=0.3999, sae_slack_ns=0.3985, share_shortfall_mv=-0.606
    row ff_1p08_m40: wrong_decisions=0, search_time_ns=2.0085, worst_margin_mv=132.58, clk_to_shr_low_ns=0.7248, clk_to_lines_ns=0.8903, match_peak_ns=0.9123, miss_crossing_ns=1.2137, clk_to_sae_ns=1.5505, sae_to_match_rise_ns=0.4711, sae_to_match_fall_ns=0.3773, sae_slack_ns=0.3319, share_shortfall_mv=-0.607
    row ff_1p08_85: wrong_decisions=0, search_time_ns=2.0686, worst_margin_mv=131.89, clk_to_shr_low_ns=0.8202, clk_to_lines_ns=0.97, match_peak_ns=1.4337, miss_crossing_ns=1.4096, clk_to_sae_ns=1.6625, sae_to_match_rise_ns=0.4296, sae_to_match_fall_ns=0.3648, sae_slack_ns=0.2527, share_shortfall_mv=-0.518
    row ff_1p32_m40: wrong_decisions=0, search_time_ns=1.3632, worst_margin_mv=162.5, clk_to_shr_low_ns=0.5294, clk_to_lines_ns=0.6316, match_peak_ns=0.9503, miss_crossing_ns=0.8664, clk_to_sae_ns=1.093, sae_to_match_rise_ns=0.2817, sae_to_match_fall_ns=0.2373, sae_slack_ns=0.2222, share_shortfall_mv=-0.669
    row ff_1p32_85: wrong_decisions=0, search_time_ns=1.5035, worst_margin_mv=161.74, clk_to_shr_low_ns=0.6302, clk_to_lines_ns=0.728, match_peak_ns=1.096, miss_crossing_ns=1.0364, clk_to_sae_ns=1.2408, sae_to_match_rise_ns=0.2814, sae_to_match_fall_ns=0.2476, sae_slack_ns=0.2045, share_shortfall_mv=-0.583
    row sf_1p08_m40: wrong_decisions=0, search_time_ns=2.5866, worst_margin_mv=130.76, clk_to_shr_low_ns=0.9041, clk_to_lines_ns=1.1057, match_peak_ns=1.1345, miss_crossing_ns=1.5213, clk_to_sae_ns=1.9882, sae_to_match_rise_ns=0.6135, sae_to_match_fall_ns=0.4913, sae_slack_ns=0.4533, share_shortfall_mv=-0.718
    row sf_1p08_85: wrong_decisions=0, search_time_ns=2.6279, worst_margin_mv=129.69, clk_to_shr_low_ns=1.0041, clk_to_lines_ns=1.1853, match_peak_ns=1.2044, miss_crossing_ns=1.665, clk_to_sae_ns=2.0866, sae_to_match_rise_ns=0.5544, sae_to_match_fall_ns=0.4721, sae_slack_ns=0.4145, share_shortfall_mv=-0.565
    row sf_1p32_m40: wrong_decisions=0, search_time_ns=1.6556, worst_margin_mv=160.39, clk_to_shr_low_ns=0.6372, clk_to_lines_ns=0.7528, match_peak_ns=0.7676, miss_crossing_ns=1.0294, clk_to_sae_ns=1.3164, sae_to_match_rise_ns=0.3474, sae_to_match_fall_ns=0.294, sae_slack_ns=0.2806, share_shortfall_mv=-0.689
    row sf_1p32_85: wrong_decisions=0, search_time_ns=1.8099, worst_margin_mv=159.17, clk_to_shr_low_ns=0.746, clk_to_lines_ns=0.8571, match_peak_ns=0.8667, miss_crossing_ns=1.1772, clk_to_sae_ns=1.4748, sae_to_match_rise_ns=0.3471, sae_to_match_fall_ns=0.3077, sae_slack_ns=0.2953, share_shortfall_mv=-0.612
    row fs_1p08_m40: wrong_decisions=0, search_time_ns=2.6819, worst_margin_mv=137.45, clk_to_shr_low_ns=0.8984, clk_to_lines_ns=1.1222, match_peak_ns=1.147, miss_crossing_ns=1.4791, clk_to_sae_ns=1.9536, sae_to_match_rise_ns=0.741, sae_to_match_fall_ns=0.5293, sae_slack_ns=0.4632, share_shortfall_mv=-0.596
    row fs_1p08_85: wrong_decisions=0, search_time_ns=2.716, worst_margin_mv=136.48, clk_to_shr_low_ns=1.0071, clk_to_lines_ns=1.2156, match_peak_ns=1.2242, miss_crossing_ns=1.6581, clk_to_sae_ns=2.0866, sae_to_match_rise_ns=0.643, sae_to_match_fall_ns=0.5046, sae_slack_ns=0.4257, share_shortfall_mv=-0.504
    row fs_1p32_m40: wrong_decisions=0, search_time_ns=1.6907, worst_margin_mv=168.48, clk_to_shr_low_ns=0.6232, clk_to_lines_ns=0.7553, match_peak_ns=0.7561, miss_crossing_ns=0.9908, clk_to_sae_ns=1.3059, sae_to_match_rise_ns=0.3907, sae_to_match_fall_ns=0.3091, sae_slack_ns=0.3094, share_shortfall_mv=-0.635
    row fs_1p32_85: wrong_decisions=0, search_time_ns=1.8633, worst_margin_mv=167.53, clk_to_shr_low_ns=0.7392, clk_to_lines_ns=0.8713, match_peak_ns=1.3439, miss_crossing_ns=1.1878, clk_to_sae_ns=1.4876, sae_to_match_rise_ns=0.3872, sae_to_match_fall_ns=0.323, sae_slack_ns=0.2987, share_shortfall_mv=-0.558
    row ss_bcs: wrong_decisions=0, search_time_ns=3.4013, worst_margin_mv=129.07, clk_to_shr_low_ns=1.2257, clk_to_lines_ns=1.4734, match_peak_ns=1.5204, miss_crossing_ns=2.0182, clk_to_sae_ns=2.6006, sae_to_match_rise_ns=0.8124, sae_to_match_fall_ns=0.6505, sae_slack_ns=0.5714, share_shortfall_mv=-0.589
    row ff_wcs: wrong_decisions=0, search_time_ns=1.3839, worst_margin_mv=169.27, clk_to_shr_low_ns=0.5357, clk_to_lines_ns=0.6379, match_peak_ns=0.9782, miss_crossing_ns=0.8678, clk_to_sae_ns=1.1043, sae_to_match_rise_ns=0.2872, sae_to_match_fall_ns=0.2403, sae_slack_ns=0.2334, share_shortfall_mv=-0.653
    row search_time, met: 3.4627 ns (at most 5) at ss_1p08_85; 22 values from 1.3632 to 3.4627
    row row_sense_margin, met: 129.07 mV (at least 87) at ss_bcs; 22 values from 129.07 to 169.27
    row sae_slack, met: 0.2045 ns (at least 0.2) at ff_1p32_85; 22 values from 0.2045 to 0.6218
    row sae_to_match_rise, missed: 0.9695 ns (at most 0.7) at ss_1p08_m40; 22 values from 0.2814 to 0.9695, 4 outside
    row sae_to_match_fall, met: 0.6931 ns (at most 0.7) at ss_1p08_m40; 22 values from 0.2373 to 0.6931
    row clk_to_shr_low, missed: 1.2411 ns (at most 1.1) at ss_1p08_85; 22 values from 0.5294 to 1.2411, 3 outside
    row share_shortfall, met: 1.629 mV (at most 5) at ss_1p08_m40; 22 values from -0.718 to 1.629
    Not a sign-off. Extracted netlists; runs in build/crossings/row/spec

wakeup
------

Holds power_header, phase_gen, hub_match_encoder. ``signoff sim build/crossings/hub_match.toml wakeup --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 7 --out build/crossings/wakeup`` exited 0.

::

    wakeup ss_cold: wakeup_wrong_outputs=0, low_window_max_pct=1.59, wakeup_ns=8.4861, first_valid_ns=15.454
    wakeup ff_hot_low: wakeup_wrong_outputs=0, low_window_max_pct=2.49, wakeup_ns=7.097, first_valid_ns=15.275
    wakeup ss_bcs: wakeup_wrong_outputs=0, low_window_max_pct=1.87, wakeup_ns=8.4087, first_valid_ns=15.438
    wakeup ff_wcs: wakeup_wrong_outputs=0, low_window_max_pct=2.36, wakeup_ns=6.3965, first_valid_ns=15.197
    row wakeup, met on the schematic: 8.4861 ns (at most 20) at ss_cold; 4 values from 6.3965 to 8.4861
    row wakeup_low_windows, met on the schematic: 2.49 % (at most 10) at ff_hot_low; 4 values from 1.59 to 2.49
    Not a sign-off. Schematic of power_header, phase_gen, search_driver, sg13g2_inv_1, sg13g2_nor4_1 and 10 more; runs in build/crossings/wakeup/spec

cell_leakage
------------

Holds tcam_cell. ``signoff sim build/crossings/hub_match.toml cell_leakage --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 7 --out build/crossings/cell_leakage`` exited 0.

::

    cell_leakage ss_cold temp=85: leak_one=-2.29e-11, leak_zero=-2.29e-11, leak_care=-2.269e-11, leak_never=-2.311e-11, state_one=1.08, state_never=1.08, cell_leakage_na=0.02311, array_leakage_ua=0.0059163
    cell_leakage ff_hot_low temp=85: leak_one=-2.2066e-09, leak_zero=-2.2066e-09, leak_care=-2.2039e-09, leak_never=-2.2093e-09, state_one=1.08, state_never=1.08, cell_leakage_na=2.2093, array_leakage_ua=0.56558
    cell_leakage ss_bcs temp=85: leak_one=-2.29e-11, leak_zero=-2.29e-11, leak_care=-2.269e-11, leak_never=-2.311e-11, state_one=1.08, state_never=1.08, cell_leakage_na=0.02311, array_leakage_ua=0.0059163
    cell_leakage ff_wcs temp=85: leak_one=-2.4371e-09, leak_zero=-2.4371e-09, leak_care=-2.427e-09, leak_never=-2.4472e-09, state_one=1.32, state_never=1.32, cell_leakage_na=2.4472, array_leakage_ua=0.62649
    row retention_leakage, met on the schematic: 0.6264934 uA (at most 1) at ff_wcs temp=85; 4 values from 0.0059163 to 0.62649
    Not a sign-off. Schematic of tcam_cell; runs in build/crossings/cell_leakage/spec

macro
-----

Holds write_driver, wordline_driver, hub_match_decoder. ``signoff sim build/crossings/hub_match.toml macro --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 7 --out build/crossings/macro`` exited 0.

::

    macro ss_cold: match_after_wake_up_mv=2.89, wrong_outputs=0
    macro ff_hot_low: match_after_wake_up_mv=5.38, wrong_outputs=0
    macro ss_bcs: match_after_wake_up_mv=3.64, wrong_outputs=0
    macro ff_wcs: match_after_wake_up_mv=5.3, wrong_outputs=0
    row function_typical, met on the schematic: 0 count (at most 0) at ss_cold; 4 values from 0 to 0
    row function, met on the schematic: 0 count (at most 0) at ss_cold; 4 values from 0 to 0
    Not a sign-off. Schematic of power_header, phase_gen, search_driver, write_driver, wordline_driver and 16 more; runs in build/crossings/macro/spec

mismatch
--------

Holds match_core, match_sense, sense_latch under mismatch. ``signoff sim build/crossings/hub_match.toml mismatch --corner ss_cold -j 7 --out build/crossings/mismatch --samples 60`` exited 0.

::

    mismatch ss_cold mismatch: sense_errors=0, worst_margin_mv=119.85..128.69(sigma 1.92)
    row mismatch_sense_errors, met on the schematic: 0 count (at most 0) at ss_cold sample 1; 60 values from 0 to 0
    Not a sign-off. Schematic of power_header, phase_gen, search_driver; runs in build/crossings/mismatch/spec
