Crossings
=========

The block benches that feed the model were run once outside CI at the crossings of the
specification's supply, temperature and process ranges, on the schematic with the sign-off
options, by `make crossings` (scripts/crossings.py) at commit ec065cd, finished 2026-12-24 20:48 UTC.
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
     - -0.402419
     - -0.403792
     - -0.314206
     - -0.400085
     - -0.220159
   * - pulse_dt_merged
     - at least -1.5, at most 1.5
     - ns
     - -0.42223
     - -0.411058
     - -0.318671
     - -0.40645
     - -0.240448
   * - ring_ratio
     - at least 3.6, at most 4.6
     - 
     - 4.33738
     - 4.35658
     - 4.3372
     - 4.38631
     - 4.21792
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
     - 0.0580194
     - 0.0598755
     - 0.116949
     - 0.0627954
     - 0.119093
   * - decode_ripple_path
     - at most 1.2
     - slot
     - 0.225739
     - 0.242652
     - 0.479843
     - 0.255891
     - 0.454314

Every figure that the benches printed, as signoff listed it:

::

   pulse_edge ss_hv_cold: iavg=9.9945e-08, q1=7.9916e-14, q2=1.5987e-13, s0=1.103, smax=1.1049, smin=1.0532, hi=1.007..1.5369, lo=-0.22768..0.34929, dt_isolated_ns=-0.40242, dt_merged_ns=-0.42223, i_load_na=99.945, s_step_mv=49.803, rail_excursion_mv=227.68
   pulse_edge ss_lv_cold: iavg=9.9918e-08, q1=7.9894e-14, q2=1.5983e-13, s0=0.87877, smax=0.88084, smin=0.84072, hi=0.78733..1.2703, lo=-0.2163..0.32704, dt_isolated_ns=-0.40379, dt_merged_ns=-0.41106, i_load_na=99.918, s_step_mv=38.045, rail_excursion_mv=216.3
   pulse_edge ff_lv_hot: iavg=9.9438e-08, q1=7.9519e-14, q2=1.5907e-13, s0=0.83576, smax=0.83795, smin=0.78062, hi=0.91596..1.2239, lo=-0.1317..0.17453, dt_isolated_ns=-0.31421, dt_merged_ns=-0.31867, i_load_na=99.438, s_step_mv=55.134, rail_excursion_mv=143.88
   pulse_edge ss_cold_bcs: iavg=9.9919e-08, q1=7.9895e-14, q2=1.5983e-13, s0=0.87876, smax=0.88078, smin=0.84069, hi=0.78733..1.2702, lo=-0.21618..0.32704, dt_isolated_ns=-0.40009, dt_merged_ns=-0.40645, i_load_na=99.919, s_step_mv=38.069, rail_excursion_mv=216.18
   pulse_edge ff_hot_wcs: iavg=9.9464e-08, q1=7.955e-14, q2=1.5912e-13, s0=1.0599, smax=1.0619, smin=0.99843, hi=1.1312..1.4684, lo=-0.12499..0.20388, dt_isolated_ns=-0.22016, dt_merged_ns=-0.24045, i_load_na=99.464, s_step_mv=61.445, rail_excursion_mv=148.41
   ring ss_hv_cold: f_fast_mhz=0.8363, f_slow_mhz=0.19281, ratio=4.3374, duty_pct=50.736, duty_slow_pct=50.974, t_rise_ns=1.13, t_fall_ns=1.56, i_fast_na=124.06, i_slow_na=35.325, v_iref=0.77559, mirror_err_pct=-0.14009, t_start_fast_us=17.25, t_start_slow_us=42.081
   ring ss_lv_cold: f_fast_mhz=1.1218, f_slow_mhz=0.25749, ratio=4.3566, duty_pct=50.953, duty_slow_pct=51.215, t_rise_ns=1.16, t_fall_ns=1.25, i_fast_na=104.14, i_slow_na=27.681, v_iref=0.53566, mirror_err_pct=-0.14241, t_start_fast_us=16.846, t_start_slow_us=40.016
   ring ff_lv_hot: f_fast_mhz=2.0798, f_slow_mhz=0.47952, ratio=4.3372, duty_pct=48.428, duty_slow_pct=49.779, t_rise_ns=0.86, t_fall_ns=1.62, i_fast_na=316.49, i_slow_na=102.1, v_iref=0.66038, mirror_err_pct=-0.65285, t_start_fast_us=11.83, t_start_slow_us=25.97
   ring ss_cold_bcs: f_fast_mhz=1.8819, f_slow_mhz=0.42904, ratio=4.3863, duty_pct=51.104, duty_slow_pct=51.204, t_rise_ns=0.95, t_fall_ns=0.93, i_fast_na=143.59, i_slow_na=38.002, v_iref=0.53566, mirror_err_pct=-0.14246, t_start_fast_us=12.14, t_start_slow_us=28.505
   ring ff_hot_wcs: f_fast_mhz=0.96958, f_slow_mhz=0.22987, ratio=4.2179, duty_pct=50.273, duty_slow_pct=48.234, t_rise_ns=1.3, t_fall_ns=2.72, i_fast_na=275.67, i_slow_na=126.58, v_iref=0.90023, mirror_err_pct=-0.64895, t_start_fast_us=16.661, t_start_slow_us=33.711
   divider ss_hv_cold: count_errors=0, t_q7_ns=31.67, t_ripple_ns=250.33, i_divider_na=56.286
   divider ss_lv_cold: count_errors=0, t_q7_ns=26.62, t_ripple_ns=240.07, i_divider_na=41.7
   divider ff_lv_hot: count_errors=0, t_q7_ns=27.42, t_ripple_ns=201.86, i_divider_na=88.655
   divider ss_cold_bcs: count_errors=0, t_q7_ns=19.42, t_ripple_ns=178.85, i_divider_na=42.428
   divider ff_hot_wcs: count_errors=0, t_q7_ns=46.07, t_ripple_ns=307.61, i_divider_na=111.57
   decode_timing ss_hv_cold: tck=4.0001e-05..4.9618e-05, hi=5.5897e-07..1.3295, lo=-0.019959..1.3196, tl=4.0016e-05..4.9671e-05, tf=4.0018e-05..4.9671e-05, p1=-4.6323e-07..1.32, p2=-1.26e-07..1.32, p3=2.4959e-08..1.32, slot_us=1.2022, t_fast_slot=0.058019, t_ripple_slot=0.22574, t_hold_ns=9.97
   decode_timing ss_lv_cold: tck=4.0001e-05..4.856e-05, hi=5.2992e-07..1.0888, lo=-0.018427..1.0798, tl=4.0013e-05..4.8604e-05, tf=4.0018e-05..4.8604e-05, p1=-6.0819e-08..1.08, p2=-6.7035e-08..1.08, p3=1.2232e-07..1.08, slot_us=1.0699, t_fast_slot=0.059875, t_ripple_slot=0.24265, t_hold_ns=10.27
   decode_timing ff_lv_hot: tck=4.0001e-05..4.3739e-05, hi=2.4015e-06..1.0858, lo=-0.01145..1.0792, tl=4.0019e-05..4.3781e-05, tf=4.0019e-05..4.3781e-05, p1=2.7254e-06..1.08, p2=1.5693e-06..1.08, p3=2.4892e-06..1.08, slot_us=0.4673, t_fast_slot=0.11695, t_ripple_slot=0.47984, t_hold_ns=11.96
   decode_timing ss_cold_bcs: tck=4.0001e-05..4.6065e-05, hi=8.235e-07..1.0887, lo=-0.018641..1.0798, tl=4.001e-05..4.6097e-05, tf=4.0014e-05..4.6097e-05, p1=1.1086e-07..1.08, p2=6.947e-08..1.08, p3=5.3646e-07..1.08, slot_us=0.75802, t_fast_slot=0.062795, t_ripple_slot=0.25589, t_hold_ns=8.08
   decode_timing ff_hot_wcs: tck=4.0001e-05..4.6007e-05, hi=2.4262e-06..1.3263, lo=-0.01268..1.3191, tl=4.0026e-05..4.6077e-05, tf=4.0026e-05..4.6077e-05, p1=2.7252e-06..1.32, p2=2.0898e-06..1.32, p3=2.8287e-06..1.32, slot_us=0.75076, t_fast_slot=0.11909, t_ripple_slot=0.45431, t_hold_ns=16.98
