Runs at the crossings
=====================

Made by ``make crossings`` (scripts/crossings.py) on 2026-12-26 at commit bddeaef. Each block's
shortest bench was run once at each crossing below, and the mismatch bench with 60 fixed-seed samples
at ss_cold alone, on the netlists that the configuration names (the extracted row where it has a layout,
the schematics elsewhere). What signoff printed is kept as it was, failures too. The runs are outside
CI. The cell bench's row sets 85 C, so that bench runs at 85 C at every crossing.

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

row
---

Holds match_core, match_sense, sense_latch, search_driver, phase_gen, power_header. ``signoff sim build/crossings/match_core.toml row --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 4 --out build/crossings/row`` exited 0.

::

    row ss_cold: wrong_decisions=0, search_time_ns=3.4665, worst_margin_mv=112.57, clk_to_shr_low_ns=1.1242, clk_to_lines_ns=1.3931, match_peak_ns=1.452, miss_crossing_ns=1.8347, clk_to_sae_ns=2.4966, sae_to_match_rise_ns=0.9994, sae_to_match_fall_ns=0.6881, sae_slack_ns=0.6343, share_shortfall_mv=80.933
    row ff_hot_low: wrong_decisions=0, search_time_ns=2.0523, worst_margin_mv=163.5, clk_to_shr_low_ns=0.8198, clk_to_lines_ns=0.9704, match_peak_ns=0.9781, miss_crossing_ns=1.4085, clk_to_sae_ns=1.6509, sae_to_match_rise_ns=0.407, sae_to_match_fall_ns=0.3646, sae_slack_ns=0.2412, share_shortfall_mv=1.268
    row ss_bcs: wrong_decisions=0, search_time_ns=3.3618, worst_margin_mv=161.09, clk_to_shr_low_ns=1.2251, clk_to_lines_ns=1.4736, match_peak_ns=1.4968, miss_crossing_ns=2.0628, clk_to_sae_ns=2.5807, sae_to_match_rise_ns=0.7932, sae_to_match_fall_ns=0.6512, sae_slack_ns=0.5054, share_shortfall_mv=12.883
    row ff_wcs: wrong_decisions=0, search_time_ns=1.3736, worst_margin_mv=235.8, clk_to_shr_low_ns=0.5352, clk_to_lines_ns=0.638, match_peak_ns=0.6381, miss_crossing_ns=0.8768, clk_to_sae_ns=1.0965, sae_to_match_rise_ns=0.2797, sae_to_match_fall_ns=0.2403, sae_slack_ns=0.2168, share_shortfall_mv=8.634
    row search_time, met: 3.4665 ns (at most 5) at ss_cold; 4 values from 1.3736 to 3.4665
    row row_sense_margin, met: 112.57 mV (at least 87) at ss_cold; 4 values from 112.57 to 235.8
    row sae_slack, met: 0.2168 ns (at least 0.2) at ff_wcs; 4 values from 0.2168 to 0.6343
    row sae_to_match_rise, missed: 0.9994 ns (at most 0.7) at ss_cold; 4 values from 0.2797 to 0.9994, 2 outside
    row sae_to_match_fall, met: 0.6881 ns (at most 0.7) at ss_cold; 4 values from 0.2403 to 0.6881
    row clk_to_shr_low, missed: 1.2251 ns (at most 1.1) at ss_bcs; 4 values from 0.5352 to 1.2251, 2 outside
    row share_shortfall, missed: 80.933 mV (at most 5) at ss_cold; 4 values from 1.268 to 80.933, 3 outside
    Not a sign-off. Extracted netlists; runs in build/crossings/row/spec

wakeup
------

Holds power_header, phase_gen, hub_match_encoder. ``signoff sim build/crossings/hub_match.toml wakeup --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 4 --out build/crossings/wakeup`` exited 0.

::

    wakeup ss_cold: wakeup_wrong_outputs=0, wakeup_ns=8.4909, first_valid_ns=15.454
    wakeup ff_hot_low: wakeup_wrong_outputs=0, wakeup_ns=7.0754, first_valid_ns=15.275
    wakeup ss_bcs: wakeup_wrong_outputs=0, wakeup_ns=8.3795, first_valid_ns=15.438
    wakeup ff_wcs: wakeup_wrong_outputs=0, wakeup_ns=6.3847, first_valid_ns=15.197
    row wakeup, met on the schematic: 8.4909 ns (at most 20) at ss_cold; 4 values from 6.3847 to 8.4909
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

    macro ss_cold: match_after_wake_up_mv=2.89, wrong_outputs=0
    macro ff_hot_low: match_after_wake_up_mv=5.38, wrong_outputs=0
    macro ss_bcs: match_after_wake_up_mv=3.64, wrong_outputs=0
    macro ff_wcs: match_after_wake_up_mv=5.28, wrong_outputs=0
    row function_typical, met on the schematic: 0 count (at most 0) at ss_cold; 4 values from 0 to 0
    row function, met on the schematic: 0 count (at most 0) at ss_cold; 4 values from 0 to 0
    Not a sign-off. Schematic of power_header, phase_gen, search_driver, write_driver, wordline_driver and 16 more; runs in build/crossings/macro/spec

mismatch
--------

Holds match_core, match_sense, sense_latch under mismatch. ``signoff sim build/crossings/hub_match.toml mismatch --corner ss_cold -j 4 --out build/crossings/mismatch --samples 60`` exited 0.

::

    mismatch ss_cold mismatch: sense_errors=0, worst_margin_mv=81.29..124.03(sigma 10.8)
    row mismatch_sense_errors, met on the schematic: 0 count (at most 0) at ss_cold sample 1; 60 values from 0 to 0
    Not a sign-off. Schematic of power_header, phase_gen, search_driver; runs in build/crossings/mismatch/spec
