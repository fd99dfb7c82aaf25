Long runs
=========

The whole-circuit runs that CI refuses for lack of time, run outside CI by `make long`
(scripts/long.py) with the sign-off options, except that a run whose title names another
integration method uses it in place of trap. The drawn cells are simulated from their
extraction (make extracted) and the other cells from their schematics, as in CI. Each run is
one `signoff sim` of one bench at one corner, or of the typical corner with its mismatch
samples, with JT_LONG=1. This file is written by scripts/long.py from the runs' logs after
every run, and is not edited by hand. CPU is the sum of the ngspice processes of the run,
retries included. The record of the runs up to commit 4be8eec, on the circuit before the
divider's reset was mended and with the benches that paused on FRAME edges, is
doc/long_runs_earlier.rst, as this script wrote it then. The record of the runs from then
up to commit 0f7103e, before the filter's two capacitors were cut by 10 % at c4efab6, is
doc/long_runs_to_0f7103e.rst, as this script wrote it then; their logs are not in this
checkout's build/long, so the runs below are only those made since.

frame_fast at ss_cold
---------------------

Commit 6303f46, started 2026-12-26 00:58 UTC with 6 ngspice processes at once, ended 2026-12-26 01:36 UTC with exit status 0 after 37 min of wall time.

* ss_cold: 12498 CPU s; err_lsb 0.032306, step_err_lsb 0.0036379, gain_err_pct 33.627, stray_pulses 0, slot_count_errors 0
  code 0: 0.0005 mV, 0.0001 nA, on-current 0.0000 nA, R_L 5.3237 MOhm, frame 197.46 us, 0 on-slots, 0 stray pulses, worst dt 0.000 ns, mean dt 0.000 ns
  code 128: 267.1943 mV, 50.1896 nA, on-current 100.3792 nA, R_L 5.3237 MOhm, frame 197.45 us, 128 on-slots, 0 stray pulses, worst dt 0.422 ns, mean dt -0.420 ns
  code 255: 532.4198 mV, 100.0094 nA, on-current 100.4016 nA, R_L 5.3237 MOhm, frame 197.47 us, 255 on-slots, 0 stray pulses, worst dt 0.535 ns, mean dt -0.535 ns

frame_fast at ff_hot
--------------------

Not started.

ripple at ss_cold
-----------------

Commit 733f7bd, started 2026-12-25 21:32 UTC with 1 ngspice processes at once, ended 2026-12-25 22:22 UTC with exit status 0 after 51 min of wall time.

* ss_cold: 3037 CPU s; pp_lsb 0.098534

ripple at ff_hot
----------------

Commit 733f7bd, started 2026-12-25 21:32 UTC with 1 ngspice processes at once, ended 2026-12-25 22:26 UTC with exit status 0 after 54 min of wall time.

* ff_hot: 3237 CPU s; pp_lsb 0.3033

frame_fast at tt, mismatch samples 1 to 5
-----------------------------------------

Not started.

frame_slow at tt
----------------

Not started.

frame_slow at ss_cold
---------------------

Not started.

frame_slow at ff_hot
--------------------

Not started.

frame_slow at tt, mismatch samples 1 to 5
-----------------------------------------

Not started.
