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

These settings are not enough on their own. In the CI run that produced the
README's figures, the operating point still failed, naming iref, in the ripple
deck at code 127, in the start-up deck's slow-mode run at tt and in the power
deck's slow-mode run, and transients stopped 2.3 us after enable at ss_cold and
41 us after it at ff_hot. The gear method with a node set on iref did not help
the operating point at ss_cold. The frame_fast transients at tt ran through. The
cause is still open: the reference node is the high-impedance end of a
low-voltage cascode loop, and the next step is to give the operating point a
defined start (a supply ramp under reset, as decode_timing does, with a bias
start-up long enough for the bias capacitors).
