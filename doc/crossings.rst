Runs at the crossings
=====================

Made by ``python3 scripts/crossings.py --cores 4`` on 2026-12-26 at commit e8e9edb.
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

Holds match_core, match_sense, sense_latch, search_driver, phase_gen, power_header. ``signoff sim build/crossings/match_core.toml row --corner tt_1p08_m40,tt_1p08_85,tt_1p32_m40,tt_1p32_85,ss_1p08_m40,ss_1p08_85,ss_1p32_m40,ss_1p32_85,ff_1p08_m40,ff_1p08_85,ff_1p32_m40,ff_1p32_85,sf_1p08_m40,sf_1p08_85,sf_1p32_m40,sf_1p32_85,fs_1p08_m40,fs_1p08_85,fs_1p32_m40,fs_1p32_85,ss_bcs,ff_wcs -j 4 --out build/crossings/row`` exited 0.

::

    row tt_1p08_m40: wrong_decisions=0, search_time_ns=2.528, worst_margin_mv=132.42, clk_to_shr_low_ns=0.915, clk_to_lines_ns=1.1075, match_peak_ns=1.1451, miss_crossing_ns=1.5175, clk_to_sae_ns=2.0013, sae_to_match_rise_ns=0.5384, sae_to_match_fall_ns=0.4908, sae_slack_ns=0.4725, share_shortfall_mv=-0.611
    row tt_1p08_85: wrong_decisions=0, search_time_ns=2.5832, worst_margin_mv=131.36, clk_to_shr_low_ns=1.0199, clk_to_lines_ns=1.1904, match_peak_ns=1.2171, miss_crossing_ns=1.6683, clk_to_sae_ns=2.1136, sae_to_match_rise_ns=0.4799, sae_to_match_fall_ns=0.467, sae_slack_ns=0.4415, share_shortfall_mv=-0.497
    row tt_1p32_m40: wrong_decisions=0, search_time_ns=1.6285, worst_margin_mv=162.39, clk_to_shr_low_ns=0.6405, clk_to_lines_ns=0.751, match_peak_ns=0.7655, miss_crossing_ns=1.004, clk_to_sae_ns=1.3339, sae_to_match_rise_ns=0.3005, sae_to_match_fall_ns=0.2918, sae_slack_ns=0.3246, share_shortfall_mv=-0.627
    row tt_1p32_85: wrong_decisions=0, search_time_ns=1.8065, worst_margin_mv=161.3, clk_to_shr_low_ns=0.7534, clk_to_lines_ns=0.8594, match_peak_ns=1.3061, miss_crossing_ns=1.1885, clk_to_sae_ns=1.5065, sae_to_match_rise_ns=0.2978, sae_to_match_fall_ns=0.3042, sae_slack_ns=0.3138, share_shortfall_mv=-0.546
    row ss_1p08_m40: wrong_decisions=0, search_time_ns=3.3185, worst_margin_mv=130.08, clk_to_shr_low_ns=1.1457, clk_to_lines_ns=1.3904, match_peak_ns=1.4306, miss_crossing_ns=1.8728, clk_to_sae_ns=2.5781, sae_to_match_rise_ns=0.7688, sae_to_match_fall_ns=0.6618, sae_slack_ns=0.6744, share_shortfall_mv=0.848
    row ss_1p08_85: wrong_decisions=0, search_time_ns=3.3649, worst_margin_mv=133.2, clk_to_shr_low_ns=1.2649, clk_to_lines_ns=1.4876, match_peak_ns=1.522, miss_crossing_ns=2.0351, clk_to_sae_ns=2.6962, sae_to_match_rise_ns=0.6801, sae_to_match_fall_ns=0.6284, sae_slack_ns=0.6499, share_shortfall_mv=-0.536
    row ss_1p32_m40: wrong_decisions=0, search_time_ns=1.9868, worst_margin_mv=164.48, clk_to_shr_low_ns=0.7647, clk_to_lines_ns=0.8955, match_peak_ns=0.9219, miss_crossing_ns=1.1811, clk_to_sae_ns=1.6125, sae_to_match_rise_ns=0.3903, sae_to_match_fall_ns=0.3657, sae_slack_ns=0.4162, share_shortfall_mv=-0.668
    row ss_1p32_85: wrong_decisions=0, search_time_ns=2.2037, worst_margin_mv=163.5, clk_to_shr_low_ns=0.897, clk_to_lines_ns=1.0268, match_peak_ns=1.0406, miss_crossing_ns=1.3804, clk_to_sae_ns=1.8195, sae_to_match_rise_ns=0.3896, sae_to_match_fall_ns=0.3846, sae_slack_ns=0.434, share_shortfall_mv=-0.562
    row ff_1p08_m40: wrong_decisions=0, search_time_ns=1.9577, worst_margin_mv=130.61, clk_to_shr_low_ns=0.7394, clk_to_lines_ns=0.8887, match_peak_ns=0.9042, miss_crossing_ns=1.24, clk_to_sae_ns=1.5819, sae_to_match_rise_ns=0.3843, sae_to_match_fall_ns=0.3629, sae_slack_ns=0.3368, share_shortfall_mv=-0.556
    row ff_1p08_85: wrong_decisions=0, search_time_ns=2.0467, worst_margin_mv=129.99, clk_to_shr_low_ns=0.8357, clk_to_lines_ns=0.9683, match_peak_ns=1.4346, miss_crossing_ns=1.4027, clk_to_sae_ns=1.6984, sae_to_match_rise_ns=0.3501, sae_to_match_fall_ns=0.3523, sae_slack_ns=0.2917, share_shortfall_mv=-0.476
    row ff_1p32_m40: wrong_decisions=0, search_time_ns=1.3394, worst_margin_mv=160.13, clk_to_shr_low_ns=0.5392, clk_to_lines_ns=0.6297, match_peak_ns=0.958, miss_crossing_ns=0.8749, clk_to_sae_ns=1.1138, sae_to_match_rise_ns=0.2302, sae_to_match_fall_ns=0.2285, sae_slack_ns=0.236, share_shortfall_mv=-0.622
    row ff_1p32_85: wrong_decisions=0, search_time_ns=1.5039, worst_margin_mv=159.42, clk_to_shr_low_ns=0.6415, clk_to_lines_ns=0.7267, match_peak_ns=1.0943, miss_crossing_ns=1.0551, clk_to_sae_ns=1.2639, sae_to_match_rise_ns=0.2299, sae_to_match_fall_ns=0.2405, sae_slack_ns=0.2083, share_shortfall_mv=-0.544
    row sf_1p08_m40: wrong_decisions=0, search_time_ns=2.5079, worst_margin_mv=128.89, clk_to_shr_low_ns=0.9203, clk_to_lines_ns=1.1025, match_peak_ns=1.1453, miss_crossing_ns=1.527, clk_to_sae_ns=2.0226, sae_to_match_rise_ns=0.4982, sae_to_match_fall_ns=0.4775, sae_slack_ns=0.4832, share_shortfall_mv=-0.667
    row sf_1p08_85: wrong_decisions=0, search_time_ns=2.5764, worst_margin_mv=127.86, clk_to_shr_low_ns=1.0217, clk_to_lines_ns=1.1817, match_peak_ns=1.1972, miss_crossing_ns=1.6748, clk_to_sae_ns=2.1222, sae_to_match_rise_ns=0.4487, sae_to_match_fall_ns=0.4598, sae_slack_ns=0.4421, share_shortfall_mv=-0.545
    row sf_1p32_m40: wrong_decisions=0, search_time_ns=1.6197, worst_margin_mv=158.1, clk_to_shr_low_ns=0.6482, clk_to_lines_ns=0.7505, match_peak_ns=0.759, miss_crossing_ns=1.03, clk_to_sae_ns=1.3397, sae_to_match_rise_ns=0.2836, sae_to_match_fall_ns=0.2865, sae_slack_ns=0.3033, share_shortfall_mv=-0.662
    row sf_1p32_85: wrong_decisions=0, search_time_ns=1.7992, worst_margin_mv=156.92, clk_to_shr_low_ns=0.7588, clk_to_lines_ns=0.8553, match_peak_ns=1.2754, miss_crossing_ns=1.1961, clk_to_sae_ns=1.5024, sae_to_match_rise_ns=0.2819, sae_to_match_fall_ns=0.3011, sae_slack_ns=0.3021, share_shortfall_mv=-0.573
    row fs_1p08_m40: wrong_decisions=0, search_time_ns=2.5845, worst_margin_mv=135.68, clk_to_shr_low_ns=0.9177, clk_to_lines_ns=1.1215, match_peak_ns=1.1424, miss_crossing_ns=1.4919, clk_to_sae_ns=2.0081, sae_to_match_rise_ns=0.5881, sae_to_match_fall_ns=0.4998, sae_slack_ns=0.5049, share_shortfall_mv=-0.572
    row fs_1p08_85: wrong_decisions=0, search_time_ns=2.6497, worst_margin_mv=134.82, clk_to_shr_low_ns=1.0284, clk_to_lines_ns=1.213, match_peak_ns=1.8412, miss_crossing_ns=1.6736, clk_to_sae_ns=2.1418, sae_to_match_rise_ns=0.515, sae_to_match_fall_ns=0.4762, sae_slack_ns=0.4651, share_shortfall_mv=-0.467
    row fs_1p32_m40: wrong_decisions=0, search_time_ns=1.6516, worst_margin_mv=166.4, clk_to_shr_low_ns=0.6361, clk_to_lines_ns=0.7543, match_peak_ns=0.7645, miss_crossing_ns=1.0108, clk_to_sae_ns=1.3425, sae_to_match_rise_ns=0.3161, sae_to_match_fall_ns=0.2937, sae_slack_ns=0.3255, share_shortfall_mv=-0.593
    row fs_1p32_85: wrong_decisions=0, search_time_ns=1.8349, worst_margin_mv=165.55, clk_to_shr_low_ns=0.7537, clk_to_lines_ns=0.8698, match_peak_ns=1.3398, miss_crossing_ns=1.1864, clk_to_sae_ns=1.5284, sae_to_match_rise_ns=0.3141, sae_to_match_fall_ns=0.3055, sae_slack_ns=0.3401, share_shortfall_mv=-0.521
    row ss_bcs: wrong_decisions=0, search_time_ns=3.293, worst_margin_mv=127.31, clk_to_shr_low_ns=1.2495, clk_to_lines_ns=1.4695, match_peak_ns=1.5064, miss_crossing_ns=2.0613, clk_to_sae_ns=2.6537, sae_to_match_rise_ns=0.6528, sae_to_match_fall_ns=0.6164, sae_slack_ns=0.5796, share_shortfall_mv=-0.551
    row ff_wcs: wrong_decisions=0, search_time_ns=1.3615, worst_margin_mv=167.11, clk_to_shr_low_ns=0.5459, clk_to_lines_ns=0.6367, match_peak_ns=0.98, miss_crossing_ns=0.8664, clk_to_sae_ns=1.1295, sae_to_match_rise_ns=0.236, sae_to_match_fall_ns=0.2326, sae_slack_ns=0.2612, share_shortfall_mv=-0.609
    row tt_1p08_m40 temp=-40: wrong_decisions=0, search_time_ns=2.528, worst_margin_mv=132.42, clk_to_shr_low_ns=0.915, clk_to_lines_ns=1.1075, match_peak_ns=1.1451, miss_crossing_ns=1.5175, clk_to_sae_ns=2.0013, sae_to_match_rise_ns=0.5384, sae_to_match_fall_ns=0.4908, sae_slack_ns=0.4725, share_shortfall_mv=-0.611
    row tt_1p08_85 temp=-40: wrong_decisions=0, search_time_ns=2.528, worst_margin_mv=132.42, clk_to_shr_low_ns=0.915, clk_to_lines_ns=1.1075, match_peak_ns=1.1451, miss_crossing_ns=1.5175, clk_to_sae_ns=2.0013, sae_to_match_rise_ns=0.5384, sae_to_match_fall_ns=0.4908, sae_slack_ns=0.4725, share_shortfall_mv=-0.611
    row tt_1p32_m40 temp=-40: wrong_decisions=0, search_time_ns=1.6285, worst_margin_mv=162.39, clk_to_shr_low_ns=0.6405, clk_to_lines_ns=0.751, match_peak_ns=0.7655, miss_crossing_ns=1.004, clk_to_sae_ns=1.3339, sae_to_match_rise_ns=0.3005, sae_to_match_fall_ns=0.2918, sae_slack_ns=0.3246, share_shortfall_mv=-0.627
    row tt_1p32_85 temp=-40: wrong_decisions=0, search_time_ns=1.6285, worst_margin_mv=162.39, clk_to_shr_low_ns=0.6405, clk_to_lines_ns=0.751, match_peak_ns=0.7655, miss_crossing_ns=1.004, clk_to_sae_ns=1.3339, sae_to_match_rise_ns=0.3005, sae_to_match_fall_ns=0.2918, sae_slack_ns=0.3246, share_shortfall_mv=-0.627
    row ss_1p08_m40 temp=-40: wrong_decisions=0, search_time_ns=3.3185, worst_margin_mv=130.08, clk_to_shr_low_ns=1.1457, clk_to_lines_ns=1.3904, match_peak_ns=1.4306, miss_crossing_ns=1.8728, clk_to_sae_ns=2.5781, sae_to_match_rise_ns=0.7688, sae_to_match_fall_ns=0.6618, sae_slack_ns=0.6744, share_shortfall_mv=0.848
    row ss_1p08_85 temp=-40: wrong_decisions=0, search_time_ns=3.3185, worst_margin_mv=130.08, clk_to_shr_low_ns=1.1457, clk_to_lines_ns=1.3904, match_peak_ns=1.4306, miss_crossing_ns=1.8728, clk_to_sae_ns=2.5781, sae_to_match_rise_ns=0.7688, sae_to_match_fall_ns=0.6618, sae_slack_ns=0.6744, share_shortfall_mv=0.848
    row ss_1p32_m40 temp=-40: wrong_decisions=0, search_time_ns=1.9868, worst_margin_mv=164.48, clk_to_shr_low_ns=0.7647, clk_to_lines_ns=0.8955, match_peak_ns=0.9219, miss_crossing_ns=1.1811, clk_to_sae_ns=1.6125, sae_to_match_rise_ns=0.3903, sae_to_match_fall_ns=0.3657, sae_slack_ns=0.4162, share_shortfall_mv=-0.668
    row ss_1p32_85 temp=-40: wrong_decisions=0, search_time_ns=1.9868, worst_margin_mv=164.48, clk_to_shr_low_ns=0.7647, clk_to_lines_ns=0.8955, match_peak_ns=0.9219, miss_crossing_ns=1.1811, clk_to_sae_ns=1.6125, sae_to_match_rise_ns=0.3903, sae_to_match_fall_ns=0.3657, sae_slack_ns=0.4162, share_shortfall_mv=-0.668
    row ff_1p08_m40 temp=-40: wrong_decisions=0, search_time_ns=1.9577, worst_margin_mv=130.61, clk_to_shr_low_ns=0.7394, clk_to_lines_ns=0.8887, match_peak_ns=0.9042, miss_crossing_ns=1.24, clk_to_sae_ns=1.5819, sae_to_match_rise_ns=0.3843, sae_to_match_fall_ns=0.3629, sae_slack_ns=0.3368, share_shortfall_mv=-0.556
    row ff_1p08_85 temp=-40: wrong_decisions=0, search_time_ns=1.9577, worst_margin_mv=130.61, clk_to_shr_low_ns=0.7394, clk_to_lines_ns=0.8887, match_peak_ns=0.9042, miss_crossing_ns=1.24, clk_to_sae_ns=1.5819, sae_to_match_rise_ns=0.3843, sae_to_match_fall_ns=0.3629, sae_slack_ns=0.3368, share_shortfall_mv=-0.556
    row ff_1p32_m40 temp=-40: wrong_decisions=0, search_time_ns=1.3394, worst_margin_mv=160.13, clk_to_shr_low_ns=0.5392, clk_to_lines_ns=0.6297, match_peak_ns=0.958, miss_crossing_ns=0.8749, clk_to_sae_ns=1.1138, sae_to_match_rise_ns=0.2302, sae_to_match_fall_ns=0.2285, sae_slack_ns=0.236, share_shortfall_mv=-0.622
    row ff_1p32_85 temp=-40: wrong_decisions=0, search_time_ns=1.3394, worst_margin_mv=160.13, clk_to_shr_low_ns=0.5392, clk_to_lines_ns=0.6297, match_peak_ns=0.958, miss_crossing_ns=0.8749, clk_to_sae_ns=1.1138, sae_to_match_rise_ns=0.2302, sae_to_match_fall_ns=0.2285, sae_slack_ns=0.236, share_shortfall_mv=-0.622
    row sf_1p08_m40 temp=-40: wrong_decisions=0, search_time_ns=2.5079, worst_margin_mv=128.89, clk_to_shr_low_ns=0.9203, clk_to_lines_ns=1.1025, match_peak_ns=1.1453, miss_crossing_ns=1.527, clk_to_sae_ns=2.0226, sae_to_match_rise_ns=0.4982, sae_to_match_fall_ns=0.4775, sae_slack_ns=0.4832, share_shortfall_mv=-0.667
    row sf_1p08_85 temp=-40: wrong_decisions=0, search_time_ns=2.5079, worst_margin_mv=128.89, clk_to_shr_low_ns=0.9203, clk_to_lines_ns=1.1025, match_peak_ns=1.1453, miss_crossing_ns=1.527, clk_to_sae_ns=2.0226, sae_to_match_rise_ns=0.4982, sae_to_match_fall_ns=0.4775, sae_slack_ns=0.4832, share_shortfall_mv=-0.667
    row sf_1p32_m40 temp=-40: wrong_decisions=0, search_time_ns=1.6197, worst_margin_mv=158.1, clk_to_shr_low_ns=0.6482, clk_to_lines_ns=0.7505, match_peak_ns=0.759, miss_crossing_ns=1.03, clk_to_sae_ns=1.3397, sae_to_match_rise_ns=0.2836, sae_to_match_fall_ns=0.2865, sae_slack_ns=0.3033, share_shortfall_mv=-0.662
    row sf_1p32_85 temp=-40: wrong_decisions=0, search_time_ns=1.6197, worst_margin_mv=158.1, clk_to_shr_low_ns=0.6482, clk_to_lines_ns=0.7505, match_peak_ns=0.759, miss_crossing_ns=1.03, clk_to_sae_ns=1.3397, sae_to_match_rise_ns=0.2836, sae_to_match_fall_ns=0.2865, sae_slack_ns=0.3033, share_shortfall_mv=-0.662
    row fs_1p08_m40 temp=-40: wrong_decisions=0, search_time_ns=2.5845, worst_margin_mv=135.68, clk_to_shr_low_ns=0.9177, clk_to_lines_ns=1.1215, match_peak_ns=1.1424, miss_crossing_ns=1.4919, clk_to_sae_ns=2.0081, sae_to_match_rise_ns=0.5881, sae_to_match_fall_ns=0.4998, sae_slack_ns=0.5049, share_shortfall_mv=-0.572
    row fs_1p08_85 temp=-40: wrong_decisions=0, search_time_ns=2.5845, worst_margin_mv=135.68, clk_to_shr_low_ns=0.9177, clk_to_lines_ns=1.1215, match_peak_ns=1.1424, miss_crossing_ns=1.4919, clk_to_sae_ns=2.0081, sae_to_match_rise_ns=0.5881, sae_to_match_fall_ns=0.4998, sae_slack_ns=0.5049, share_shortfall_mv=-0.572
    row fs_1p32_m40 temp=-40: wrong_decisions=0, search_time_ns=1.6516, worst_margin_mv=166.4, clk_to_shr_low_ns=0.6361, clk_to_lines_ns=0.7543, match_peak_ns=0.7645, miss_crossing_ns=1.0108, clk_to_sae_ns=1.3425, sae_to_match_rise_ns=0.3161, sae_to_match_fall_ns=0.2937, sae_slack_ns=0.3255, share_shortfall_mv=-0.593
    row fs_1p32_85 temp=-40: wrong_decisions=0, search_time_ns=1.6516, worst_margin_mv=166.4, clk_to_shr_low_ns=0.6361, clk_to_lines_ns=0.7543, match_peak_ns=0.7645, miss_crossing_ns=1.0108, clk_to_sae_ns=1.3425, sae_to_match_rise_ns=0.3161, sae_to_match_fall_ns=0.2937, sae_slack_ns=0.3255, share_shortfall_mv=-0.593
    row ss_bcs temp=-40: wrong_decisions=0, search_time_ns=3.2334, worst_margin_mv=128.18, clk_to_shr_low_ns=1.1306, clk_to_lines_ns=1.3727, match_peak_ns=1.4185, miss_crossing_ns=1.887, clk_to_sae_ns=2.5356, sae_to_match_rise_ns=0.7269, sae_to_match_fall_ns=0.646, sae_slack_ns=0.6183, share_shortfall_mv=-0.694
    row ff_wcs temp=-40: wrong_decisions=0, search_time_ns=1.3615, worst_margin_mv=167.11, clk_to_shr_low_ns=0.5459, clk_to_lines_ns=0.6367, match_peak_ns=0.98, miss_crossing_ns=0.8664, clk_to_sae_ns=1.1295, sae_to_match_rise_ns=0.236, sae_to_match_fall_ns=0.2326, sae_slack_ns=0.2612, share_shortfall_mv=-0.609
    row tt_1p08_m40 temp=85: wrong_decisions=0, search_time_ns=2.5832, worst_margin_mv=131.36, clk_to_shr_low_ns=1.0199, clk_to_lines_ns=1.1904, match_peak_ns=1.2171, miss_crossing_ns=1.6683, clk_to_sae_ns=2.1136, sae_to_match_rise_ns=0.4799, sae_to_match_fall_ns=0.467, sae_slack_ns=0.4415, share_shortfall_mv=-0.497
    row tt_1p08_85 temp=85: wrong_decisions=0, search_time_ns=2.5832, worst_margin_mv=131.36, clk_to_shr_low_ns=1.0199, clk_to_lines_ns=1.1904, match_peak_ns=1.2171, miss_crossing_ns=1.6683, clk_to_sae_ns=2.1136, sae_to_match_rise_ns=0.4799, sae_to_match_fall_ns=0.467, sae_slack_ns=0.4415, share_shortfall_mv=-0.497
    row tt_1p32_m40 temp=85: wrong_decisions=0, search_time_ns=1.8065, worst_margin_mv=161.3, clk_to_shr_low_ns=0.7534, clk_to_lines_ns=0.8594, match_peak_ns=1.3061, miss_crossing_ns=1.1885, clk_to_sae_ns=1.5065, sae_to_match_rise_ns=0.2978, sae_to_match_fall_ns=0.3042, sae_slack_ns=0.3138, share_shortfall_mv=-0.546
    row tt_1p32_85 temp=85: wrong_decisions=0, search_time_ns=1.8065, worst_margin_mv=161.3, clk_to_shr_low_ns=0.7534, clk_to_lines_ns=0.8594, match_peak_ns=1.3061, miss_crossing_ns=1.1885, clk_to_sae_ns=1.5065, sae_to_match_rise_ns=0.2978, sae_to_match_fall_ns=0.3042, sae_slack_ns=0.3138, share_shortfall_mv=-0.546
    row ss_1p08_m40 temp=85: wrong_decisions=0, search_time_ns=3.3649, worst_margin_mv=133.2, clk_to_shr_low_ns=1.2649, clk_to_lines_ns=1.4876, match_peak_ns=1.522, miss_crossing_ns=2.0351, clk_to_sae_ns=2.6962, sae_to_match_rise_ns=0.6801, sae_to_match_fall_ns=0.6284, sae_slack_ns=0.6499, share_shortfall_mv=-0.536
    row ss_1p08_85 temp=85: wrong_decisions=0, search_time_ns=3.3649, worst_margin_mv=133.2, clk_to_shr_low_ns=1.2649, clk_to_lines_ns=1.4876, match_peak_ns=1.522, miss_crossing_ns=2.0351, clk_to_sae_ns=2.6962, sae_to_match_rise_ns=0.6801, sae_to_match_fall_ns=0.6284, sae_slack_ns=0.6499, share_shortfall_mv=-0.536
    row ss_1p32_m40 temp=85: wrong_decisions=0, search_time_ns=2.2037, worst_margin_mv=163.5, clk_to_shr_low_ns=0.897, clk_to_lines_ns=1.0268, match_peak_ns=1.0406, miss_crossing_ns=1.3804, clk_to_sae_ns=1.8195, sae_to_match_rise_ns=0.3896, sae_to_match_fall_ns=0.3846, sae_slack_ns=0.434, share_shortfall_mv=-0.562
    row ss_1p32_85 temp=85: wrong_decisions=0, search_time_ns=2.2037, worst_margin_mv=163.5, clk_to_shr_low_ns=0.897, clk_to_lines_ns=1.0268, match_peak_ns=1.0406, miss_crossing_ns=1.3804, clk_to_sae_ns=1.8195, sae_to_match_rise_ns=0.3896, sae_to_match_fall_ns=0.3846, sae_slack_ns=0.434, share_shortfall_mv=-0.562
    row ff_1p08_m40 temp=85: wrong_decisions=0, search_time_ns=2.0467, worst_margin_mv=129.99, clk_to_shr_low_ns=0.8357, clk_to_lines_ns=0.9683, match_peak_ns=1.4346, miss_crossing_ns=1.4027, clk_to_sae_ns=1.6984, sae_to_match_rise_ns=0.3501, sae_to_match_fall_ns=0.3523, sae_slack_ns=0.2917, share_shortfall_mv=-0.476
    row ff_1p08_85 temp=85: wrong_decisions=0, search_time_ns=2.0467, worst_margin_mv=129.99, clk_to_shr_low_ns=0.8357, clk_to_lines_ns=0.9683, match_peak_ns=1.4346, miss_crossing_ns=1.4027, clk_to_sae_ns=1.6984, sae_to_match_rise_ns=0.3501, sae_to_match_fall_ns=0.3523, sae_slack_ns=0.2917, share_shortfall_mv=-0.476
    row ff_1p32_m40 temp=85: wrong_decisions=0, search_time_ns=1.5039, worst_margin_mv=159.42, clk_to_shr_low_ns=0.6415, clk_to_lines_ns=0.7267, match_peak_ns=1.0943, miss_crossing_ns=1.0551, clk_to_sae_ns=1.2639, sae_to_match_rise_ns=0.2299, sae_to_match_fall_ns=0.2405, sae_slack_ns=0.2083, share_shortfall_mv=-0.544
    row ff_1p32_85 temp=85: wrong_decisions=0, search_time_ns=1.5039, worst_margin_mv=159.42, clk_to_shr_low_ns=0.6415, clk_to_lines_ns=0.7267, match_peak_ns=1.0943, miss_crossing_ns=1.0551, clk_to_sae_ns=1.2639, sae_to_match_rise_ns=0.2299, sae_to_match_fall_ns=0.2405, sae_slack_ns=0.2083, share_shortfall_mv=-0.544
    row sf_1p08_m40 temp=85: wrong_decisions=0, search_time_ns=2.5764, worst_margin_mv=127.86, clk_to_shr_low_ns=1.0217, clk_to_lines_ns=1.1817, match_peak_ns=1.1972, miss_crossing_ns=1.6748, clk_to_sae_ns=2.1222, sae_to_match_rise_ns=0.4487, sae_to_match_fall_ns=0.4598, sae_slack_ns=0.4421, share_shortfall_mv=-0.545
    row sf_1p08_85 temp=85: wrong_decisions=0, search_time_ns=2.5764, worst_margin_mv=127.86, clk_to_shr_low_ns=1.0217, clk_to_lines_ns=1.1817, match_peak_ns=1.1972, miss_crossing_ns=1.6748, clk_to_sae_ns=2.1222, sae_to_match_rise_ns=0.4487, sae_to_match_fall_ns=0.4598, sae_slack_ns=0.4421, share_shortfall_mv=-0.545
    row sf_1p32_m40 temp=85: wrong_decisions=0, search_time_ns=1.7992, worst_margin_mv=156.92, clk_to_shr_low_ns=0.7588, clk_to_lines_ns=0.8553, match_peak_ns=1.2754, miss_crossing_ns=1.1961, clk_to_sae_ns=1.5024, sae_to_match_rise_ns=0.2819, sae_to_match_fall_ns=0.3011, sae_slack_ns=0.3021, share_shortfall_mv=-0.573
    row sf_1p32_85 temp=85: wrong_decisions=0, search_time_ns=1.7992, worst_margin_mv=156.92, clk_to_shr_low_ns=0.7588, clk_to_lines_ns=0.8553, match_peak_ns=1.2754, miss_crossing_ns=1.1961, clk_to_sae_ns=1.5024, sae_to_match_rise_ns=0.2819, sae_to_match_fall_ns=0.3011, sae_slack_ns=0.3021, share_shortfall_mv=-0.573
    row fs_1p08_m40 temp=85: wrong_decisions=0, search_time_ns=2.6497, worst_margin_mv=134.82, clk_to_shr_low_ns=1.0284, clk_to_lines_ns=1.213, match_peak_ns=1.8412, miss_crossing_ns=1.6736, clk_to_sae_ns=2.1418, sae_to_match_rise_ns=0.515, sae_to_match_fall_ns=0.4762, sae_slack_ns=0.4651, share_shortfall_mv=-0.467
    row fs_1p08_85 temp=85: wrong_decisions=0, search_time_ns=2.6497, worst_margin_mv=134.82, clk_to_shr_low_ns=1.0284, clk_to_lines_ns=1.213, match_peak_ns=1.8412, miss_crossing_ns=1.6736, clk_to_sae_ns=2.1418, sae_to_match_rise_ns=0.515, sae_to_match_fall_ns=0.4762, sae_slack_ns=0.4651, share_shortfall_mv=-0.467
    row fs_1p32_m40 temp=85: wrong_decisions=0, search_time_ns=1.8349, worst_margin_mv=165.55, clk_to_shr_low_ns=0.7537, clk_to_lines_ns=0.8698, match_peak_ns=1.3398, miss_crossing_ns=1.1864, clk_to_sae_ns=1.5284, sae_to_match_rise_ns=0.3141, sae_to_match_fall_ns=0.3055, sae_slack_ns=0.3401, share_shortfall_mv=-0.521
    row fs_1p32_85 temp=85: wrong_decisions=0, search_time_ns=1.8349, worst_margin_mv=165.55, clk_to_shr_low_ns=0.7537, clk_to_lines_ns=0.8698, match_peak_ns=1.3398, miss_crossing_ns=1.1864, clk_to_sae_ns=1.5284, sae_to_match_rise_ns=0.3141, sae_to_match_fall_ns=0.3055, sae_slack_ns=0.3401, share_shortfall_mv=-0.521
    row ss_bcs temp=85: wrong_decisions=0, search_time_ns=3.293, worst_margin_mv=127.31, clk_to_shr_low_ns=1.2495, clk_to_lines_ns=1.4695, match_peak_ns=1.5064, miss_crossing_ns=2.0613, clk_to_sae_ns=2.6537, sae_to_match_rise_ns=0.6528, sae_to_match_fall_ns=0.6164, sae_slack_ns=0.5796, share_shortfall_mv=-0.551
    row ff_wcs temp=85: wrong_decisions=0, search_time_ns=1.5259, worst_margin_mv=166.56, clk_to_shr_low_ns=0.6483, clk_to_lines_ns=0.7334, match_peak_ns=1.1104, miss_crossing_ns=1.0384, clk_to_sae_ns=1.282, sae_to_match_rise_ns=0.2349, sae_to_match_fall_ns=0.2439, sae_slack_ns=0.2435, share_shortfall_mv=-0.542
    row search_time, met: 3.3649 ns (at most 5) at ss_1p08_85; 22 values from 1.3394 to 3.3649
    row row_sense_margin, met: 127.31 mV (at least 87) at ss_bcs; 22 values from 127.31 to 167.11
    row sae_slack, met: 0.2083 ns (at least 0.2) at ff_1p32_85; 22 values from 0.2083 to 0.6744
    row sae_to_match_rise, missed: 0.7688 ns (at most 0.7) at ss_1p08_m40; 22 values from 0.2299 to 0.7688, 1 outside
    row sae_to_match_fall, met: 0.6618 ns (at most 0.7) at ss_1p08_m40; 22 values from 0.2285 to 0.6618
    row clk_to_shr_low, missed: 1.2649 ns (at most 1.1) at ss_1p08_85; 22 values from 0.5392 to 1.2649, 3 outside
    row share_shortfall, met: 0.848 mV (at most 5) at ss_1p08_m40; 22 values from -0.668 to 0.848
    row share_shortfall_cold, met: 0.848 mV (at most 5) at ss_1p08_m40 temp=-40; 22 values from -0.694 to 0.848
    row sae_slack_hot, met: 0.2083 ns (at least 0.2) at ff_1p32_m40 temp=85; 22 values from 0.2083 to 0.6499
    Not a sign-off. Extracted netlists; runs in build/crossings/row/spec

wakeup
------

Holds power_header, phase_gen, hub_match_encoder. ``signoff sim build/crossings/hub_match.toml wakeup --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 4 --out build/crossings/wakeup`` exited 0.

::

    wakeup ss_cold: wakeup_wrong_outputs=0, low_window_max_pct=1.65, wakeup_ns=8.2787, first_valid_ns=15.454
    wakeup ff_hot_low: wakeup_wrong_outputs=0, low_window_max_pct=2.5, wakeup_ns=7.011, first_valid_ns=15.275
    wakeup ss_bcs: wakeup_wrong_outputs=0, low_window_max_pct=1.87, wakeup_ns=8.2368, first_valid_ns=15.438
    wakeup ff_wcs: wakeup_wrong_outputs=0, low_window_max_pct=2.35, wakeup_ns=6.3426, first_valid_ns=15.197
    row wakeup, met on the schematic: 8.2787 ns (at most 20) at ss_cold; 4 values from 6.3426 to 8.2787
    row wakeup_low_windows, met on the schematic: 2.5 % (at most 10) at ff_hot_low; 4 values from 1.65 to 2.5
    Not a sign-off. Schematic of power_header, phase_gen, search_driver, sg13g2_inv_1, sg13g2_nor4_1 and 10 more; runs in build/crossings/wakeup/spec

cell_leakage
------------

Holds tcam_cell. ``signoff sim build/crossings/hub_match.toml cell_leakage --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 4 --out build/crossings/cell_leakage`` exited 0.

::

    cell_leakage ss_cold temp=85: leak_one=-2.29e-11, leak_zero=-2.29e-11, leak_care=-2.269e-11, leak_never=-2.311e-11, state_one=1.08, state_never=1.08, cell_leakage_na=0.02311, array_leakage_ua=0.0059163
    cell_leakage ff_hot_low temp=85: leak_one=-2.2066e-09, leak_zero=-2.2066e-09, leak_care=-2.2039e-09, leak_never=-2.2093e-09, state_one=1.08, state_never=1.08, cell_leakage_na=2.2093, array_leakage_ua=0.56558
    cell_leakage ss_bcs temp=85: leak_one=-2.29e-11, leak_zero=-2.29e-11, leak_care=-2.269e-11, leak_never=-2.311e-11, state_one=1.08, state_never=1.08, cell_leakage_na=0.02311, array_leakage_ua=0.0059163
    cell_leakage ff_wcs temp=85: leak_one=-2.4371e-09, leak_zero=-2.4371e-09, leak_care=-2.427e-09, leak_never=-2.4472e-09, state_one=1.32, state_never=1.32, cell_leakage_na=2.4472, array_leakage_ua=0.62649
    row retention_leakage, met on the schematic: 0.6264934 uA (at most 1) at ff_wcs temp=85; 4 values from 0.0059163 to 0.62649
    Not a sign-off. Schematic of tcam_cell; runs in build/crossings/cell_leakage/spec

macro
-----

Holds write_driver, wordline_driver, hub_match_decoder. ``signoff sim build/crossings/hub_match.toml macro --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 4 --out build/crossings/macro`` exited 0.

::

    macro ss_cold: match_after_wake_up_mv=2.78, wrong_outputs=0
    macro ff_hot_low: match_after_wake_up_mv=5.2, wrong_outputs=0
    macro ss_bcs: match_after_wake_up_mv=3.54, wrong_outputs=0
    macro ff_wcs: match_after_wake_up_mv=5.15, wrong_outputs=0
    row function_typical, met on the schematic: 0 count (at most 0) at ss_cold; 4 values from 0 to 0
    row function, met on the schematic: 0 count (at most 0) at ss_cold; 4 values from 0 to 0
    Not a sign-off. Schematic of power_header, phase_gen, search_driver, write_driver, wordline_driver and 16 more; runs in build/crossings/macro/spec

mismatch
--------

Holds match_core, match_sense, sense_latch under mismatch. ``signoff sim build/crossings/hub_match.toml mismatch --corner ss_cold -j 4 --out build/crossings/mismatch --samples 60`` exited 0.

::

    mismatch ss_cold mismatch: sense_errors=0, worst_margin_mv=118.66..128.7(sigma 1.97)
    row mismatch_sense_errors, met on the schematic: 0 count (at most 0) at ss_cold sample 1; 60 values from 0 to 0
    Not a sign-off. Schematic of power_header, phase_gen, search_driver, sg13g2_inv_1, sg13g2_nor4_1 and 5 more; runs in build/crossings/mismatch/spec
