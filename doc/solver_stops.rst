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
The runs were made by scripts/stops.py from the uncommitted tree at 2026-12-25 09:26 UTC (on top of d4c0c0a), the uncommitted tree at 2026-12-25 09:38 UTC (on top of d4c0c0a), the uncommitted tree at 2026-12-25 09:42 UTC (on top of d4c0c0a), beside other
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
     - 0
     - 44.0
     - 0
     - 0.00
     - 697
     - 0.7049
   * - ss_cold
     - fast
     - 44 us
     - 0
     - 44.0
     - 0
     - 0.00
     - 590
     - 0.7705
   * - ff_hot
     - fast
     - 44 us
     - 0, 255
     - 48.5
     - 1
     - 20.62
     - 929
     - 0.5554
   * - tt
     - slow
     - 150 us
     - not run
     - 
     - 
     - 
     - 
     - 
   * - ss_cold
     - slow
     - 150 us
     - not run
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - slow
     - 150 us
     - not run
     - 
     - 
     - 
     - 
     - 

In all, 1 of the runs stopped in 136.5 us of simulated time (7.33 a ms), for 37 CPU minutes.
The stops came at ff_hot fast code 0 at 4.495 us.

The benches keep their retries. A run that stops is run again with the other integration
method, then with its own method and 0.7 times the maximum step, and a third stop fails the
bench.
