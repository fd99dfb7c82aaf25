Long runs
=========

The whole-circuit runs that CI refuses for lack of time, run outside CI by `make long`
(scripts/long.py), on the schematic with the sign-off options. Each run is one `signoff sim`
of one bench at one corner, or of the typical corner with its mismatch samples, with
JT_LONG=1. This file is written by scripts/long.py from the runs' logs after every run; it
is not edited by hand. CPU is the sum of the ngspice processes of the run, retries included.

ripple at ss_cold
-----------------

Commit ec065cd, started 2026-12-24 20:32 UTC with 1 ngspice processes at once, ended 2026-12-24 21:13 UTC with exit status 0 after 41 min of wall time.

* ss_cold: 2394 CPU s; pp_lsb 0.10822

ripple at ff_hot
----------------

Commit ec065cd, started 2026-12-24 20:32 UTC with 1 ngspice processes at once, ended 2026-12-24 21:16 UTC with exit status 0 after 44 min of wall time.

* ff_hot: 2552 CPU s; pp_lsb 0.31051
  failure or retry: # code 127: the solver gave up at 6.797 us (see run/stopped.log); run again with the maximum step times 0.7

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

frame_fast at ff_hot
--------------------

Not started.

frame_slow at tt
----------------

Not started.

frame_fast at tt with 5 mismatch samples
----------------------------------------

Not started.

frame_slow at ss_cold
---------------------

Not started.

frame_slow at ff_hot
--------------------

Not started.

frame_slow at tt with 5 mismatch samples
----------------------------------------

Not started.
