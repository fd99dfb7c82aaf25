Crossings
=========

The block benches that feed the model were run once outside CI at the crossings of the
specification's supply, temperature and process ranges, with the drawn cells extracted and the
others from their schematics (scripts/crossings.toml) and the sign-off options, by `make
crossings` (scripts/crossings.py) at commit 4be8eec, finished 2026-12-25 04:41 UTC.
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
   * - pulse_dt_isolated
     - at least -1.5, at most 1.5
     - ns
     - -0.166579
     - -0.313156
     - -0.144317
     - -0.311611
     - 0.014631
   * - pulse_dt_merged
     - at least -1.5, at most 1.5
     - ns
     - -0.212101
     - -0.350504
     - -0.182894
     - -0.343215
     - -0.034648
   * - ring_ratio
     - at least 3.6, at most 4.6
     - 
     - 4.37592
     - 4.34546
     - 4.29694
     - 4.35485
     - 4.17142
   * - divider_count
     - at most 0
     - counts
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - decode_fast_path
     - at most 0.3
     - slot
     - 0.0578992
     - 0.0597533
     - 0.116793
     - 0.062627
     - 0.119038
   * - decode_ripple_path
     - at most 1.2
     - slot
     - 0.225391
     - 0.242181
     - 0.479518
     - 0.255245
     - 0.454054

Every figure that the benches printed, as signoff listed it:

::

   pulse_edge ss_hv_cold: iavg=9.9952e-08, q1=7.9945e-14, q2=1.599e-13, s0=1.1075, smax=1.1091, smin=1.0559, hi=1.007..1.5336, lo=-0.23392..0.34929, dt_isolated_ns=-0.16658, dt_merged_ns=-0.2121, i_load_na=99.953, s_step_mv=51.619, rail_excursion_mv=233.92
   pulse_edge ss_lv_cold: iavg=9.9925e-08, q1=7.9908e-14, q2=1.5984e-13, s0=0.88294, smax=0.8847, smin=0.84312, hi=0.78733..1.2684, lo=-0.2133..0.32704, dt_isolated_ns=-0.31316, dt_merged_ns=-0.3505, i_load_na=99.925, s_step_mv=39.816, rail_excursion_mv=213.3
   pulse_edge ff_lv_hot: iavg=9.9489e-08, q1=7.9577e-14, q2=1.5916e-13, s0=0.84215, smax=0.84393, smin=0.79186, hi=0.91596..1.2219, lo=-0.087663..0.17453, dt_isolated_ns=-0.14432, dt_merged_ns=-0.18289, i_load_na=99.489, s_step_mv=50.289, rail_excursion_mv=141.86
   pulse_edge ss_cold_bcs: iavg=9.9926e-08, q1=7.9909e-14, q2=1.5985e-13, s0=0.88293, smax=0.88465, smin=0.8431, hi=0.78733..1.269, lo=-0.2135..0.32704, dt_isolated_ns=-0.31161, dt_merged_ns=-0.34321, i_load_na=99.926, s_step_mv=39.829, rail_excursion_mv=213.5
   pulse_edge ff_hot_wcs: iavg=9.9515e-08, q1=7.9614e-14, q2=1.5922e-13, s0=1.0667, smax=1.0684, smin=1.0057, hi=1.1312..1.4689, lo=-0.084562..0.20388, dt_isolated_ns=0.014631, dt_merged_ns=-0.034648, i_load_na=99.515, s_step_mv=60.991, rail_excursion_mv=148.87
   ring ss_hv_cold: f_fast_mhz=0.97067, f_slow_mhz=0.22182, ratio=4.3759, duty_pct=50.804, duty_slow_pct=50.917, t_rise_ns=1.3, t_fall_ns=1.65, i_fast_na=160.21, i_slow_na=46.705, v_iref=0.77939, mirror_err_pct=-0.13391, t_start_fast_us=19.007, t_start_slow_us=45.322
   ring ss_lv_cold: f_fast_mhz=1.296, f_slow_mhz=0.29825, ratio=4.3455, duty_pct=50.818, duty_slow_pct=51.106, t_rise_ns=1.33, t_fall_ns=1.61, i_fast_na=135.74, i_slow_na=35.904, v_iref=0.53946, mirror_err_pct=-0.13413, t_start_fast_us=18.844, t_start_slow_us=45.323
   ring ff_lv_hot: f_fast_mhz=2.327, f_slow_mhz=0.54155, ratio=4.2969, duty_pct=48.712, duty_slow_pct=48.131, t_rise_ns=1, t_fall_ns=1.72, i_fast_na=417.55, i_slow_na=141.17, v_iref=0.66614, mirror_err_pct=-0.59879, t_start_fast_us=13.752, t_start_slow_us=25.934
   ring ss_cold_bcs: f_fast_mhz=2.035, f_slow_mhz=0.46729, ratio=4.3548, duty_pct=50.956, duty_slow_pct=51.052, t_rise_ns=1.07, t_fall_ns=1.22, i_fast_na=188.02, i_slow_na=49.336, v_iref=0.53946, mirror_err_pct=-0.13559, t_start_fast_us=14.661, t_start_slow_us=32.471
   ring ff_hot_wcs: f_fast_mhz=1.1371, f_slow_mhz=0.27259, ratio=4.1714, duty_pct=50.501, duty_slow_pct=47.991, t_rise_ns=1.44, t_fall_ns=2.98, i_fast_na=359.62, i_slow_na=188.51, v_iref=0.90601, mirror_err_pct=-0.59791, t_start_fast_us=18.729, t_start_slow_us=36.357
   divider ss_hv_cold: count_errors=0, t_q7_ns=32.13, t_ripple_ns=253.64, i_divider_na=56.273
   divider ss_lv_cold: count_errors=0, t_q7_ns=26.99, t_ripple_ns=243.21, i_divider_na=41.676
   divider ff_lv_hot: count_errors=0, t_q7_ns=27.87, t_ripple_ns=204.92, i_divider_na=88.632
   divider ss_cold_bcs: count_errors=0, t_q7_ns=19.71, t_ripple_ns=181.37, i_divider_na=42.402
   divider ff_hot_wcs: count_errors=0, t_q7_ns=46.75, t_ripple_ns=311.72, i_divider_na=111.56
   decode_timing ss_hv_cold: tck=4.0001e-05..4.976e-05, hi=5.4194e-07..1.3295, lo=-0.019955..1.3196, tl=4.0016e-05..4.9814e-05, tf=4.0018e-05..4.9814e-05, p1=-3.305e-08..1.32, p2=-4.1709e-08..1.32, p3=1.0822e-07..1.32, slot_us=1.2199, t_fast_slot=0.057899, t_ripple_slot=0.22539, t_hold_ns=10.09
   decode_timing ss_lv_cold: tck=4.0001e-05..4.8689e-05, hi=4.5369e-07..1.0888, lo=-0.018486..1.0798, tl=4.0013e-05..4.8733e-05, tf=4.0018e-05..4.8733e-05, p1=2.4286e-07..1.08, p2=1.8579e-07..1.08, p3=7.7539e-07..1.08, slot_us=1.086, t_fast_slot=0.059753, t_ripple_slot=0.24218, t_hold_ns=10.38
   decode_timing ff_lv_hot: tck=4.0001e-05..4.3798e-05, hi=2.3961e-06..1.0858, lo=-0.011443..1.0792, tl=4.002e-05..4.3841e-05, tf=4.002e-05..4.3841e-05, p1=2.4468e-06..1.08, p2=1.9706e-06..1.08, p3=3.5188e-06..1.08, slot_us=0.47469, t_fast_slot=0.11679, t_ripple_slot=0.47952, t_hold_ns=12.13
   decode_timing ss_cold_bcs: tck=4.0001e-05..4.6166e-05, hi=7.0442e-07..1.0887, lo=-0.018634..1.0798, tl=4.001e-05..4.6198e-05, tf=4.0014e-05..4.6198e-05, p1=2.9675e-07..1.08, p2=-2.429e-08..1.08, p3=3.3292e-07..1.08, slot_us=0.77059, t_fast_slot=0.062627, t_ripple_slot=0.25524, t_hold_ns=8.17
   decode_timing ff_hot_wcs: tck=4.0001e-05..4.6091e-05, hi=2.4704e-06..1.3262, lo=-0.012655..1.3191, tl=4.0027e-05..4.6162e-05, tf=4.0027e-05..4.6162e-05, p1=2.7161e-06..1.32, p2=1.8821e-06..1.32, p3=3.38e-06..1.32, slot_us=0.76119, t_fast_slot=0.11904, t_ripple_slot=0.45405, t_hold_ns=17.2
