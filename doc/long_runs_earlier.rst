Long runs
=========

The whole-circuit runs that CI refuses for lack of time, run outside CI by `make long`
(scripts/long.py), on the schematic with the sign-off options, except that a run whose title
names another integration method uses it in place of trap. Each run is one `signoff sim` of
one bench at one corner, or of the typical corner with its mismatch samples, with JT_LONG=1.
This file is written by scripts/long.py from the runs' logs after every run, and is not
edited by hand. CPU is the sum of the ngspice processes of the run, retries included.

ripple at ss_cold
-----------------

Commit ec065cd, started 2026-12-24 20:32 UTC with 1 ngspice processes at once, ended 2026-12-24 21:13 UTC with exit status 0 after 41 min of wall time.

* ss_cold: 2394 CPU s; pp_lsb 0.10822

ripple at ff_hot
----------------

Commit ec065cd, started 2026-12-24 20:32 UTC with 1 ngspice processes at once, ended 2026-12-24 21:16 UTC with exit status 0 after 44 min of wall time.

* ff_hot: 2552 CPU s; pp_lsb 0.31051
  failure or retry: # code 127: the solver gave up at 6.797 us (see run/stopped.log); run again with the maximum step times 0.7

ripple at ff_hot, integration method gear
-----------------------------------------

Commit 1a32b52, started 2026-12-24 22:06 UTC with 1 ngspice processes at once, ended 2026-12-24 23:04 UTC with exit status 0 after 59 min of wall time.

* ff_hot: 3471 CPU s; pp_lsb 0.31111

frame_fast at ss_cold
---------------------

Commit ec065cd, started 2026-12-24 20:32 UTC with 4 ngspice processes at once, ended 2026-12-24 21:36 UTC with exit status 1 after 64 min of wall time.

* ss_cold: 12194 CPU s; no figures
  failure or retry: # code 127: the solver gave up at 53.748 us (see c127/stopped.log); run again with the maximum step times 0.7
  failure or retry: # code 1: the solver gave up at 111.687 us (see c1/stopped.log); run again with the maximum step times 0.7
  failure or retry: # code 128: the solver gave up at 301.579 us (see c128/stopped.log); run again with the maximum step times 0.7
  failure or retry: # code 255: the solver gave up at 280.185 us (see c255/stopped.log); run again with the maximum step times 0.7
  failure or retry: # code 254: the solver gave up at 432.630 us (see c254/stopped.log); run again with the maximum step times 0.7
  failure or retry: bench failed: code 1: doAnalyses: TRAN:  Timestep too small; time = 0.000351468, timestep = 8.75e-21: trouble with node "iref"
  the bench gave no figures; the codes that finished, measured from their records by
  scripts/long.py with the bench's own measurement code:
  code 0: no figures (2 FRAME rising edges; frame 2 needs 3)
  code 127: no figures (2 FRAME rising edges; frame 2 needs 3)
  code 128: no figures (2 FRAME rising edges; frame 2 needs 3)
  code 254: no figures (2 FRAME rising edges; frame 2 needs 3)
  code 255: no figures (2 FRAME rising edges; frame 2 needs 3)

frame_fast at ff_hot
--------------------

Commit ec065cd with uncommitted changes under ip, benches or measure, started 2026-12-24 21:36 UTC with 6 ngspice processes at once, did not finish (stopped, or still running when this file was written).

* ff_hot: 850 CPU s; no figures
  failure or retry: # code 254: the solver gave up at 14.663 us (see c254/stopped.log); run again with the maximum step times 0.7
  failure or retry: # code 128: the solver gave up at 17.649 us (see c128/stopped.log); run again with the maximum step times 0.7
  failure or retry: # code 0: the solver gave up at 20.714 us (see c0/stopped.log); run again with the maximum step times 0.7
  failure or retry: # code 1: the solver gave up at 25.035 us (see c1/stopped.log); run again with the maximum step times 0.7
  failure or retry: # code 255: the solver gave up at 38.713 us (see c255/stopped.log); run again with the maximum step times 0.7
  failure or retry: # code 127: the solver gave up at 40.499 us (see c127/stopped.log); run again with the maximum step times 0.7
  the bench gave no figures; the codes that finished, measured from their records by
  scripts/long.py with the bench's own measurement code:
  code 0: did not finish
  code 1: did not finish
  code 127: did not finish
  code 128: did not finish
  code 254: did not finish
  code 255: did not finish

frame_fast at tt, mismatch samples 1 to 2
-----------------------------------------

Commit 71dd74d with uncommitted changes under ip, benches or measure, started 2026-12-24 22:05 UTC with 6 ngspice processes at once, ended 2026-12-24 23:15 UTC with exit status 1 after 70 min of wall time.

* tt: 0 CPU s; no figures
  failure or retry: bench failed: the nominal run is left out of this run of mismatch samples (JT_SAMPLES_ONLY=1)
* tt_sample_1: 10447 CPU s; no figures
  failure or retry: # code 128: the solver gave up at 135.684 us (see c128/stopped.log); run again with the maximum step times 0.7
  failure or retry: # code 254: the solver gave up at 173.442 us (see c254/stopped.log); run again with the maximum step times 0.7
  failure or retry: bench failed: code 254: doAnalyses: TRAN:  Timestep too small; time = 9.55324e-05, timestep = 8.75e-21: trouble with node "iref"
  the bench gave no figures; the codes that finished, measured from their records by
  scripts/long.py with the bench's own measurement code:
  code 0 finished: 0.0005 mV, frame 155.82 us, 0 on-slots, 0 stray pulses
  code 1 finished: 1.5782 mV, frame 155.82 us, 1 on-slots, 0 stray pulses, on-current 100.8120 nA, mean dt -0.917 ns
  code 127 finished: 200.4356 mV, frame 155.82 us, 127 on-slots, 0 stray pulses, on-current 100.8146 nA, mean dt 1.052 ns
  code 128 finished: 202.0320 mV, frame 155.82 us, 128 on-slots, 0 stray pulses, on-current 100.8237 nA, mean dt 1.055 ns
  code 255 finished: 402.4236 mV, frame 155.82 us, 255 on-slots, 0 stray pulses, on-current 100.8082 nA, mean dt 1.022 ns
* tt_sample_2: 9948 CPU s; err_lsb 0.14651, step_err_lsb 0.0038635, gain_err_pct 0.88336, stray_pulses 1, slot_count_errors 0
  code 0: 0.0004 mV, 0.0001 nA, on-current 0.0000 nA, R_L 4.0149 MOhm, frame 187.20 us, 0 on-slots, 0 stray pulses, worst dt 0.000 ns, mean dt 0.000 ns
  code 128: 201.5423 mV, 50.1986 nA, on-current 100.3972 nA, R_L 4.0149 MOhm, frame 187.19 us, 128 on-slots, 0 stray pulses, worst dt 1.662 ns, mean dt -1.659 ns
  code 255: 401.9576 mV, 100.1164 nA, on-current 100.5091 nA, R_L 4.0149 MOhm, frame 187.17 us, 255 on-slots, 0 stray pulses, worst dt 1.737 ns, mean dt -1.737 ns

frame_fast at ss_cold, integration method gear
----------------------------------------------

Commit 35b4f68, started 2026-12-25 03:54 UTC with 6 ngspice processes at once, ended 2026-12-25 04:15 UTC with exit status 1 after 21 min of wall time.

* ss_cold: 6435 CPU s; no figures
  failure or retry: # code 0: the solver gave up at 3.003 us (see c0/stopped.log); run again with .options method=trap
  failure or retry: bench failed: code 0: Error; code 1: Error; code 255: Error; code 254: Error; code 128: Error; code 127: Error
  the bench gave no figures; the codes that finished, measured from their records by
  scripts/long.py with the bench's own measurement code:
  code 0: did not finish
  code 1: did not finish
  code 127: did not finish
  code 128: did not finish
  code 254: did not finish
  code 255: did not finish

frame_fast at ff_hot, integration method gear
---------------------------------------------

Commit 35b4f68, started 2026-12-25 04:15 UTC with 6 ngspice processes at once, did not finish (stopped, or still running when this file was written).

* ff_hot: 0 CPU s; no figures

frame_slow at tt
----------------

Not started.

frame_fast at tt, mismatch samples 1 to 5
-----------------------------------------

Not started.

frame_slow at ss_cold, integration method gear
----------------------------------------------

Not started.

frame_slow at ff_hot, integration method gear
---------------------------------------------

Not started.

frame_slow at tt, mismatch samples 1 to 5
-----------------------------------------

Not started.
