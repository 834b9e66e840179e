Crossings
=========

The locked corners pair slow transistors with the lowest supplies and slow passives, and
fast transistors with the highest supplies and fast passives. The specification's ranges
(3.0 to 3.6 V and 1.08 to 1.32 V, -20 to 85 C) also allow fast transistors at the lowest
supplies and either process with the other passives, so each block's shortest bench runs
once at the crossings below, outside CI, with ``make crossings``. Slow and cold is a locked
corner too, but the level shifter bench runs in no CI configuration, so it is repeated here
for every block. The configuration is crossings/crossings.toml. Its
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
ce773c0 on 2026-12-24. The last column is the run's CPU time.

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
     - level_shifter, slow_cold, ce773c0, 2 s
   * - level_shifter
     - level_shifter
     - fast_hot_low
     - delay_ns = 1.5257, leak_na = 0.63259
     - met
     - level_shifter, fast_hot_low, ce773c0, 3 s
   * - level_shifter
     - level_shifter
     - slow_hot_bcs
     - delay_ns = 2.369, leak_na = 0.025581
     - met
     - level_shifter, slow_hot_bcs, ce773c0, 3 s
   * - level_shifter
     - level_shifter
     - fast_hot_wcs
     - delay_ns = 1.1176, leak_na = 0.79598
     - met
     - level_shifter, fast_hot_wcs, ce773c0, 3 s
   * - comparator
     - threshold
     - slow_cold
     - cmp_offset_mv = 0.0078121, decision_ns = 1.0841, latch_input_max_v = 0.95773
     - met
     - threshold, slow_cold, ce773c0, 10 s
   * - comparator
     - threshold
     - fast_hot_low
     - cmp_offset_mv = 0.0078127, decision_ns = 0.65764, latch_input_max_v = 0.80667
     - met
     - threshold, fast_hot_low, ce773c0, 10 s
   * - comparator
     - threshold
     - slow_hot_bcs
     - cmp_offset_mv = 0.0078125, decision_ns = 0.85809, latch_input_max_v = 0.96068
     - met
     - threshold, slow_hot_bcs, ce773c0, 10 s
   * - comparator
     - threshold
     - fast_hot_wcs
     - cmp_offset_mv = 0.0078133, decision_ns = 0.66192, latch_input_max_v = 0.81553
     - met
     - threshold, fast_hot_wcs, ce773c0, 10 s
   * - trim_dac
     - dac
     - slow_cold
     - lsb_mv = 0.66975, dnl_lsb = 0.10191, history_lsb = 0.022396, zero_lsb = 0.031355
     - met
     - dac, slow_cold, ce773c0, 137 s
   * - trim_dac
     - dac
     - fast_hot_low
     - lsb_mv = 0.876, dnl_lsb = 0.097032, history_lsb = 0.018265, zero_lsb = 0.058219
     - met
     - dac, fast_hot_low, ce773c0, 142 s
   * - trim_dac
     - dac
     - slow_hot_bcs
     - lsb_mv = 0.90067, dnl_lsb = 0.088083, history_lsb = 0.021095, zero_lsb = 0.063286
     - met
     - dac, slow_hot_bcs, ce773c0, 125 s
   * - trim_dac
     - dac
     - fast_hot_wcs
     - lsb_mv = 0.73441, dnl_lsb = 0.11902, history_lsb = 0.031317, zero_lsb = 0.12391
     - met
     - dac, fast_hot_wcs, ce773c0, 117 s
   * - pixel_dj
     - pixel
     - slow_cold
     - inl_n_pct = 0.078051, inl_p_pct = 0.21012, nw_low_v = -0.70206, pp_over_nw_v = 0.71765, pp_floor_v = 0.49728, nw_swing_floor_v = 0
     - met
     - pixel, slow_cold, ce773c0, 2 s
   * - pixel_dj
     - pixel
     - fast_hot_low
     - inl_n_pct = 0.16656, inl_p_pct = 0.25443, nw_low_v = -0.48477, pp_over_nw_v = 0.5064, pp_floor_v = 0.20304, nw_swing_floor_v = 0.27944
     - met
     - pixel, fast_hot_low, ce773c0, 2 s
   * - pixel_dj
     - pixel
     - slow_hot_bcs
     - inl_n_pct = 0.19577, inl_p_pct = 0.27122, nw_low_v = -0.48478, pp_over_nw_v = 0.5064, pp_floor_v = 0.096197, nw_swing_floor_v = 0.3933
     - met
     - pixel, slow_hot_bcs, ce773c0, 2 s
   * - pixel_dj
     - pixel
     - fast_hot_wcs
     - inl_n_pct = 0.13679, inl_p_pct = 0.25961, nw_low_v = -0.48476, pp_over_nw_v = 0.50661, pp_floor_v = 0.20304, nw_swing_floor_v = 0.26575
     - met
     - pixel, fast_hot_wcs, ce773c0, 2 s
   * - cds_core
     - settling
     - slow_cold
     - error_mv = 0.0114, settled_gain_up = 1.0018, settled_gain_down = 0.99584
     - met
     - settling, slow_cold, ce773c0, 18 s
   * - cds_core
     - settling
     - fast_hot_low
     - error_mv = 0.022, settled_gain_up = 1.002, settled_gain_down = 0.99532
     - met
     - settling, fast_hot_low, ce773c0, 16 s
   * - cds_core
     - settling
     - slow_hot_bcs
     - error_mv = 0.013, settled_gain_up = 1.0027, settled_gain_down = 0.99437
     - met
     - settling, slow_hot_bcs, ce773c0, 16 s
   * - cds_core
     - settling
     - fast_hot_wcs
     - error_mv = 0.0437, settled_gain_up = 1.0041, settled_gain_down = 0.99293
     - met
     - settling, fast_hot_wcs, ce773c0, 17 s
   * - cds_core
     - loop
     - slow_cold
     - phase_margin_deg = 87.612, loop_unity_mhz = 4.2425
     - met
     - loop, slow_cold, ce773c0, 26 s
   * - cds_core
     - loop
     - fast_hot_low
     - phase_margin_deg = 86.419, loop_unity_mhz = 3.8518
     - met
     - loop, fast_hot_low, ce773c0, 59 s
   * - cds_core
     - loop
     - slow_hot_bcs
     - phase_margin_deg = 86.422, loop_unity_mhz = 3.6876
     - met
     - loop, slow_hot_bcs, ce773c0, 23 s
   * - cds_core
     - loop
     - fast_hot_wcs
     - phase_margin_deg = 87.409, loop_unity_mhz = 3.4999
     - met
     - loop, fast_hot_wcs, ce773c0, 27 s
   * - cds_amp
     - noise
     - slow_cold
     - output_uv = 415.9
     - met
     - noise, slow_cold, ce773c0, 7 s
   * - cds_amp
     - noise
     - fast_hot_low
     - output_uv = 547.57
     - met
     - noise, fast_hot_low, ce773c0, 13 s
   * - cds_amp
     - noise
     - slow_hot_bcs
     - output_uv = 576.48
     - met
     - noise, slow_hot_bcs, ce773c0, 7 s
   * - cds_amp
     - noise
     - fast_hot_wcs
     - output_uv = 486.2
     - met
     - noise, fast_hot_wcs, ce773c0, 6 s
   * - pixel_dj, column_load, cds_core
     - linearity
     - slow_cold
     - inl_n_pct = 0.080425, inl_p_pct = 0.21046, offset_p_mv = -2.7443
     - met
     - linearity, slow_cold, ce773c0, 18 s
   * - pixel_dj, column_load, cds_core
     - linearity
     - fast_hot_low
     - inl_n_pct = 0.16927, inl_p_pct = 0.25465, offset_p_mv = -2.883
     - met
     - linearity, fast_hot_low, ce773c0, 17 s
   * - pixel_dj, column_load, cds_core
     - linearity
     - slow_hot_bcs
     - inl_n_pct = 0.1978, inl_p_pct = 0.27123, offset_p_mv = -3.218
     - met
     - linearity, slow_hot_bcs, ce773c0, 18 s
   * - pixel_dj, column_load, cds_core
     - linearity
     - fast_hot_wcs
     - inl_n_pct = 0.13668, inl_p_pct = 0.25886, offset_p_mv = -2.7755
     - met
     - linearity, fast_hot_wcs, ce773c0, 18 s

The 32 runs took 14.8 CPU minutes in all, one core each.
Every row was met.
