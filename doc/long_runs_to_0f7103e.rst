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
doc/long_runs_earlier.rst, as this script wrote it then.

frame_fast at ss_cold
---------------------

Commit 0e648b2, started 2026-12-25 11:28 UTC with 6 ngspice processes at once, ended 2026-12-25 12:11 UTC with exit status 0 after 44 min of wall time.

* ss_cold: 12405 CPU s; err_lsb 0.034508, step_err_lsb 0.0063945, gain_err_pct 33.627, stray_pulses 0, slot_count_errors 0
  code 0: 0.0005 mV, 0.0001 nA, on-current 0.0000 nA, R_L 5.3237 MOhm, frame 197.47 us, 0 on-slots, 0 stray pulses, worst dt 0.000 ns, mean dt 0.000 ns
  code 128: 267.1958 mV, 50.1899 nA, on-current 100.3798 nA, R_L 5.3237 MOhm, frame 197.47 us, 128 on-slots, 0 stray pulses, worst dt 0.422 ns, mean dt -0.419 ns
  code 255: 532.4206 mV, 100.0095 nA, on-current 100.4017 nA, R_L 5.3237 MOhm, frame 197.47 us, 255 on-slots, 0 stray pulses, worst dt 0.534 ns, mean dt -0.534 ns

frame_fast at ff_hot
--------------------

Commit a48f227, started 2026-12-25 12:11 UTC with 6 ngspice processes at once, ended 2026-12-25 13:13 UTC with exit status 0 after 61 min of wall time.

* ff_hot: 13878 CPU s; err_lsb 0.022374, step_err_lsb 0.0013628, gain_err_pct -31.789, stray_pulses 0, slot_count_errors 0
  code 0: 0.0038 mV, 0.0014 nA, on-current 0.0000 nA, R_L 2.7201 MOhm, frame 142.23 us, 0 on-slots, 0 stray pulses, worst dt 0.000 ns, mean dt 0.000 ns
  code 128: 136.4010 mV, 50.1456 nA, on-current 100.2913 nA, R_L 2.7201 MOhm, frame 142.25 us, 128 on-slots, 0 stray pulses, worst dt 0.986 ns, mean dt -0.983 ns
  code 255: 271.7801 mV, 99.9156 nA, on-current 100.3075 nA, R_L 2.7201 MOhm, frame 142.24 us, 255 on-slots, 0 stray pulses, worst dt 2.250 ns, mean dt -0.650 ns

ripple at ss_cold
-----------------

Commit 0f7103e, started 2026-12-25 14:43 UTC with 1 ngspice processes at once, ended 2026-12-25 15:35 UTC with exit status 0 after 51 min of wall time.

* ss_cold: 3022 CPU s; pp_lsb 0.079373

ripple at ff_hot
----------------

Commit 0f7103e, started 2026-12-25 14:43 UTC with 1 ngspice processes at once, ended 2026-12-25 15:38 UTC with exit status 0 after 54 min of wall time.

* ff_hot: 3210 CPU s; pp_lsb 0.2495

frame_fast at tt, mismatch samples 1 to 5
-----------------------------------------

Commit 4c448e4, started 2026-12-25 13:13 UTC with 4 ngspice processes at once, did not finish (stopped, or still running when this file was written).

* tt: 0 CPU s; no figures
  failure or retry: bench failed: the nominal run is left out of this run of mismatch samples (JT_SAMPLES_ONLY=1)
* tt_sample_1: 0 CPU s; no figures
* tt_sample_2: 0 CPU s; no figures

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
