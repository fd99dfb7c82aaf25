Latch flips under the default charge tolerance
==============================================

In the first pulse-edge testbench the slave latch of jt_pulse_ff changed state while its
clock was high, at the moment the master node switched. The pulse charge came out 300 ns
short or long, and the direction changed with the integration method and the maximum
step.

The cause is the default ``chgtol`` of 1e-14 C. Every node of a minimum-size gate holds
about 1 fC, so the truncation-error check never limited the step, and Newton settled the
bistable slave in its other state within one 1 ns step. With a maximum step of 0.1 ns the
latch held.

The testbench now sets ``.option method=gear reltol=1e-4 chgtol=1e-16``. The results agree
within 0.03 ns with a run at a fixed 0.1 ns step, at a seventh of its CPU time. Without
the smaller ``chgtol`` a 0.2 ns maximum step still left a 1 ns error in the pulse charge.
Every testbench that holds the starved or full-strength latches needs the same option.
