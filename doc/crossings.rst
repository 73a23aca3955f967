Crossing corners
================

This record holds the output of the benches of ``make crossings``, run on the
current cells without mismatch, with the command of ``make crossings`` at ``-j 8`` into
/tmp/aldwake_runs/me/crossings_final (not kept). The corners are ss_cold_high (ss, 1.98 V,
-40 C, high R and C), ff_hot_low (ff, 1.62 V, 105 C, low R and C), ss_low_rc (ss, 1.62 V,
-40 C, low R and C) and ff_high_rc (ff, 1.98 V, 105 C, high R and C). Only the figure
lines and the row verdicts are kept, and signoff sim words every verdict "on the
schematic" although the mixer core is simulated extracted.

Every row is met at every crossing corner. The least margins are conversion gain at
ff_hot_low (8.12 dB against 8 dB) and the comparator's trip error at ff_hot_low
(-0.73 mV against 1 mV, a row the specification holds at tt only).

::

   conv_gain ss_cold_high: iref_ua=14.274, aux_vgs_delta_mv=-0.027118, if_peak_mv=16.242, gain_db=11.205
   conv_gain ff_hot_low: iref_ua=30.698, aux_vgs_delta_mv=0.0028839, if_peak_mv=11.384, gain_db=8.1179
   conv_gain ss_low_rc: iref_ua=20.993, aux_vgs_delta_mv=0.0697, if_peak_mv=13.771, gain_db=9.7715
   conv_gain ff_high_rc: iref_ua=19.933, aux_vgs_delta_mv=-0.40576, if_peak_mv=13.742, gain_db=9.7531
   bias_startup ss_cold_high: iref_ua=14.274, settle_us=3.34, wake_ramp_peak=0.0015513, wake_ramp_peak_pct=0.078348, bgood_us=28.21, det_excursion_mv=-0.069465
   bias_startup ff_hot_low: iref_ua=30.698, settle_us=4.38, wake_ramp_peak=0.00089767, wake_ramp_peak_pct=0.055412, bgood_us=13.83, det_excursion_mv=-0.16257
   bias_startup ss_low_rc: iref_ua=20.993, settle_us=4.56, wake_ramp_peak=0.0015353, wake_ramp_peak_pct=0.09477, bgood_us=19.23, det_excursion_mv=-0.17033
   bias_startup ff_high_rc: iref_ua=19.933, settle_us=4.02, wake_ramp_peak=0.00092151, wake_ramp_peak_pct=0.046541, bgood_us=18.04, det_excursion_mv=-0.02436
   load_loop ss_cold_high: iref_ua=14.274, unity_gain_mhz=358.24, phase_margin_deg=83.217, dc_loop_gain_db=75.077
   load_loop ff_hot_low: iref_ua=30.698, unity_gain_mhz=229.88, phase_margin_deg=85.715, dc_loop_gain_db=64.023
   load_loop ss_low_rc: iref_ua=20.993, unity_gain_mhz=364.85, phase_margin_deg=84.725, dc_loop_gain_db=73.523
   load_loop ff_high_rc: iref_ua=19.933, unity_gain_mhz=219.52, phase_margin_deg=83.087, dc_loop_gain_db=66.035
   detector ss_cold_high: iref_ua=14.274, ap_an_offset_mv=-1.7764e-12, vifcm_v=1.32, vdcm_v=1.32, det_mv_0=-0.06954, ifamp_idd_ua=373.76, envdet_idd_ua=45.464, comparator_idd_ua=19.153, det_mv_m60=2.3308, ifamp_gain_db=32.236, det_mv_m50=21.274, det_mv_m40=99.803
   detector ff_hot_low: iref_ua=30.698, ap_an_offset_mv=1.7764e-12, vifcm_v=1.0801, vdcm_v=1.0801, det_mv_0=-0.16257, ifamp_idd_ua=731.17, envdet_idd_ua=94.962, comparator_idd_ua=41.495, det_mv_m60=1.217, ifamp_gain_db=32.779, det_mv_m50=13.665, det_mv_m40=94.847
   detector ss_low_rc: iref_ua=20.993, ap_an_offset_mv=0, vifcm_v=1.08, vdcm_v=1.08, det_mv_0=-0.17047, ifamp_idd_ua=500.06, envdet_idd_ua=61.249, comparator_idd_ua=27.181, det_mv_m60=1.4162, ifamp_gain_db=31.242, det_mv_m50=14.946, det_mv_m40=83.072
   detector ff_high_rc: iref_ua=19.933, ap_an_offset_mv=2.2204e-13, vifcm_v=1.3201, vdcm_v=1.3201, det_mv_0=-0.024692, ifamp_idd_ua=530, envdet_idd_ua=66.27, comparator_idd_ua=27.817, det_mv_m60=1.9864, ifamp_gain_db=33.35, det_mv_m50=19.258, det_mv_m40=111.61
   comparator ss_cold_high: iref1_ua=14.274, iref2_ua=14.274, tail_headroom_mv=558.43, pair_current_ratio=0.97908, det_v=0.53025, ith_source_ua=1.5879, ith_imbalance_na=26.589, ith_rth=0.013624, ith_rth_mv=13.624, ith_rth_per_iref_kohm=0.95442, trip_rise=0.014083, trip_fall=0.01017, trip_rise_mv=14.083, trip_fall_mv=10.17, trip_error_mv=0.45956, hysteresis_mv=3.9137, wake_time=4.4036e-05, delay_ns=36.29
   comparator ff_hot_low: iref1_ua=30.698, iref2_ua=30.698, tail_headroom_mv=500.11, pair_current_ratio=1.0318, det_v=0.38161, ith_source_ua=3.2608, ith_imbalance_na=78.885, ith_rth=0.023254, ith_rth_mv=23.254, ith_rth_per_iref_kohm=0.75751, trip_rise=0.022528, trip_fall=0.016835, trip_rise_mv=22.528, trip_fall_mv=16.835, trip_error_mv=-0.7261, hysteresis_mv=5.693, wake_time=4.4037e-05, delay_ns=37.38
   comparator ss_low_rc: iref1_ua=20.993, iref2_ua=20.993, tail_headroom_mv=367.29, pair_current_ratio=0.94894, det_v=0.31628, ith_source_ua=2.3005, ith_imbalance_na=81.52, ith_rth=0.014806, ith_rth_mv=14.806, ith_rth_per_iref_kohm=0.70531, trip_rise=0.015187, trip_fall=0.011218, trip_rise_mv=15.187, trip_fall_mv=11.218, trip_error_mv=0.3801, hysteresis_mv=3.9681, wake_time=4.4034e-05, delay_ns=33.73
   comparator ff_high_rc: iref1_ua=19.933, iref2_ua=19.933, tail_headroom_mv=729.58, pair_current_ratio=1.0646, det_v=0.60501, ith_source_ua=2.1389, ith_imbalance_na=9.2978, ith_rth=0.020335, ith_rth_mv=20.335, ith_rth_per_iref_kohm=1.0202, trip_rise=0.020615, trip_fall=0.015037, trip_rise_mv=20.615, trip_fall_mv=15.037, trip_error_mv=0.28037, hysteresis_mv=5.5787, wake_time=4.4041e-05, delay_ns=41.05
   bias_loops ss_cold_high: falling_dc_gain_db=36.75, falling_unity_mhz=24.333, falling_phase_margin_deg=85.9, vgm_dc_gain_db=30.61, vgm_unity_mhz=1.279, vgm_phase_margin_deg=96.28, vaux_dc_gain_db=43.08, vaux_unity_mhz=785.01, vaux_phase_margin_deg=88.27, iref_ua=14.274
   bias_loops ff_hot_low: falling_dc_gain_db=35.34, falling_unity_mhz=43.147, falling_phase_margin_deg=83.1, vgm_dc_gain_db=27.64, vgm_unity_mhz=1.272, vgm_phase_margin_deg=96.62, vaux_dc_gain_db=34.9, vaux_unity_mhz=461.69, vaux_phase_margin_deg=117.85, iref_ua=30.698
   bias_loops ss_low_rc: falling_dc_gain_db=33.37, falling_unity_mhz=41.895, falling_phase_margin_deg=84.79, vgm_dc_gain_db=29.01, vgm_unity_mhz=1.641, vgm_phase_margin_deg=97.18, vaux_dc_gain_db=42.92, vaux_unity_mhz=961.08, vaux_phase_margin_deg=89.76, iref_ua=20.993
   bias_loops ff_high_rc: falling_dc_gain_db=36.44, falling_unity_mhz=23.359, falling_phase_margin_deg=85.12, vgm_dc_gain_db=28.71, vgm_unity_mhz=0.969, vgm_phase_margin_deg=95.84, vaux_dc_gain_db=34.84, vaux_unity_mhz=353.26, vaux_phase_margin_deg=117.98, iref_ua=19.933
   supply_step_block ss_cold_high: iref_ua=14.274, rest=-0.01128, trip=0.013622, high=-0.0088045, low=-0.013765, wake_peak=1.0402e-06, rest_det_mv=2.3427, trip_mv=13.622, step_excursion_mv=2.485, excursion_to_trip=0.18242, wake_peak_pct=5.2538e-05
   supply_step_block ff_hot_low: iref_ua=30.698, rest=-0.022032, trip=0.023254, high=-0.01966, low=-0.024475, wake_peak=1.4676e-06, rest_det_mv=1.2221, trip_mv=23.254, step_excursion_mv=2.443, excursion_to_trip=0.10506, wake_peak_pct=9.0594e-05
   supply_step_block ss_low_rc: iref_ua=20.993, rest=-0.013387, trip=0.014807, high=-0.010457, low=-0.016343, wake_peak=1.2309e-06, rest_det_mv=1.4193, trip_mv=14.807, step_excursion_mv=2.956, excursion_to_trip=0.19964, wake_peak_pct=7.5981e-05
   supply_step_block ff_high_rc: iref_ua=19.933, rest=-0.018335, trip=0.020334, high=-0.016217, low=-0.020376, wake_peak=1.2632e-06, rest_det_mv=1.9987, trip_mv=20.334, step_excursion_mv=2.1174, excursion_to_trip=0.10413, wake_peak_pct=6.3799e-05
   row conversion_gain, met on the schematic: 8.11788 dB (at least 8) at ff_hot_low; 4 values from 8.1179 to 11.205
   row bias_startup, met on the schematic: 4.56 us (at most 20) at ss_low_rc; 4 values from 3.34 to 4.56
   row load_loop_phase_margin, met on the schematic: 83.087 deg (at least 60) at ff_high_rc; 4 values from 83.087 to 85.715
   row bias_running_conv_gain, met on the schematic: 14.2744 uA (at least 4) at ss_cold_high; 4 values from 14.274 to 30.698
   row bias_running_load_loop, met on the schematic: 14.2744 uA (at least 4) at ss_cold_high; 4 values from 14.274 to 30.698
   row bias_running_detector, met on the schematic: 14.2744 uA (at least 4) at ss_cold_high; 4 values from 14.274 to 30.698
   row bias_running_comparator, met on the schematic: 14.2744 uA (at least 4) at ss_cold_high; 4 values from 14.274 to 30.698
   row bias_running_comparator_ramp, met on the schematic: 14.2744 uA (at least 4) at ss_cold_high; 4 values from 14.274 to 30.698
   row comparator_tail_headroom, met on the schematic: 367.289 mV (at least 50) at ss_low_rc; 4 values from 367.29 to 729.58
   row comparator_trip_error, met on the schematic: -0.7261 mV (at least -1, at most 1) at ff_hot_low; 4 values from -0.7261 to 0.45956
   row aux_replica_match, met on the schematic: -0.40576 mV (at least -2, at most 2) at ff_high_rc; 4 values from -0.40576 to 0.0697
   row if_gain, met on the schematic: 31.2425 dB (at least 29) at ss_low_rc; 4 values from 31.242 to 33.35
   row bias_running_startup, met on the schematic: 14.2744 uA (at least 4) at ss_cold_high; 4 values from 14.274 to 30.698
   row falling_loop_phase_margin, met on the schematic: 83.1 deg (at least 60) at ff_hot_low; 4 values from 83.1 to 85.9
   row vgm_loop_phase_margin, met on the schematic: 95.84 deg (at least 60) at ff_high_rc; 4 values from 95.84 to 97.18
   row vaux_loop_phase_margin, met on the schematic: 88.27 deg (at least 60) at ss_cold_high; 4 values from 88.27 to 117.98
   row bias_running_bias_loops, met on the schematic: 14.274 uA (at least 4) at ss_cold_high; 4 values from 14.274 to 30.698
   row bias_running_supply_step_block, met on the schematic: 14.2744 uA (at least 4) at ss_cold_high; 4 values from 14.274 to 30.698
