Convergence of the sign-off figures
===================================

Each row below was simulated twice at tt on the schematic, with the sign-off
tolerances (reltol 1e-4, chgtol 1e-16) and with both four times tighter
(reltol 2.5e-05, chgtol 2.5e-17), by `make convergence` at commit 71dd74d
on 2026-12-24. A row that either run could not measure is marked so.

.. list-table::
   :header-rows: 1

   * - row
     - sign-off tolerances
     - four times tighter
     - difference
     - unit
   * - decode_fast_path
     - 0.0773628
     - 0.0773753
     - 1.25e-05
     - slot
   * - decode_ripple_path
     - 0.323612
     - 0.323388
     - -0.000224
     - slot
   * - divider_count
     - 0.0
     - 0.0
     - 0
     - counts
   * - pulse_dt_isolated
     - -0.389611
     - -0.387447
     - 0.00216
     - ns
   * - pulse_dt_merged
     - -0.401636
     - -0.402318
     - -0.000682
     - ns
   * - ring_ratio
     - 4.42012
     - 4.42109
     - 0.00097
     - 
   * - startup
     - 0.05956
     - 0.059549
     - -1.1e-05
     - frames
