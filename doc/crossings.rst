Crossings
=========

The locked corners pair slow transistors with the lowest supplies and slow passives, and
fast transistors with the highest supplies and fast passives. The specification's ranges
(3.0 to 3.6 V and 1.08 to 1.32 V, -20 to 85 C) also allow fast transistors at the lowest
supplies and either process with the other passives, so each block's shortest bench runs
once at the crossings below, outside CI, with ``make crossings``. Slow and cold is a locked
corner too, but the pixel, level shifter, comparator and DAC benches run in no CI
configuration, so it is repeated here. The configuration is crossings/crossings.toml. Its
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

Every figure is from the schematic (estimated wire loads, no extraction), made by
``signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0`` at commit
54ed162 on 2026-12-23. The last column is the run's CPU time.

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
     - level_shifter, slow_cold, 54ed162, 3 s
   * - level_shifter
     - level_shifter
     - fast_hot_low
     - delay_ns = 1.5257, leak_na = 0.63259
     - met
     - level_shifter, fast_hot_low, 54ed162, 2 s
   * - level_shifter
     - level_shifter
     - slow_hot_bcs
     - delay_ns = 2.369, leak_na = 0.025581
     - met
     - level_shifter, slow_hot_bcs, 54ed162, 3 s
   * - level_shifter
     - level_shifter
     - fast_hot_wcs
     - delay_ns = 1.1176, leak_na = 0.79598
     - met
     - level_shifter, fast_hot_wcs, 54ed162, 3 s
   * - comparator
     - comparator
     - slow_cold
     - offset_mv = -0.1, decision_ns = 1.21, latch_in_max_v = 1.08
     - met
     - comparator, slow_cold, 54ed162, 49 s
   * - comparator
     - comparator
     - fast_hot_low
     - offset_mv = -0.1, decision_ns = 0.54, latch_in_max_v = 1.08
     - met
     - comparator, fast_hot_low, 54ed162, 43 s
   * - comparator
     - comparator
     - slow_hot_bcs
     - offset_mv = -0.1, decision_ns = 0.96, latch_in_max_v = 1.08
     - met
     - comparator, slow_hot_bcs, 54ed162, 43 s
   * - comparator
     - comparator
     - fast_hot_wcs
     - offset_mv = -0.1, decision_ns = 0.34, latch_in_max_v = 1.32
     - met
     - comparator, fast_hot_wcs, 54ed162, 49 s
   * - trim_dac
     - dac
     - slow_cold
     - lsb_mv = 1.1409, unit_err_window_pct = -0.084436, sink_err_window_pct = -0.12598, dnl_mid_lsb = 0.02195
     - met
     - dac, slow_cold, 54ed162, 7 s
   * - trim_dac
     - dac
     - fast_hot_low
     - lsb_mv = 0.95254, unit_err_window_pct = -0.18236, sink_err_window_pct = 0.1374, dnl_mid_lsb = -0.055804
     - met
     - dac, fast_hot_low, 54ed162, 7 s
   * - trim_dac
     - dac
     - slow_hot_bcs
     - lsb_mv = 0.94432, unit_err_window_pct = 0.17603, sink_err_window_pct = 0.19177, dnl_mid_lsb = -0.0050284
     - met
     - dac, slow_hot_bcs, 54ed162, 7 s
   * - trim_dac
     - dac
     - fast_hot_wcs
     - lsb_mv = 0.97062, unit_err_window_pct = -0.13847, sink_err_window_pct = 0.12487, dnl_mid_lsb = -0.14403
     - met
     - dac, fast_hot_wcs, 54ed162, 7 s
   * - pixel_dj
     - pixel
     - slow_cold
     - inl_n_pct = 0.078051, inl_p_pct = 0.21012, nw_low_v = -0.70206, pp_over_nw_v = 0.71765, pp_floor_v = 0.49728
     - met
     - pixel, slow_cold, 54ed162, 2 s
   * - pixel_dj
     - pixel
     - fast_hot_low
     - inl_n_pct = 0.16656, inl_p_pct = 0.25443, nw_low_v = -0.48477, pp_over_nw_v = 0.5064, pp_floor_v = 0.20304
     - met
     - pixel, fast_hot_low, 54ed162, 2 s
   * - pixel_dj
     - pixel
     - slow_hot_bcs
     - inl_n_pct = 0.19577, inl_p_pct = 0.27122, nw_low_v = -0.48478, pp_over_nw_v = 0.5064, pp_floor_v = 0.096197
     - met
     - pixel, slow_hot_bcs, 54ed162, 2 s
   * - pixel_dj
     - pixel
     - fast_hot_wcs
     - inl_n_pct = 0.13679, inl_p_pct = 0.25961, nw_low_v = -0.48476, pp_over_nw_v = 0.50661, pp_floor_v = 0.20304
     - met
     - pixel, fast_hot_wcs, 54ed162, 2 s
   * - cds_core
     - settling
     - slow_cold
     - error_mv = 0.006, settled_gain_up = 1.0007, settled_gain_down = 0.99794
     - met
     - settling, slow_cold, 54ed162, 7 s
   * - cds_core
     - settling
     - fast_hot_low
     - error_mv = 0.039, settled_gain_up = 1.0004, settled_gain_down = 0.99808
     - met
     - settling, fast_hot_low, 54ed162, 8 s
   * - cds_core
     - settling
     - slow_hot_bcs
     - error_mv = 0.0161, settled_gain_up = 1.0007, settled_gain_down = 0.9977
     - met
     - settling, slow_hot_bcs, 54ed162, 8 s
   * - cds_core
     - settling
     - fast_hot_wcs
     - error_mv = 0.104, settled_gain_up = 1.0017, settled_gain_down = 0.99657
     - met
     - settling, fast_hot_wcs, 54ed162, 7 s
   * - cds_core
     - loop
     - slow_cold
     - phase_margin_deg = 88.055, loop_unity_mhz = 5.1029
     - met
     - loop, slow_cold, 54ed162, 14 s
   * - cds_core
     - loop
     - fast_hot_low
     - phase_margin_deg = 86.548, loop_unity_mhz = 4.7988
     - met
     - loop, fast_hot_low, 54ed162, 14 s
   * - cds_core
     - loop
     - slow_hot_bcs
     - phase_margin_deg = 86.651, loop_unity_mhz = 4.6261
     - met
     - loop, slow_hot_bcs, 54ed162, 16 s
   * - cds_core
     - loop
     - fast_hot_wcs
     - phase_margin_deg = 87.825, loop_unity_mhz = 4.2115
     - met
     - loop, fast_hot_wcs, 54ed162, 16 s
   * - cds_amp
     - noise
     - slow_cold
     - output_uv = 416.24
     - met
     - noise, slow_cold, 54ed162, 8 s
   * - cds_amp
     - noise
     - fast_hot_low
     - output_uv = 548.38
     - met
     - noise, fast_hot_low, 54ed162, 13 s
   * - cds_amp
     - noise
     - slow_hot_bcs
     - output_uv = 577.08
     - met
     - noise, slow_hot_bcs, 54ed162, 8 s
   * - cds_amp
     - noise
     - fast_hot_wcs
     - output_uv = 486.14
     - met
     - noise, fast_hot_wcs, 54ed162, 17 s
   * - pixel_dj, column_load, cds_core
     - linearity
     - slow_cold
     - inl_n_pct = 0.08074, inl_p_pct = 0.21026, offset_p_mv = -56.69
     - met
     - linearity, slow_cold, 54ed162, 9 s
   * - pixel_dj, column_load, cds_core
     - linearity
     - fast_hot_low
     - inl_n_pct = 0.16999, inl_p_pct = 0.25461, offset_p_mv = -44.522
     - met
     - linearity, fast_hot_low, 54ed162, 9 s
   * - pixel_dj, column_load, cds_core
     - linearity
     - slow_hot_bcs
     - inl_n_pct = 0.19898, inl_p_pct = 0.27125, offset_p_mv = -57.864
     - met
     - linearity, slow_hot_bcs, 54ed162, 8 s
   * - pixel_dj, column_load, cds_core
     - linearity
     - fast_hot_wcs
     - inl_n_pct = 0.13484, inl_p_pct = 0.25947, offset_p_mv = -39.335
     - met
     - linearity, fast_hot_wcs, 54ed162, 8 s

The 32 runs took 6.7 CPU minutes in all, one core each.
Every row was met.
