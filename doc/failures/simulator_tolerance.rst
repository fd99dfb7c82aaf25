Transients of jt_dac stop with "timestep too small"
====================================================

With ngspice's sparse solver, or with a relative tolerance of 1e-3, transients of
the whole circuit stopped with "timestep too small" at the reset release, at the
first clock edge after enable, or later. The node named in the message changed
from run to run (iref, rst_n), and neither a source capacitance on those nodes,
a lower source resistance, cshunt, rshunt, the gear method nor a 2 ns maximum
step removed the stops. A tighter charge tolerance is needed anyway, because at
the default of 10 fC the truncation-error control never limits the step on a
1 fF node and a latch can flip inside one step.

The benches run with the KLU solver, the trapezoidal method, reltol 1e-4 and
chgtol 1e-16, set once in the sign-off configuration. The price is CPU time:
about 650 time points a slot at about 3.7 Newton iterations each, so one
two-frame fast-mode transient of jt_dac takes about 40 minutes on one core. The
device or node behind the stops was not isolated.
