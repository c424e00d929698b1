Runs at the crossings
=====================

Made by ``make crossings`` (scripts/crossings.py) on 2026-12-25 at commit 814fd12. Each block's
shortest bench was run once at each crossing below, on the netlists that the configuration names (the
extracted row where it has a layout, the schematics elsewhere). What signoff printed is kept as it was,
failures too. The runs are outside CI. The cell bench's row sets 85 C, so that bench runs at 85 C at
every crossing.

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

    row ss_cold: wrong_decisions=0, search_time_ns=4.5942, worst_margin_mv=110.76
    row ff_hot_low: wrong_decisions=0, search_time_ns=2.7065, worst_margin_mv=179.34
    row ss_bcs: wrong_decisions=0, search_time_ns=4.4708, worst_margin_mv=158.07
    row ff_wcs: wrong_decisions=0, search_time_ns=1.8049, worst_margin_mv=239.69
    row search_time, met: 4.5942 ns (at most 5) at ss_cold; 4 values from 1.8049 to 4.5942
    Not a sign-off. Extracted netlists; runs in build/crossings/row/spec

wakeup
------

Holds power_header, phase_gen, hub_match_encoder. ``signoff sim build/crossings/hub_match.toml wakeup --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs -j 4 --out build/crossings/wakeup`` exited 0.

::

    wakeup ss_cold: wakeup_wrong_outputs=0, wakeup_ns=9.5597, first_valid_ns=15.454
    wakeup ff_hot_low: wakeup_wrong_outputs=0, wakeup_ns=7.702, first_valid_ns=15.275
    wakeup ss_bcs: wakeup_wrong_outputs=0, wakeup_ns=9.4437, first_valid_ns=15.438
    wakeup ff_wcs: wakeup_wrong_outputs=0, wakeup_ns=6.7961, first_valid_ns=15.197
    row wakeup, met on the schematic: 9.5597 ns (at most 20) at ss_cold; 4 values from 6.7961 to 9.5597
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

    macro ss_cold: wrong_outputs=0
    macro ff_hot_low: wrong_outputs=0
    macro ss_bcs: wrong_outputs=0
    macro ff_wcs: wrong_outputs=0
    row function_typical, met on the schematic: 0 count (at most 0) at ss_cold; 4 values from 0 to 0
    row function, met on the schematic: 0 count (at most 0) at ss_cold; 4 values from 0 to 0
    Not a sign-off. Schematic of power_header, phase_gen, search_driver, write_driver, wordline_driver and 16 more; runs in build/crossings/macro/spec
