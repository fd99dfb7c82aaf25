Crossings
=========

The block benches that feed the model were run once outside CI at the crossings of the
specification's supply, temperature and process ranges, with the drawn cells extracted and the
others from their schematics (scripts/crossings.toml) and the sign-off options, by `make
crossings` (scripts/crossings.py) at commit 98cc9a8, finished 2026-12-25 11:52 UTC.
This file is written by that script from the run's figures. An empty cell is a run that gave
no value; its log is under build/crossings/spec/BENCH/CROSSING/.

.. list-table:: Crossings
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - passives
   * - ss_hv_cold
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ss_lv_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ff_lv_hot
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs
   * - fs_lv_hot_wcs
     - fs
     - 1.08 V
     - 70 C
     - wcs

.. list-table:: Figures
   :header-rows: 1

   * - row
     - limit
     - unit
     - ss_hv_cold
     - ss_lv_cold
     - ff_lv_hot
     - ss_cold_bcs
     - ff_hot_wcs
     - fs_lv_hot_wcs
   * - pulse_dt_isolated
     - at least -1.5, at most 1.5
     - ns
     - -0.166579
     - -0.313156
     - -0.144317
     - -0.311611
     - 0.014631
     - -0.286476
   * - pulse_dt_merged
     - at least -1.5, at most 1.5
     - ns
     - -0.212101
     - -0.350504
     - -0.182894
     - -0.343215
     - -0.034648
     - -0.310589
   * - ring_ratio
     - at least 3.6, at most 4.6
     - 
     - 4.37646
     - 4.34988
     - 4.34026
     - 4.35856
     - 4.19033
     - 4.27306
   * - divider_count
     - at most 0
     - counts
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - divider_fall_dip
     - at least 0.6
     - VDD
     - 0.727315
     - 0.728551
     - 0.708804
     - 0.71532
     - 0.72585
     - 0.71351
   * - decode_fast_path
     - at most 0.3
     - slot
     - 0.0593338
     - 0.0611437
     - 0.121554
     - 0.0641064
     - 0.127748
     - 0.0798301
   * - decode_ripple_path
     - at most 1.2
     - slot
     - 0.227703
     - 0.244096
     - 0.492916
     - 0.257438
     - 0.468978
     - 0.375545

Every figure that the benches printed, as signoff listed it:

::

   pulse_edge ss_hv_cold: iavg=9.9952e-08, q1=7.9945e-14, q2=1.599e-13, thalf1=5.2043e-06, thalf2=6.0014e-06, s0=1.1075, smax=1.1091, smin=1.0559, hi=1.007..1.5336, lo=-0.23392..0.34929, dt_isolated_ns=-0.16658, dt_merged_ns=-0.2121, dt_half_current_ns=-2.853, i_load_na=99.953, s_step_mv=51.619, rail_excursion_mv=233.92
   pulse_edge ss_lv_cold: iavg=9.9925e-08, q1=7.9908e-14, q2=1.5984e-13, thalf1=5.2044e-06, thalf2=6.0033e-06, s0=0.88294, smax=0.8847, smin=0.84312, hi=0.78733..1.2684, lo=-0.2133..0.32704, dt_isolated_ns=-0.31316, dt_merged_ns=-0.3505, dt_half_current_ns=-1.116, i_load_na=99.925, s_step_mv=39.816, rail_excursion_mv=213.3
   pulse_edge ff_lv_hot: iavg=9.9489e-08, q1=7.9577e-14, q2=1.5916e-13, thalf1=5.2043e-06, thalf2=6.0027e-06, s0=0.84215, smax=0.84393, smin=0.79186, hi=0.91596..1.2219, lo=-0.087663..0.17453, dt_isolated_ns=-0.14432, dt_merged_ns=-0.18289, dt_half_current_ns=-1.525, i_load_na=99.489, s_step_mv=50.289, rail_excursion_mv=141.86
   pulse_edge ss_cold_bcs: iavg=9.9926e-08, q1=7.9909e-14, q2=1.5985e-13, thalf1=5.2044e-06, thalf2=6.0033e-06, s0=0.88293, smax=0.88465, smin=0.8431, hi=0.78733..1.269, lo=-0.2135..0.32704, dt_isolated_ns=-0.31161, dt_merged_ns=-0.34321, dt_half_current_ns=-1.102, i_load_na=99.926, s_step_mv=39.829, rail_excursion_mv=213.5
   pulse_edge ff_hot_wcs: iavg=9.9515e-08, q1=7.9614e-14, q2=1.5922e-13, thalf1=5.2043e-06, thalf2=6.0013e-06, s0=1.0667, smax=1.0684, smin=1.0057, hi=1.1312..1.4689, lo=-0.084562..0.20388, dt_isolated_ns=0.014631, dt_merged_ns=-0.034648, dt_half_current_ns=-2.941, i_load_na=99.515, s_step_mv=60.991, rail_excursion_mv=148.87
   pulse_edge fs_lv_hot_wcs: iavg=9.9862e-08, q1=7.9861e-14, q2=1.5975e-13, thalf1=5.2051e-06, thalf2=6.0032e-06, s0=0.8336, smax=0.83549, smin=0.77849, hi=0.91426..1.2553, lo=-0.13538..0.2008, dt_isolated_ns=-0.28648, dt_merged_ns=-0.31059, dt_half_current_ns=-1.953, i_load_na=99.862, s_step_mv=55.105, rail_excursion_mv=175.26
   ring ss_hv_cold: f_fast_mhz=0.9709, f_slow_mhz=0.22184, ratio=4.3765, duty_pct=50.731, duty_slow_pct=50.877, t_rise_ns=1.29, t_fall_ns=1.63, i_fast_na=160.08, i_slow_na=46.298, v_iref=0.77939, mirror_err_pct=-0.13283, t_start_fast_us=14.376, t_start_slow_us=32.965
   ring ss_lv_cold: f_fast_mhz=1.2965, f_slow_mhz=0.29805, ratio=4.3499, duty_pct=50.835, duty_slow_pct=51.183, t_rise_ns=1.33, t_fall_ns=1.6, i_fast_na=135.75, i_slow_na=35.796, v_iref=0.53946, mirror_err_pct=-0.13629, t_start_fast_us=14.224, t_start_slow_us=34.461
   ring ff_lv_hot: f_fast_mhz=2.3245, f_slow_mhz=0.53556, ratio=4.3403, duty_pct=48.567, duty_slow_pct=49.827, t_rise_ns=0.99, t_fall_ns=1.57, i_fast_na=411.87, i_slow_na=136.92, v_iref=0.66615, mirror_err_pct=-0.60114, t_start_fast_us=10.694, t_start_slow_us=21.492
   ring ss_cold_bcs: f_fast_mhz=2.0354, f_slow_mhz=0.46698, ratio=4.3586, duty_pct=50.971, duty_slow_pct=51.117, t_rise_ns=1.09, t_fall_ns=1.22, i_fast_na=188.07, i_slow_na=49.264, v_iref=0.53946, mirror_err_pct=-0.13544, t_start_fast_us=12.176, t_start_slow_us=25.11
   ring ff_hot_wcs: f_fast_mhz=1.1366, f_slow_mhz=0.27124, ratio=4.1903, duty_pct=49.614, duty_slow_pct=48.459, t_rise_ns=1.38, t_fall_ns=3.2, i_fast_na=359.04, i_slow_na=169.58, v_iref=0.90601, mirror_err_pct=-0.59837, t_start_fast_us=13.9, t_start_slow_us=28.614
   ring fs_lv_hot_wcs: f_fast_mhz=1.426, f_slow_mhz=0.33371, ratio=4.2731, duty_pct=49.907, duty_slow_pct=50.598, t_rise_ns=1.37, t_fall_ns=1.66, i_fast_na=215.91, i_slow_na=66.686, v_iref=0.58847, mirror_err_pct=-0.20619, t_start_fast_us=14.286, t_start_slow_us=32.099
   divider ss_hv_cold: count_errors=0, t_q7_ns=32.42, t_ripple_ns=256.69, i_divider_na=56.306, fall_dip_frac=0.72732
   divider ss_lv_cold: count_errors=0, t_q7_ns=27.33, t_ripple_ns=245.2, i_divider_na=41.674, fall_dip_frac=0.72855
   divider ff_lv_hot: count_errors=0, t_q7_ns=28.32, t_ripple_ns=207.94, i_divider_na=88.653, fall_dip_frac=0.7088
   divider ss_cold_bcs: count_errors=0, t_q7_ns=20.02, t_ripple_ns=182.66, i_divider_na=42.38, fall_dip_frac=0.71532
   divider ff_hot_wcs: count_errors=0, t_q7_ns=47.45, t_ripple_ns=319.34, i_divider_na=111.63, fall_dip_frac=0.72585
   divider fs_lv_hot_wcs: count_errors=0, t_q7_ns=35.36, t_ripple_ns=267.31, i_divider_na=63.486, fall_dip_frac=0.71351
   decode_timing ss_hv_cold: tck=4.0001e-05..4.976e-05, hi=5.677e-07..1.3294, lo=-0.019898..1.3196, tl=4.0017e-05..4.9814e-05, tf=4.002e-05..4.9814e-05, p1=-3.2637e-07..1.32, p2=-6.3426e-09..1.32, p3=2.4073e-07..1.32, slot_us=1.2199, t_fast_slot=0.059334, t_ripple_slot=0.2277, t_hold_ns=10.12
   decode_timing ss_lv_cold: tck=4.0001e-05..4.8689e-05, hi=4.9985e-07..1.0888, lo=-0.018319..1.0798, tl=4.0015e-05..4.8733e-05, tf=4.002e-05..4.8733e-05, p1=2.5227e-07..1.08, p2=-2.6667e-07..1.08, p3=4.2796e-07..1.08, slot_us=1.086, t_fast_slot=0.061144, t_ripple_slot=0.2441, t_hold_ns=10.43
   decode_timing ff_lv_hot: tck=4.0001e-05..4.3798e-05, hi=2.3801e-06..1.0857, lo=-0.011391..1.0792, tl=4.0021e-05..4.3841e-05, tf=4.0021e-05..4.3841e-05, p1=2.4488e-06..1.08, p2=1.6411e-06..1.08, p3=2.5564e-06..1.08, slot_us=0.47469, t_fast_slot=0.12155, t_ripple_slot=0.49292, t_hold_ns=12.44
   decode_timing ss_cold_bcs: tck=4.0001e-05..4.6166e-05, hi=4.837e-07..1.0887, lo=-0.018569..1.0798, tl=4.0011e-05..4.6198e-05, tf=4.0016e-05..4.6198e-05, p1=2.7685e-07..1.08, p2=-1.6366e-08..1.08, p3=4.4288e-07..1.08, slot_us=0.77059, t_fast_slot=0.064106, t_ripple_slot=0.25744, t_hold_ns=8.2
   decode_timing ff_hot_wcs: tck=4.0001e-05..4.6091e-05, hi=2.4558e-06..1.3262, lo=-0.012608..1.3191, tl=4.0029e-05..4.6162e-05, tf=4.0029e-05..4.6162e-05, p1=2.4165e-06..1.32, p2=1.6365e-06..1.32, p3=2.8244e-06..1.32, slot_us=0.76119, t_fast_slot=0.12775, t_ripple_slot=0.46898, t_hold_ns=17.65
   decode_timing fs_lv_hot_wcs: tck=4.0001e-05..4.6366e-05, hi=9.8321e-07..1.0856, lo=-0.012628..1.0794, tl=4.0029e-05..4.6416e-05, tf=4.0032e-05..4.6416e-05, p1=4.5077e-07..1.08, p2=-1.2382e-07..1.08, p3=3.0865e-07..1.08, slot_us=0.79556, t_fast_slot=0.07983, t_ripple_slot=0.37555, t_hold_ns=18.45
