Solver stops of the whole circuit
=================================

The whole-circuit benches (frame_fast, frame_slow, ripple, power) simulate jt_dac with the
drawn cells taken from their extraction and the other cells from their schematics. Each
bench first runs a short transient that gives the corner's slot from the last CLK periods,
then resets the circuit and runs one transient from the supply ramp to a stop time set from
that slot, and finds the FRAME edges afterwards. ngspice is never paused inside a run.

The table counts the runs that ngspice stopped with "timestep too small" in short runs of
the same circuit (benches/stops.sp, no retry) from the supply ramp to the time given, with
reset released at 3 us and EN raised at 4 us, on one thread with the sign-off options
(trapezoidal method, reltol 1e-4, chgtol 1e-16). A stopped run counts up to its stop.
The runs were made by scripts/stops.py from commit 4c448e4 on 2026-12-25, commit 938b096 on 2026-12-25, commit a48f227 on 2026-12-25, beside other
simulations, so the CPU times are loaded figures.

.. list-table::
   :header-rows: 1

   * - corner
     - speed
     - each run
     - codes
     - simulated (us)
     - stops
     - stops a ms
     - CPU (s)
     - slot at the end (us)
   * - tt
     - fast
     - 44 us
     - 0, 127, 255
     - 132.0
     - 0
     - 0.00
     - 803
     - 0.7053
   * - ss_cold
     - fast
     - 44 us
     - 0, 127, 255
     - 132.0
     - 0
     - 0.00
     - 703
     - 0.7713
   * - ff_hot
     - fast
     - 44 us
     - 0, 127, 255
     - 132.0
     - 0
     - 0.00
     - 948
     - 0.5556
   * - tt
     - slow
     - 150 us
     - 0, 127, 255
     - 450.0
     - 0
     - 0.00
     - 706
     - 3.1474
   * - ss_cold
     - slow
     - 150 us
     - 0, 127, 255
     - 353.0
     - 1
     - 2.83
     - 485
     - 3.3583
   * - ff_hot
     - slow
     - 150 us
     - 0, 127, 255
     - 36.8
     - 3
     - 81.52
     - 102
     - 

In all, 4 of the runs stopped in 1235.8 us of simulated time (3.24 a ms), for 62 CPU minutes.
The stops came at ss_cold slow code 127 at 52.981 us; ff_hot slow code 0 at 4.193 us; ff_hot slow code 127 at 27.527 us; ff_hot slow code 255 at 5.082 us.

The benches keep their retries. A run that stops is run again with the other integration
method, then with its own method and 0.7 times the maximum step, and a third stop fails the
bench.
