Crossing corners
================

This record holds the output of ``make crossings`` (the same command with
``-j 2 --out`` a scratch folder), run on the drawn core extracted, without mismatch.
Only the figure lines and the row verdicts are kept. The corners are ss_cold_high (ss, 1.98 V,
-40 C, high R and C), ff_hot_low (ff, 1.62 V, 105 C, low R and C), ss_low_rc (ss, 1.62 V,
-40 C, low R and C) and ff_high_rc (ff, 1.98 V, 105 C, high R and C).

Two rows missed in this run. Conversion gain was 7.90 dB at ff_hot_low, below 8 dB, and
the comparator's trip error was -2.69 mV at ff_hot_low (a row the specification holds at tt
only). Both were rerun at ff_hot_low alone after the IF links became 1 us and the comparator
got a mirror load (``signoff sim benches/crossings/aldwake_crossings.toml BENCH --corner
ff_hot_low --samples 0``): conversion gain 8.05 dB, trip error -0.53 mV with 5.8 mV of
hysteresis. The comparator's trip error came from its latch load's built-in offset. The
whole ``make crossings`` run has not been repeated on the current cells, and the output below
is from the earlier cells.

::

   conv_gain ss_cold_high: iref_ua=14.965, aux_vgs_delta_mv=0.3437, if_peak_mv=15.841, gain_db=10.988
   conv_gain ff_hot_low: iref_ua=29.657, aux_vgs_delta_mv=-0.323, if_peak_mv=11.107, gain_db=7.9039
   conv_gain ss_low_rc: iref_ua=20.18, aux_vgs_delta_mv=0.42917, if_peak_mv=13.412, gain_db=9.5416
   conv_gain ff_high_rc: iref_ua=20.948, aux_vgs_delta_mv=-0.74244, if_peak_mv=13.427, gain_db=9.5517
   bias_startup ss_cold_high: iref_ua=14.965, settle_us=0.16, wake_ramp_peak=0.0015512, wake_ramp_peak_pct=0.078342, bgood_us=27.51, det_excursion_mv=-0.070918
   bias_startup ff_hot_low: iref_ua=29.657, settle_us=2.11, wake_ramp_peak=0.01309, wake_ramp_peak_pct=0.80803, bgood_us=11.29, det_excursion_mv=-0.15596
   bias_startup ss_low_rc: iref_ua=20.18, settle_us=1.46, wake_ramp_peak=0.0015354, wake_ramp_peak_pct=0.094775, bgood_us=18.06, det_excursion_mv=-0.16777
   bias_startup ff_high_rc: iref_ua=20.948, settle_us=1.32, wake_ramp_peak=0.011348, wake_ramp_peak_pct=0.57315, bgood_us=16.5, det_excursion_mv=-0.027033
   load_loop ss_cold_high: iref_ua=14.965, unity_gain_mhz=364.34, phase_margin_deg=82.928, dc_loop_gain_db=75.091
   load_loop ff_hot_low: iref_ua=29.657, unity_gain_mhz=232.13, phase_margin_deg=86.131, dc_loop_gain_db=63.991
   load_loop ss_low_rc: iref_ua=20.18, unity_gain_mhz=367.02, phase_margin_deg=84.693, dc_loop_gain_db=73.492
   load_loop ff_high_rc: iref_ua=20.948, unity_gain_mhz=225.65, phase_margin_deg=83.111, dc_loop_gain_db=65.909
   detector ss_cold_high: iref_ua=14.965, ap_an_offset_mv=3.1308e-10, vifcm_v=1.32, vdcm_v=1.32, det_mv_0=-0.070981, ifamp_idd_ua=390.92, envdet_idd_ua=47.541, comparator_idd_ua=20.06, det_mv_m60=2.5528, ifamp_gain_db=32.781, det_mv_m50=23.097, det_mv_m40=106.09
   detector ff_hot_low: iref_ua=29.657, ap_an_offset_mv=-5.7177e-10, vifcm_v=1.0801, vdcm_v=1.0801, det_mv_0=-0.15596, ifamp_idd_ua=712.06, envdet_idd_ua=91.922, comparator_idd_ua=40.27, det_mv_m60=1.0689, ifamp_gain_db=32.273, det_mv_m50=12.112, det_mv_m40=86.646
   detector ss_low_rc: iref_ua=20.18, ap_an_offset_mv=6.3283e-11, vifcm_v=1.08, vdcm_v=1.08, det_mv_0=-0.16786, ifamp_idd_ua=483, envdet_idd_ua=58.95, comparator_idd_ua=26.135, det_mv_m60=1.1831, ifamp_gain_db=30.572, det_mv_m50=12.796, det_mv_m40=74.636
   detector ff_high_rc: iref_ua=20.948, ap_an_offset_mv=-2.4003e-10, vifcm_v=1.3201, vdcm_v=1.3201, det_mv_0=-0.027277, ifamp_idd_ua=555.35, envdet_idd_ua=69.409, comparator_idd_ua=29.481, det_mv_m60=2.1614, ifamp_gain_db=33.885, det_mv_m50=20.907, det_mv_m40=119
   comparator ss_cold_high: iref1_ua=14.965, iref2_ua=14.965, tail_headroom_mv=554.28, pair_current_ratio=0.97851, det_v=0.52847, ith_source_ua=1.6633, ith_imbalance_na=28.067, ith_rth=0.014271, ith_rth_mv=14.271, ith_rth_per_iref_kohm=0.95358, trip_rise=0.015326, trip_fall=0.0098421, trip_rise_mv=15.326, trip_fall_mv=9.8421, trip_error_mv=1.0551, hysteresis_mv=5.4835, wake_time=4.4066e-05, delay_ns=66.14
   comparator ff_hot_low: iref1_ua=29.657, iref2_ua=29.657, tail_headroom_mv=505.89, pair_current_ratio=1.033, det_v=0.38371, ith_source_ua=3.1486, ith_imbalance_na=74.026, ith_rth=0.022454, ith_rth_mv=22.454, ith_rth_per_iref_kohm=0.75712, trip_rise=0.019759, trip_fall=0.018505, trip_rise_mv=19.759, trip_fall_mv=18.505, trip_error_mv=-2.6946, hysteresis_mv=1.2545, wake_time=4.406e-05, delay_ns=59.97
   comparator ss_low_rc: iref1_ua=20.18, iref2_ua=20.18, tail_headroom_mv=371.2, pair_current_ratio=0.94907, det_v=0.31789, ith_source_ua=2.211, ith_imbalance_na=78.073, ith_rth=0.014231, ith_rth_mv=14.231, ith_rth_per_iref_kohm=0.70517, trip_rise=0.015057, trip_fall=0.009819, trip_rise_mv=15.057, trip_fall_mv=9.819, trip_error_mv=0.82628, hysteresis_mv=5.2379, wake_time=4.4061e-05, delay_ns=60.84
   comparator ff_high_rc: iref1_ua=20.948, iref2_ua=20.948, tail_headroom_mv=721.99, pair_current_ratio=1.0624, det_v=0.60227, ith_source_ua=2.2448, ith_imbalance_na=10.618, ith_rth=0.021342, ith_rth_mv=21.342, ith_rth_per_iref_kohm=1.0189, trip_rise=0.021753, trip_fall=0.015424, trip_rise_mv=21.753, trip_fall_mv=15.424, trip_error_mv=0.4111, hysteresis_mv=6.3292, wake_time=4.4071e-05, delay_ns=71.26
   bias_loops ss_cold_high: falling_dc_gain_db=34.42, falling_unity_mhz=24.275, falling_phase_margin_deg=86.14, vgm_dc_gain_db=29.8, vgm_unity_mhz=1.276, vgm_phase_margin_deg=96.43, vaux_dc_gain_db=42.26, vaux_unity_mhz=889.31, vaux_phase_margin_deg=84.97, iref_ua=14.965
   bias_loops ff_hot_low: falling_dc_gain_db=31.62, falling_unity_mhz=41.783, falling_phase_margin_deg=83.74, vgm_dc_gain_db=26.3, vgm_unity_mhz=1.253, vgm_phase_margin_deg=96.95, vaux_dc_gain_db=34.09, vaux_unity_mhz=530.52, vaux_phase_margin_deg=113.59, iref_ua=29.657
   bias_loops ss_low_rc: falling_dc_gain_db=28.88, falling_unity_mhz=38.117, falling_phase_margin_deg=85.84, vgm_dc_gain_db=28.05, vgm_unity_mhz=1.625, vgm_phase_margin_deg=97.37, vaux_dc_gain_db=41.97, vaux_unity_mhz=1066.3, vaux_phase_margin_deg=86.91, iref_ua=20.18
   bias_loops ff_high_rc: falling_dc_gain_db=34.5, falling_unity_mhz=24.562, falling_phase_margin_deg=85.16, vgm_dc_gain_db=27.9, vgm_unity_mhz=0.969, vgm_phase_margin_deg=96.04, vaux_dc_gain_db=34.23, vaux_unity_mhz=432.08, vaux_phase_margin_deg=111.41, iref_ua=20.948
   supply_step_block ss_cold_high: iref_ua=14.965, rest=-0.011703, trip=0.014269, high=-0.0092958, low=-0.014011, wake_peak=1.0385e-06, rest_det_mv=2.5662, trip_mv=14.269, step_excursion_mv=2.407, excursion_to_trip=0.16869, wake_peak_pct=5.2449e-05
   supply_step_block ff_hot_low: iref_ua=29.657, rest=-0.02138, trip=0.022454, high=-0.019408, low=-0.023757, wake_peak=8.3732e-05, rest_det_mv=1.0736, trip_mv=22.454, step_excursion_mv=2.3765, excursion_to_trip=0.10584, wake_peak_pct=0.0051686
   supply_step_block ss_low_rc: iref_ua=20.18, rest=-0.013045, trip=0.014231, high=-0.010424, low=-0.015889, wake_peak=1.2309e-06, rest_det_mv=1.186, trip_mv=14.231, step_excursion_mv=2.8436, excursion_to_trip=0.19982, wake_peak_pct=7.5981e-05
   supply_step_block ff_high_rc: iref_ua=20.948, rest=-0.019166, trip=0.021341, high=-0.017112, low=-0.020988, wake_peak=0.00012365, rest_det_mv=2.1748, trip_mv=21.341, step_excursion_mv=2.0541, excursion_to_trip=0.096251, wake_peak_pct=0.0062451
   row conversion_gain, missed on the schematic: 7.90385 dB (at least 8) at ff_hot_low; 4 values from 7.9039 to 10.988, 1 outside
   row bias_startup, met on the schematic: 2.11 us (at most 20) at ff_hot_low; 4 values from 0.16 to 2.11
   row load_loop_phase_margin, met on the schematic: 82.928 deg (at least 60) at ss_cold_high; 4 values from 82.928 to 86.131
   row bias_running_conv_gain, met on the schematic: 14.9652 uA (at least 4) at ss_cold_high; 4 values from 14.965 to 29.657
   row bias_running_load_loop, met on the schematic: 14.9652 uA (at least 4) at ss_cold_high; 4 values from 14.965 to 29.657
   row bias_running_detector, met on the schematic: 14.9652 uA (at least 4) at ss_cold_high; 4 values from 14.965 to 29.657
   row bias_running_comparator, met on the schematic: 14.9652 uA (at least 4) at ss_cold_high; 4 values from 14.965 to 29.657
   row bias_running_comparator_ramp, met on the schematic: 14.9652 uA (at least 4) at ss_cold_high; 4 values from 14.965 to 29.657
   row comparator_tail_headroom, met on the schematic: 371.196 mV (at least 50) at ss_low_rc; 4 values from 371.2 to 721.99
   row comparator_trip_error, missed on the schematic: -2.69461 mV (at least -1, at most 1) at ff_hot_low; 4 values from -2.6946 to 1.0551, 2 outside
   row aux_replica_match, met on the schematic: -0.742436 mV (at least -2, at most 2) at ff_high_rc; 4 values from -0.74244 to 0.42917
   row if_gain, met on the schematic: 30.5718 dB (at least 29) at ss_low_rc; 4 values from 30.572 to 33.885
   row bias_running_startup, met on the schematic: 14.9651 uA (at least 4) at ss_cold_high; 4 values from 14.965 to 29.657
   row falling_loop_phase_margin, met on the schematic: 83.74 deg (at least 60) at ff_hot_low; 4 values from 83.74 to 86.14
   row vgm_loop_phase_margin, met on the schematic: 96.04 deg (at least 60) at ff_high_rc; 4 values from 96.04 to 97.37
   row vaux_loop_phase_margin, met on the schematic: 84.97 deg (at least 60) at ss_cold_high; 4 values from 84.97 to 113.59
   row bias_running_bias_loops, met on the schematic: 14.965 uA (at least 4) at ss_cold_high; 4 values from 14.965 to 29.657
   row bias_running_supply_step_block, met on the schematic: 14.9652 uA (at least 4) at ss_cold_high; 4 values from 14.965 to 29.657
