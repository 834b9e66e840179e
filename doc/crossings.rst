Crossings
=========

The locked corners pair slow transistors with the lowest supplies and slow passives, and
fast transistors with the highest supplies and fast passives. The specification's ranges
(3.0 to 3.6 V and 1.08 to 1.32 V, -20 to 85 C) also allow fast transistors at the lowest
supplies and either process with the other passives, so each block's shortest bench runs
once at the crossings below, outside CI, with ``make crossings``. Slow and cold is a locked
corner too, but the level shifter, comparator and DAC benches run in no CI configuration,
so it is repeated here. The configuration is crossings/crossings.toml. Its
rows carry the specification's limits where a bench prints a figure that the specification
bounds, and the plan's figures for the blocks otherwise, which gate nothing in CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supplies
     - Temperature
     - Passives
   * - slow_cold
     - ss
     - 3.0 V, 1.08 V
     - -20 C
     - wcs
   * - fast_hot_low
     - ff
     - 3.0 V, 1.08 V
     - 85 C
     - bcs
   * - slow_hot_bcs
     - ss
     - 3.0 V, 1.08 V
     - 85 C
     - bcs
   * - fast_hot_wcs
     - ff
     - 3.6 V, 1.32 V
     - 85 C
     - wcs

Results
-------

The core (cds_core) is simulated as its merged extraction and every other block as its
schematic with estimated wire loads. Every figure was made by
``signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0`` at commit
a876ebe on 2026-12-23. The last column is the run's CPU time.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 40 14 12

   * - Block
     - Bench
     - Crossing
     - Figures
     - Verdict
     - Run
   * - level_shifter
     - level_shifter
     - slow_cold
     - delay_ns = 1.9144, leak_na = 0.010784
     - met
     - level_shifter, slow_cold, a876ebe, 3 s
   * - level_shifter
     - level_shifter
     - fast_hot_low
     - delay_ns = 1.5257, leak_na = 0.63259
     - met
     - level_shifter, fast_hot_low, a876ebe, 3 s
   * - level_shifter
     - level_shifter
     - slow_hot_bcs
     - delay_ns = 2.369, leak_na = 0.025581
     - met
     - level_shifter, slow_hot_bcs, a876ebe, 4 s
   * - level_shifter
     - level_shifter
     - fast_hot_wcs
     - delay_ns = 1.1176, leak_na = 0.79598
     - met
     - level_shifter, fast_hot_wcs, a876ebe, 2 s
   * - comparator
     - comparator
     - slow_cold
     - offset_mv = -0.3, decision_ns = 1.57, latch_in_max_v = 1
     - met
     - comparator, slow_cold, a876ebe, 48 s
   * - comparator
     - comparator
     - fast_hot_low
     - offset_mv = -0.1, decision_ns = 0.52, latch_in_max_v = 1
     - met
     - comparator, fast_hot_low, a876ebe, 41 s
   * - comparator
     - comparator
     - slow_hot_bcs
     - offset_mv = -0.3, decision_ns = 1.04, latch_in_max_v = 1
     - met
     - comparator, slow_hot_bcs, a876ebe, 44 s
   * - comparator
     - comparator
     - fast_hot_wcs
     - offset_mv = -0.1, decision_ns = 0.35, latch_in_max_v = 1
     - met
     - comparator, fast_hot_wcs, a876ebe, 53 s
   * - trim_dac
     - dac
     - slow_cold
     - lsb_mv = 1.1409, unit_err_window_pct = -0.084436, sink_err_window_pct = -0.12598, dnl_mid_lsb = 0.02195
     - met
     - dac, slow_cold, a876ebe, 8 s
   * - trim_dac
     - dac
     - fast_hot_low
     - lsb_mv = 0.95254, unit_err_window_pct = -0.18236, sink_err_window_pct = 0.1374, dnl_mid_lsb = -0.055804
     - met
     - dac, fast_hot_low, a876ebe, 8 s
   * - trim_dac
     - dac
     - slow_hot_bcs
     - lsb_mv = 0.94432, unit_err_window_pct = 0.17603, sink_err_window_pct = 0.19177, dnl_mid_lsb = -0.0050284
     - met
     - dac, slow_hot_bcs, a876ebe, 7 s
   * - trim_dac
     - dac
     - fast_hot_wcs
     - lsb_mv = 0.97062, unit_err_window_pct = -0.13847, sink_err_window_pct = 0.12487, dnl_mid_lsb = -0.14403
     - met
     - dac, fast_hot_wcs, a876ebe, 8 s
   * - pixel_dj
     - pixel
     - slow_cold
     - inl_n_pct = 0.078051, inl_p_pct = 0.21012, nw_low_v = -0.70206, pp_over_nw_v = 0.71765, pp_floor_v = 0.49728, nw_swing_floor_v = 0
     - met
     - pixel, slow_cold, a876ebe, 2 s
   * - pixel_dj
     - pixel
     - fast_hot_low
     - inl_n_pct = 0.16656, inl_p_pct = 0.25443, nw_low_v = -0.48477, pp_over_nw_v = 0.5064, pp_floor_v = 0.20304, nw_swing_floor_v = 0.27944
     - met
     - pixel, fast_hot_low, a876ebe, 3 s
   * - pixel_dj
     - pixel
     - slow_hot_bcs
     - inl_n_pct = 0.19577, inl_p_pct = 0.27122, nw_low_v = -0.48478, pp_over_nw_v = 0.5064, pp_floor_v = 0.096197, nw_swing_floor_v = 0.3933
     - met
     - pixel, slow_hot_bcs, a876ebe, 4 s
   * - pixel_dj
     - pixel
     - fast_hot_wcs
     - inl_n_pct = 0.13679, inl_p_pct = 0.25961, nw_low_v = -0.48476, pp_over_nw_v = 0.50661, pp_floor_v = 0.20304, nw_swing_floor_v = 0.26575
     - met
     - pixel, fast_hot_wcs, a876ebe, 3 s
   * - cds_core
     - settling
     - slow_cold
     - error_mv = 0.0113, settled_gain_up = 1.0018, settled_gain_down = 0.99607
     - met
     - settling, slow_cold, a876ebe, 16 s
   * - cds_core
     - settling
     - fast_hot_low
     - error_mv = 0.0218, settled_gain_up = 1.0018, settled_gain_down = 0.99567
     - met
     - settling, fast_hot_low, a876ebe, 14 s
   * - cds_core
     - settling
     - slow_hot_bcs
     - error_mv = 0.0121, settled_gain_up = 1.0025, settled_gain_down = 0.99478
     - met
     - settling, slow_hot_bcs, a876ebe, 16 s
   * - cds_core
     - settling
     - fast_hot_wcs
     - error_mv = 0.0432, settled_gain_up = 1.0038, settled_gain_down = 0.9933
     - met
     - settling, fast_hot_wcs, a876ebe, 14 s
   * - cds_core
     - loop
     - slow_cold
     - phase_margin_deg = 87.693, loop_unity_mhz = 4.367
     - met
     - loop, slow_cold, a876ebe, 22 s
   * - cds_core
     - loop
     - fast_hot_low
     - phase_margin_deg = 86.472, loop_unity_mhz = 3.977
     - met
     - loop, fast_hot_low, a876ebe, 58 s
   * - cds_core
     - loop
     - slow_hot_bcs
     - phase_margin_deg = 86.483, loop_unity_mhz = 3.8087
     - met
     - loop, slow_hot_bcs, a876ebe, 24 s
   * - cds_core
     - loop
     - fast_hot_wcs
     - phase_margin_deg = 87.483, loop_unity_mhz = 3.5994
     - met
     - loop, fast_hot_wcs, a876ebe, 24 s
   * - cds_amp
     - noise
     - slow_cold
     - output_uv = 415.9
     - met
     - noise, slow_cold, a876ebe, 11 s
   * - cds_amp
     - noise
     - fast_hot_low
     - output_uv = 547.57
     - met
     - noise, fast_hot_low, a876ebe, 19 s
   * - cds_amp
     - noise
     - slow_hot_bcs
     - output_uv = 576.48
     - met
     - noise, slow_hot_bcs, a876ebe, 8 s
   * - cds_amp
     - noise
     - fast_hot_wcs
     - output_uv = 486.2
     - met
     - noise, fast_hot_wcs, a876ebe, 8 s
   * - pixel_dj, column_load, cds_core
     - linearity
     - slow_cold
     - inl_n_pct = 0.080436, inl_p_pct = 0.21047, offset_p_mv = -2.8661
     - met
     - linearity, slow_cold, a876ebe, 17 s
   * - pixel_dj, column_load, cds_core
     - linearity
     - fast_hot_low
     - inl_n_pct = 0.16935, inl_p_pct = 0.25472, offset_p_mv = -3.0696
     - met
     - linearity, fast_hot_low, a876ebe, 17 s
   * - pixel_dj, column_load, cds_core
     - linearity
     - slow_hot_bcs
     - inl_n_pct = 0.19801, inl_p_pct = 0.27132, offset_p_mv = -3.43
     - met
     - linearity, slow_hot_bcs, a876ebe, 17 s
   * - pixel_dj, column_load, cds_core
     - linearity
     - fast_hot_wcs
     - inl_n_pct = 0.13639, inl_p_pct = 0.25907, offset_p_mv = -2.9158
     - met
     - linearity, fast_hot_wcs, a876ebe, 17 s

The 32 runs took 9.1 CPU minutes in all, one core each.
Every row was met.
