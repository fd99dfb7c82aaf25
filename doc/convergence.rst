Convergence of the sign-off figures
===================================

Each row below was simulated twice at tt, with the drawn cells extracted as
signoff/jolt_trickle.toml names them and the others from their schematics, with the sign-off
tolerances (reltol 1e-4, chgtol 1e-16) and with both four times tighter
(reltol 2.5e-05, chgtol 2.5e-17), by `make convergence` at commit 04eb59a
on 2026-12-25. A row that either run could not measure is marked so.

.. list-table::
   :header-rows: 1

   * - row
     - sign-off tolerances
     - four times tighter
     - difference
     - unit
   * - decode_fast_path
     - 0.077277
     - 0.077277
     - 0
     - slot
   * - decode_ripple_path
     - 0.323196
     - 0.323
     - -0.000196
     - slot
   * - divider_count
     - 0.0
     - 0.0
     - 0
     - counts
   * - pulse_dt_isolated
     - -0.188117
     - -0.189941
     - -0.00182
     - ns
   * - pulse_dt_merged
     - -0.232161
     - -0.235006
     - -0.00284
     - ns
   * - ring_ratio
     - 4.46911
     - 4.46926
     - 0.00015
     - 
   * - startup
     - 0.080041
     - 0.080044
     - 3e-06
     - frames
