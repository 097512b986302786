============================
Runs at the crossing corners
============================

The shortest bench of each block is run once at the corners that the specification's
ranges allow beyond the four of the sign-off. Every figure below comes from one run of
`make crossings` on commit c9799e2 (2026-12-21), with the capacitor array
extracted from its layout and every other block from its schematic, and this page is
written by telcyc/crossings.py from that run. A row that is missed is marked **missed**.

1. Corners
==========

The crossing corners are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors
     - Case
   * - ss_cold_high
     - ss
     - 1.98
     - -40
     - high, high
     - slow and cold at 1.98 V
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low, low
     - fast and hot at 1.62 V
   * - ss_passives_low
     - ss
     - 1.62
     - -40
     - low, low
     - slow transistors with low resistors and capacitors, cold
   * - ff_passives_high
     - ff
     - 1.98
     - 85
     - high, high
     - fast transistors with high resistors and capacitors, hot
   * - sf_cold
     - sf
     - 1.62
     - -40
     - typical, typical
     - slow NMOS and fast PMOS, 1.62 V, cold
   * - fs_cold
     - fs
     - 1.62
     - -40
     - typical, typical
     - fast NMOS and slow PMOS, 1.62 V, cold

2. Rows
=======

Each row of the sign-off that a block bench prints is judged at every crossing corner in
the table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
     - sf_cold
     - fs_cold
   * - ota_dc
     - ota_gain (gain_min_db)
     - at least 66
     - 96.17
     - 87.65
     - 93.18
     - 86.32
     - 94.88
     - 91.97
   * - boost_loop
     - boost_phase_margin (phase_margin_deg)
     - at least 45
     - 57.31
     - 56.21
     - 58.23
     - 55.07
     - 59.91
     - 57.78
   * - cm_loop
     - cm_phase_margin (phase_margin_deg)
     - at least 45
     - 86.24
     - 85.32
     - 83.31
     - 85.62
     - 86.16
     - 84.37
   * - mdac_loop
     - loop_phase_margin (phase_margin_deg)
     - at least 60
     - 69.06
     - 68.42
     - 66.54
     - 69.36
     - 66.47
     - 70.3
   * - bootstrap
     - bootstrap_excess (excess_mv)
     - at most 10
     - 2.538
     - 3.192
     - 9.869
     - 2.211
     - 5.721
     - 4.054
   * - bootstrap
     - bootstrap_ron (ron_max_ohm)
     - at most 300
     - 115.8
     - 185.4
     - 148.7
     - 144.7
     - 121.2
     - 141.6
   * - bootstrap
     - bootstrap_off (off_ns)
     - at most 1.5
     - 1.049
     - 1.089
     - 1.108
     - 1.075
     - 1.209
     - 1.284
   * - comparator
     - comparator_hi_threshold (err_hi_mv)
     - -50 to 50
     - 7.236
     - 5.736
     - 5.736
     - 6.736
     - 5.735
     - 6.736
   * - comparator
     - comparator_lo_threshold (err_lo_mv)
     - -50 to 50
     - -7.731
     - -5.734
     - -5.729
     - -6.731
     - -6.73
     - -6.73
   * - clock_gen
     - clock_gap_min (gap_min_ns)
     - at least 1.5
     - 1.77
     - 2.44
     - 3.04
     - 1.71
     - 2.89
     - 2.48
   * - clock_gen
     - clock_gap_max (gap_max_ns)
     - at most 4
     - 1.88
     - 2.66
     - 3.27
     - 1.86
     - 3.2
     - 2.67
   * - clock_gen
     - decide_margin (decide_margin_ns)
     - at least 0.3
     - 1.5
     - 2.42
     - 2.93
     - 1.67
     - 2.83
     - 2.37

3. Every figure
===============

The table below holds every figure that each bench printed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
   * - ota_dc
     - ss_cold_high
     - cpu_s 19, gain_min_db 96.17, gain_mid_db 98.17, swing_v 1.2, vcm_out_v 0.7814
   * - ota_dc
     - ff_hot_low
     - cpu_s 22, gain_min_db 87.65, gain_mid_db 89.48, swing_v 1.2, vcm_out_v 0.7947
   * - ota_dc
     - ss_passives_low
     - cpu_s 20, gain_min_db 93.18, gain_mid_db 94.26, swing_v 1.2, vcm_out_v 0.7854
   * - ota_dc
     - ff_passives_high
     - cpu_s 20, gain_min_db 86.32, gain_mid_db 91.5, swing_v 1.2, vcm_out_v 0.7915
   * - ota_dc
     - sf_cold
     - cpu_s 21, gain_min_db 94.88, gain_mid_db 96.29, swing_v 1.2, vcm_out_v 0.7994
   * - ota_dc
     - fs_cold
     - cpu_s 20, gain_min_db 91.97, gain_mid_db 93.52, swing_v 1.2, vcm_out_v 0.7774
   * - boost_loop
     - ss_cold_high
     - fc 1.153e+08, pha -122.7, phase_margin_np_deg 64.47, crossover_np_mhz 77.28, phase_margin_nn_deg 64.47, crossover_nn_mhz 77.28, phase_margin_pp_deg 57.31, crossover_pp_mhz 112.8, cpu_s 17, phase_margin_pn_deg 57.31, crossover_pn_mhz 112.8, phase_margin_deg 57.31
   * - boost_loop
     - ff_hot_low
     - fc 8.62e+07, pha -123.8, phase_margin_np_deg 62.45, crossover_np_mhz 53.59, phase_margin_nn_deg 62.45, crossover_nn_mhz 53.59, phase_margin_pp_deg 56.21, crossover_pp_mhz 82.7, cpu_s 13, phase_margin_pn_deg 56.21, crossover_pn_mhz 82.7, phase_margin_deg 56.21
   * - boost_loop
     - ss_passives_low
     - fc 1.004e+08, pha -121.8, phase_margin_np_deg 65.8, crossover_np_mhz 68.27, phase_margin_nn_deg 65.8, crossover_nn_mhz 68.27, phase_margin_pp_deg 58.23, crossover_pp_mhz 97.52, cpu_s 16, phase_margin_pn_deg 58.23, crossover_pn_mhz 97.52, phase_margin_deg 58.23
   * - boost_loop
     - ff_passives_high
     - fc 9.771e+07, pha -124.9, phase_margin_np_deg 61.64, crossover_np_mhz 57.4, phase_margin_nn_deg 61.64, crossover_nn_mhz 57.4, phase_margin_pp_deg 55.07, crossover_pp_mhz 95, cpu_s 16, phase_margin_pn_deg 55.07, crossover_pn_mhz 95, phase_margin_deg 55.07
   * - boost_loop
     - sf_cold
     - fc 1.078e+08, pha -120.1, phase_margin_np_deg 65.87, crossover_np_mhz 73.22, phase_margin_nn_deg 65.87, crossover_nn_mhz 73.22, phase_margin_pp_deg 59.91, crossover_pp_mhz 104.2, cpu_s 17, phase_margin_pn_deg 59.91, crossover_pn_mhz 104.2, phase_margin_deg 59.91
   * - boost_loop
     - fs_cold
     - fc 1.031e+08, pha -122.2, phase_margin_np_deg 64.12, crossover_np_mhz 67.79, phase_margin_nn_deg 64.12, crossover_nn_mhz 67.79, phase_margin_pp_deg 57.78, crossover_pp_mhz 99.14, cpu_s 8, phase_margin_pn_deg 57.78, crossover_pn_mhz 99.14, phase_margin_deg 57.78
   * - cm_loop
     - ss_cold_high
     - fc 1.016e+08, pha -89.7, cpu_s 5, phase_margin_deg 86.24, crossover_mhz 33.19
   * - cm_loop
     - ff_hot_low
     - fc 6.064e+07, pha -86.39, cpu_s 3, phase_margin_deg 85.32, crossover_mhz 23.02
   * - cm_loop
     - ss_passives_low
     - fc 7.664e+07, pha -88.2, cpu_s 5, phase_margin_deg 83.31, crossover_mhz 28.86
   * - cm_loop
     - ff_passives_high
     - fc 7.898e+07, pha -89.08, cpu_s 4, phase_margin_deg 85.62, crossover_mhz 25.84
   * - cm_loop
     - sf_cold
     - fc 7.899e+07, pha -87.25, cpu_s 5, phase_margin_deg 86.16, crossover_mhz 28.1
   * - cm_loop
     - fs_cold
     - fc 9.319e+07, pha -90.41, cpu_s 2, phase_margin_deg 84.37, crossover_mhz 32.41
   * - mdac_loop
     - ss_cold_high
     - crossover 2.155e+08, phase_at -110.5, cpu_s 27, phase_margin_deg 69.06
   * - mdac_loop
     - ff_hot_low
     - crossover 1.228e+08, phase_at -111.6, cpu_s 19, phase_margin_deg 68.42
   * - mdac_loop
     - ss_passives_low
     - crossover 1.916e+08, phase_at -113.5, cpu_s 24, phase_margin_deg 66.54
   * - mdac_loop
     - ff_passives_high
     - crossover 1.324e+08, phase_at -110.3, cpu_s 26, phase_margin_deg 69.36
   * - mdac_loop
     - sf_cold
     - crossover 2.163e+08, phase_at -113.5, cpu_s 26, phase_margin_deg 66.47
   * - mdac_loop
     - fs_cold
     - crossover 1.671e+08, phase_at -109.7, cpu_s 24, phase_margin_deg 70.3
   * - bootstrap
     - ss_cold_high
     - ta2 1.1, ta3 0.5, tb2 0.5, tb3 1.1, ha1 0.3927, ha2 0.3927, hb1 0.3939, hb2 0.3939, tk1 1.25e-06, tk2 2.25e-06, ga1 1.251e-06, ga2 2.252e-06, gb1 1.252e-06, gb2 2.251e-06, ca 4.903e-07, cpu_s 19, cb 4.903e-07, excess_mv 2.538, vmax_device_v 1.983, clock_overshoot_mv 60.33, ron_max_ohm 115.8, track_error_mv 0.001, hold_droop_mv 0.0027, off_ns 1.049, charged_us 0.4903, idle_ua 0.001581
   * - bootstrap
     - ff_hot_low
     - ta2 1.1, ta3 0.5, tb2 0.5, tb3 1.1, ha1 0.4056, ha2 0.4056, hb1 0.4066, hb2 0.4066, tk1 1.25e-06, tk2 2.25e-06, ga1 1.251e-06, ga2 2.252e-06, gb1 1.252e-06, gb2 2.251e-06, ca 4.902e-07, cpu_s 20, cb 4.902e-07, excess_mv 3.192, vmax_device_v 1.623, clock_overshoot_mv 47.99, ron_max_ohm 185.4, track_error_mv 0.015, hold_droop_mv 0.0109, off_ns 1.089, charged_us 0.4902, idle_ua 0.02089
   * - bootstrap
     - ss_passives_low
     - ta2 1.1, ta3 0.5, tb2 0.5, tb3 1.1, ha1 0.3952, ha2 0.3952, hb1 0.3951, hb2 0.3951, tk1 1.251e-06, tk2 2.251e-06, ga1 1.251e-06, ga2 2.252e-06, gb1 1.252e-06, gb2 2.251e-06, ca 4.903e-07, cpu_s 19, cb 4.903e-07, excess_mv 9.869, vmax_device_v 1.63, clock_overshoot_mv 74, ron_max_ohm 148.7, track_error_mv 0.003, hold_droop_mv 0.0027, off_ns 1.108, charged_us 0.4903, idle_ua 0.001056
   * - bootstrap
     - ff_passives_high
     - ta2 1.1, ta3 0.5, tb2 0.5, tb3 1.1, ha1 0.3984, ha2 0.3984, hb1 0.3999, hb2 0.3998, tk1 1.25e-06, tk2 2.25e-06, ga1 1.251e-06, ga2 2.251e-06, gb1 1.251e-06, gb2 2.251e-06, ca 4.902e-07, cpu_s 20, cb 4.902e-07, excess_mv 2.211, vmax_device_v 1.982, clock_overshoot_mv 38.89, ron_max_ohm 144.7, track_error_mv 0.013, hold_droop_mv 0.0077, off_ns 1.075, charged_us 0.4902, idle_ua 0.02352
   * - bootstrap
     - sf_cold
     - ta2 1.1, ta3 0.5, tb2 0.5, tb3 1.1, ha1 0.3879, ha2 0.3879, hb1 0.3883, hb2 0.3883, tk1 1.251e-06, tk2 2.251e-06, ga1 1.251e-06, ga2 2.252e-06, gb1 1.252e-06, gb2 2.251e-06, ca 4.903e-07, cpu_s 19, cb 4.903e-07, excess_mv 5.721, vmax_device_v 1.626, clock_overshoot_mv 68.91, ron_max_ohm 121.2, track_error_mv 0.003, hold_droop_mv 0.0022, off_ns 1.209, charged_us 0.4903, idle_ua 0.001323
   * - bootstrap
     - fs_cold
     - ta2 1.1, ta3 0.5, tb2 0.5, tb3 1.1, ha1 0.3947, ha2 0.3947, hb1 0.3959, hb2 0.3959, tk1 1.25e-06, tk2 2.25e-06, ga1 1.251e-06, ga2 2.252e-06, gb1 1.252e-06, gb2 2.251e-06, ca 4.903e-07, cpu_s 20, cb 4.903e-07, excess_mv 4.054, vmax_device_v 1.624, clock_overshoot_mv 73.55, ron_max_ohm 141.6, track_error_mv 0.003, hold_droop_mv 0.0022, off_ns 1.284, charged_us 0.4903, idle_ua 0.001368
   * - comparator
     - ss_cold_high
     - cpu_s 14, err_hi_mv 7.236, err_lo_mv -7.731
   * - comparator
     - ff_hot_low
     - cpu_s 11, err_hi_mv 5.736, err_lo_mv -5.734
   * - comparator
     - ss_passives_low
     - cpu_s 13, err_hi_mv 5.736, err_lo_mv -5.729
   * - comparator
     - ff_passives_high
     - cpu_s 14, err_hi_mv 6.736, err_lo_mv -6.731
   * - comparator
     - sf_cold
     - cpu_s 15, err_hi_mv 5.735, err_lo_mv -6.73
   * - comparator
     - fs_cold
     - cpu_s 14, err_hi_mv 6.736, err_lo_mv -6.73
   * - clock_gen
     - ss_cold_high
     - cpu_s 149, gap_min_ns 1.77, gap_max_ns 1.88, window_ns 58.94, early_min_ns 0.49, early_max_ns 0.54, clk_to_dec_min_ns 3.08, clk_to_dec_max_ns 3.21, decide_ns 0.31, decide_margin_ns 1.5, edge_ns 0.06, errors 0, phase_errors 0, power_mw 0.1491, comparator_power_uw 9.734
   * - clock_gen
     - ff_hot_low
     - cpu_s 135, gap_min_ns 2.44, gap_max_ns 2.66, window_ns 57.88, early_min_ns 0.72, early_max_ns 0.75, clk_to_dec_min_ns 4, clk_to_dec_max_ns 4.24, decide_ns 0.08, decide_margin_ns 2.42, edge_ns 0.08, errors 0, phase_errors 0, power_mw 0.1362, comparator_power_uw 7.996
   * - clock_gen
     - ss_passives_low
     - cpu_s 147, gap_min_ns 3.04, gap_max_ns 3.27, window_ns 57.31, early_min_ns 0.86, early_max_ns 0.96, clk_to_dec_min_ns 5.05, clk_to_dec_max_ns 5.34, decide_ns 0.22, decide_margin_ns 2.93, edge_ns 0.11, errors 0, phase_errors 0, power_mw 0.097, comparator_power_uw 6.98
   * - clock_gen
     - ff_passives_high
     - cpu_s 134, gap_min_ns 1.71, gap_max_ns 1.86, window_ns 58.88, early_min_ns 0.52, early_max_ns 0.54, clk_to_dec_min_ns 2.86, clk_to_dec_max_ns 3.05, decide_ns 0.12, decide_margin_ns 1.67, edge_ns 0.06, errors 0, phase_errors 0, power_mw 0.2497, comparator_power_uw 11.21
   * - clock_gen
     - sf_cold
     - cpu_s 155, gap_min_ns 2.89, gap_max_ns 3.2, window_ns 57.24, early_min_ns 0.87, early_max_ns 0.99, clk_to_dec_min_ns 4.78, clk_to_dec_max_ns 5.03, decide_ns 0.14, decide_margin_ns 2.83, edge_ns 0.12, errors 0, phase_errors 0, power_mw 0.09597, comparator_power_uw 6.738
   * - clock_gen
     - fs_cold
     - cpu_s 134, gap_min_ns 2.48, gap_max_ns 2.67, window_ns 58, early_min_ns 0.71, early_max_ns 0.76, clk_to_dec_min_ns 4.19, clk_to_dec_max_ns 4.37, decide_ns 0.18, decide_margin_ns 2.37, edge_ns 0.08, errors 0, phase_errors 0, power_mw 0.0991, comparator_power_uw 7.049

4. Misses
=========

No row was missed at a crossing corner.
