Solver stops in whole-circuit runs at the corners
=================================================

The first whole-circuit runs off the typical corner (`make long`, doc/long_runs.rst)
stopped far more often than the runs at tt. Each stop is ngspice's "timestep too
small" with a step of about 1e-20 s, and every one names the node iref.

At ss_cold, five of the six frame_fast codes stopped on their first run, at 53.7,
111.7, 280.2, 301.6 and 432.6 us, about 1.8 stops a millisecond of simulated time.
Code 1 stopped again on its retry with 0.7 times the maximum step, at 351.5 us, so
the bench failed. At tt the CI run of the first circuit had no stop in six frame_fast
codes and one in the slow power run. ripple at ff_hot stopped at 6.797 us and ran
through on its retry. ripple at ss_cold ran through.

The stop of ripple at ff_hot repeats exactly when its deck is rerun, and it was used
to test remedies (schematic, 2026-12-24):

* itl4 = 50 and gmin = 1e-11 stop at the same 6.797 us. Both act only after a Newton
  failure, so the history up to the stop is unchanged and Newton fails there at
  every step down to 1e-20 s. This is not a lack of iterations.
* rshunt = 1e15 changes the history and stops at 15.8 us instead.
* At the stop the ring is half-way through a transition (n1 rising, n2 falling), iref
  moves by 15 uV a step, and no node jumps. The internal gate, source and noise nodes
  of the PSP103 devices hold ordinary values.

* xmu = 0.3, which damps the trapezoidal rule part of the way to backward Euler,
  stops earlier, at 4.4 us, and a pin capacitance of 10 pF on IREF in place of 1 pF
  stops at 23.5 us.
* The gear method ran through: ripple at ff_hot to 40 us with 10 and 8 ns maximum
  steps, and frame_fast code 127 at ss_cold to 70 us, past its stop at 53.7 us. Every
  trapezoidal run at ff_hot had stopped by 41 us.

A stop depends on the exact sequence of time steps, so a retry with another maximum
step draws again, and a small change anywhere moves every later stop. The cause is
taken to be the kit's gate-current model, as in doc/failures/simulator_tolerance.rst.
Why gear avoids it was not established: damping alone (xmu) did not help. Gear is not immune either. On the drawn core (extracted cells), frame_fast code 0 at
ss_cold run with gear stopped at 3.003 us, at the release of reset, again naming iref,
and the same deck with trap ran through to 8 us; the stop repeats exactly. Each method
therefore stops at places where the other does not. The sign-off method stays trapezoidal,
because the typical runs in CI pass with it at 35 % less CPU than gear (make cpu: 2,544
against 3,425 Newton iterations a slot). A stopped run is run again with the other method, and after a
second stop with its own method and 0.7 times the maximum step, which changes the history
and draws again (measure/bench.py). Backward Euler (gear with maxord=1) ran both gear stops
above through (ss_cold code 0 to 8 us, and the slow startup run at tt, which gear stopped
at 7.1 us, to 60 us) and moved the pulse dt of pulse_edge at tt by only 0.04 ns (-0.229
against -0.188 ns isolated, extracted core, 2026-12-25), but make cpu with it had not
reached the end of its 30 us warm-up after 11 minutes, against about 3 minutes with trap,
so it is no retry.
Gear and trap gave the same ripple at ff_hot, 0.311 LSB (doc/long_runs_earlier.rst).

Most of these stops came within a microsecond of a pause of ngspice on a FRAME edge,
which fell inside a full-strength edge. The whole-circuit decks now run one unpaused
transient each (doc/design_notes.rst), and `make long` runs every bench with trap from
the start. On the circuit of commit a48f227, frame_fast at ss_cold and ff_hot ran through
with no stop in all twelve codes (doc/long_runs_to_0f7103e.rst), and 18 short runs of the whole
circuit (doc/solver_stops.rst) had no stop in fast mode, but four in slow mode: ss_cold
code 127 at 53.0 us and all three codes at ff_hot, at 4.2, 5.1 and 27.5 us. Slow mode
still stops, so the retries stay.

The slow power run at tt stopped with trap in two CI runs in a row: at 14.6 us in the run
of 0f7103e, where its gear retry ran through in 3259 CPU s, and at 406.6 us in the run of
9bda73e, after 884 CPU s. The second stop came 28 minutes into the run, so its gear retry
would have ended last, some 15 minutes after ripple, and taken CI past its 100 minutes; that
run was stopped by its process id at 39 minutes. The power bench now starts its slow run
with gear (measure/bench.py, SLOW_POWER_METHOD), retries it with trap, and then with gear
at a smaller maximum step; the fast run keeps trap first.
