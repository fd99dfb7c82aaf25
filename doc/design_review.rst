Design review
=============

The plan was read against the specification before any circuit was drawn, by
reviewers who had only the requirements and the plan. The faults they could
show with a worked case are listed below with the fix now in the design and the
bench or test that covers each. The review was done by reading and arithmetic;
the coverage column names the simulation that later exercises the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A decoder whose product chain starts at Q7 needs about twelve gate delays for A0, 0.6 slot,
       so bits 0 and 1 fall into the slot of bit 7. Codes 254 and 255 then give the same 252 slots
       and code 128 is off by 1.5 LSB.
     - fatal
     - The slow-bit products are formed while Q7 is low and Q7 enters only the last gate of each term
       and of TC. Budgets of 0.3 slot (rising CLK to the pulse flip-flop's input) and 1.2 slots
       (ripple plus products).
     - decode_timing bench; rows function_tt and function
   * - DR2
     - A retiming flip-flop with a starved output stage gives a per-pulse width error of 7.5 to 9.7 ns
       (one sigma) under mismatch, about 1.5 LSB of INL at code 128.
     - serious
     - Both pulse edges come from one full-strength storage element on the sharpened clock. The per-pulse
       error dt is budgeted at 1.5 ns at every corner. As built, the element is one latch that is
       transparent while CLK is low (jt_pulse_ff), and it has no taper at its input. It acts as a
       flip-flop on CLK's falling edge only because the decoder's sum gate moves only while CLK is high
       (decode_timing prints this hold margin as t_hold_ns). The latch's input stack is cut off by its
       clock devices while the sum gate ramps, so the ramp makes neither crowbar current nor a slow
       edge on the output. This departs from the plan, and it is listed here for the next review.
     - pulse_edge bench; rows linearity_fast_mismatch, linearity_slow_mismatch, model_agreement
   * - DR3
     - Full-strength gates on starved ramps draw 165 to 330 nA of crowbar current, and register flops
       clocked every slot another 100 to 144 nA, so slow-mode power reaches 0.7 uW.
     - serious
     - Starved tapers in front of every full-strength stage, crowbar budgeted as independent of speed,
       no register flip-flop clocked more than twice a frame.
     - power bench; rows power_fast and power_slow
   * - DR4
     - Multiplying the Widlar resistor by four alone divides its current by only 2.8 to 3.1, so the
       slow ring runs at 410 to 450 kHz.
     - minor
     - Slow mode divides the Widlar's input current by four as well, which leaves the log term unchanged.
     - ring bench (fast-to-slow ratio at each corner); row power_slow
   * - DR5
     - A bench of 2.2 frames cannot hold the second whole frame if the ring starts late, a start with EN
       high leaves the latches at mid-rail, and a ripple run started at the nominal level adds 1.1 to
       1.4 LSB.
     - serious
     - Reset and enable are released with real edges, frames are found from FRAME edges, each run lasts
       two whole frames and six slots of its own corner's slot, and the measurement fails without a
       third FRAME edge. The ripple run starts from its first run's frame average.
     - frame_fast, frame_slow, ripple and startup benches; tests of the frame measurement with a missing
       FRAME edge
   * - DR6
     - About 580 devices at 100 to 200 time steps a slot make 3.8 to 7.6 minutes a transient, so the
       CI run of about 108 transients needs 51 to 100 minutes on 8 cores.
     - serious
     - The code register is left out of every bench but power, the device count is held near 450, and
       the CPU time of one transient is measured and projected.
     - CPU figures in the README
   * - DR7
     - A toggle request in the code register loses both writes when two arrive while one is pending.
     - serious
     - A pending flag with a BUSY output, sampled at FRAME and loaded half a slot later at LOAD.
     - the logic bench (row logic_bench: writes at every phase of the terminal slot, two writes in
       a frame, a write during hold) and the planted fault code_reg_toggle_request; the transistor
       run of a write from 0111 1111 to 1000 0000 is not made yet (pending list)
   * - DR8
     - Opening one hold switch mixes C1 and C2 through R2, so the held level moves by up to 0.96 LSB.
     - minor
     - A second hold switch between R2 and C2, opened with the first, so C2 alone holds the level.
     - the hold bench at tt and ff_hot (row hold_drift: VOUT from four slots after EN falls to the
       end of a 5 ms hold, with both switches open)

A second reading of the plan raised four more cases. They are tracked as rows
of the pending list until a bench shows each one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR9
     - Divider activity kicks a shared starving line, so slots of one phase modulo 4 are longer than
       the others. A 0.5 % difference gives 0.64 LSB of DNL at the 63 to 64 step, which no bench at
       codes 1, 127, 128 and 255 sees.
     - serious
     - The ring has its own starving lines, separate mirror legs from the logic's. The model is to sum
       the measured lengths of all 256 slots for each code.
     - the model bench takes the fast slots' lengths by count modulo 8 from its code-128 run
       (rows inl_fast and dnl_fast); the lengths of all 256 slots are not taken yet (pending list)
   * - DR10
     - EN falling inside the TC slot can cut a clock phase short, so LOAD becomes a runt pulse or rises
       with FRAME, and the code register can load a mixed code.
     - serious
     - jt_code_reg takes EN's fall at the next LOAD (RUN to the ring, CONNECT to the hold switches).
       An enable shorter than its first frame is not retimed.
     - the logic bench (EN's fall and rise around LOAD); jt_dac's transistor benches still drive the
       ring and filter from EN (pending list)
   * - DR11
     - If hold removes the reference branch, the starved logic loses its current and its state can
       drift to mid-rail at 70 C.
     - serious
     - The bias and the logic's starving current stay on in hold; only the ring stops.
     - the hold bench at tt and ff_hot (rows hold_state_errors: divider outputs, FRAME and LOAD
       that cross half supply in a 5 ms hold; hold_supply: the current that this costs)
   * - DR12
     - The held level has an error budget but no time limit. With 100 fA of leakage at 70 C, C2 loses
       0.15 LSB in 18 ms.
     - serious
     - The datasheet allows holds of up to 5 ms, and the hold bench holds that long at ff_hot and
       tt. Longer holds and the length of a refresh are not simulated (datasheet, Hold).
     - the hold bench (row hold_drift at ff_hot)

Review of the first landing
---------------------------

The first circuit was reviewed after it landed. The findings L1 to L8 are
answered as follows. A figure named here comes from the run that the last
column names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - L1
     - A two-frame fast transient of jt_dac cost about 42 CPU minutes (4.8 s a slot, 444 MOS), so
       about 100 transients of the locked rows need some 85 core-hours.
     - fatal
     - Device count cut to 336 MOS: a ratioed 21-device jt_tff, one complex sum gate in jt_decode, a
       12-device pulse latch, a smaller bias. Solver options tried and measured (README, CPU table).
       The slot still costs 2.8 CPU s against the 1.6 s target, after three recorded attempts
       (device count, solver options, the ring's sharpener). Points a slot are set by the ring, the
       first divider stage, the decoder and the pulse latch: without its six slowest divider stages (126 MOS)
       they fall by only 2 %, so a slot costs MOS count times about 2,500 Newton iterations, and
       1.6 s needs about 200 MOS. The target stays missed, and CI runs the corners that fit.
     - ``make cpu``; CPU table in the README
   * - L2
     - Shared starved rails in jt_tff and jt_decode droop with each toggle, and a lone jt_tff
       stopped at its first clock edge.
     - serious
     - A starving device per gate: each latch side of jt_tff has its own header, and each starved gate
       of jt_decode (sum gate, all-ones NAND, TC NOR) has its own device. No rail is shared, so there
       is no droop to print.
     - divider bench (count_errors, t_q7_ns) and decode_timing at the corners
   * - L3
     - Figures were not shown to hold with tighter solver tolerances.
     - serious
     - ``make convergence`` reruns sign-off figures with reltol and chgtol four times tighter and
       writes doc/convergence.rst. It has been run on the block benches and startup; the frame,
       ripple and power benches would cost about 14 CPU hours more and are listed as not run.
     - doc/convergence.rst; the pending list for the whole-circuit figures
   * - L4
     - Stray pulses of 1.42 slots from the pulse flip-flop's slave gave code 128 +0.42 LSB and code 127
       +7.1 LSB.
     - fatal
     - jt_pulse_ff is a latch with a clocked-inverter input and a clocked keeper, so nothing reaches
       its storage node while it is opaque (doc/failures/pulse_latch_stray_pulses.rst).
     - frame_fast's stray_pulses and slot_count_errors, held to zero by the rows stray_pulses_fast and
       on_slots_fast
   * - L5
     - CI never reached the corners.
     - serious
     - CI runs startup and the block benches at all three corners, and frame_fast, ripple and power at
       tt. At 3.23 CPU s a slot (make cpu at d739dc6) a frame_fast process is about 33 CPU minutes, so
       frame_fast at ss_cold and ff_hot would add about 400 CPU minutes and take CI past its 100
       minutes; those runs, frame_slow and the mismatch samples refuse with their arithmetic.
       ``make long`` runs them outside CI and keeps doc/long_runs.rst, failures included. A run that
       ngspice stops is run again with the other integration method.
     - CI's log; doc/long_runs.rst
   * - L6
     - Bench windows fixed in time broke where the ring is slow.
     - moderate
     - The ring bench counts its windows in its own periods. The whole-circuit benches take the slot
       from the CLK edges of a first short run and run once past the third FRAME edge (S4). startup
       runs once to 64 clock periods of the slowest sign-off corner with 15 % to spare, and again to
       2.1 typical frames where the ring has not given 64 rising edges by then.
     - ring, frame_fast, frame_slow, ripple, power and startup benches; doc/crossings.rst
   * - L7
     - decode_timing cost ten CPU minutes at tt and stopped at ss_cold.
     - moderate
     - Shortened to nine clocks with three decoders, the bias on its own supply and rshunt for the
       operating point.
     - decode_timing's CPU time in the README
   * - L8
     - The mirror's gate tie through rhigh added a singular node, and operating points failed.
     - minor
     - The mirror's gates are on the IREF net, and every whole-circuit transient starts from a supply
       ramp under reset, with the filter nodes set by .ic.
     - startup and power benches

Found while drawing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - D1
     - The drawn ring ran at 0.667 MHz in fast mode at tt against 1.248 MHz on the schematic, because
       each node carried 2.1 to 3.7 fF of wiring beside its 2.23 fF timing capacitor. The frame would
       have stretched by 1.9, and ripple with it (doc/failures/ring_wiring_load.rst).
     - serious
     - Each ring stage mirrors two units of the starving current; 1.424 MHz on the extracted ring.
     - rows ring_frequency_alone (signoff/jt_ring.toml) and ring_ratio, ripple, startup on the extracted core
   * - D2
     - Magic extracts every finger of a device as a MOS of its own: the drawn ring held 78 MOS against
       32 in its schematic, about 14 % more devices for every whole-circuit transient.
     - minor
     - The benches simulate the extraction with parallel fingers merged into one device named as in the
       schematic (scripts/merge_fingers.py); make cpu on it gives the schematic's points a slot.
     - make cpu; tests/test_merge_fingers.py

Review of the drawn core
------------------------

The drawn core was reviewed after it landed. The findings S1 to S6 are answered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - S1
     - In reset the ring holds CLK low, so stage 7's master is writing while xr7 holds m7 low. Both
       master nodes sat low, the slave's write node floated near 0 V, and the release shared its charge
       into QB7: FRAME and LOAD pulsed to 1.20 and 1.17 V at tt, and at ss_cold the divider left reset
       at all ones (doc/failures/frame_reset_pulse.rst).
     - serious
     - xr7 is in series with a device gated by CLK, so the master is reset only while it is opaque.
       The same charge sharing at every running CLK fall is measured and held by a row.
     - startup rows startup_reset_state and startup_release_peak at every corner; fault
       divider_reset_fight; divider rows divider_count and divider_fall_dip
   * - S2
     - The benches took a FRAME already high at 3.5 us as the first frame edge, and the divider bench
       released reset on a bias settled on its own supply, so no row could fail on S1.
     - serious
     - WATCH_FROM's first edge and the decks' branches for it are gone, so a FRAME high at 3.5 us fails
       the bench. The divider bench's bias shares the divider's supply ramp, and reset is released 2 us
       after it.
     - tests/test_frames.py; divider bench
   * - S3
     - The README, signoff/pending and doc/failures/ quoted figures that their records do not hold, and
       ``make typical`` ended with an error after a working run because it also ran mismatch samples.
     - moderate
     - The documents were brought in line with their records. ``make typical`` runs without samples
       and prints each code's progress every three minutes.
     - README; doc/long_runs.rst; ``make typical``
   * - S4
     - Every frame, ripple and power deck paused ngspice on FRAME's edges and resumed, and at ff_hot
       the ripple deck stopped with "timestep too small" within 0.9 us of the pause on FRAME's fall in
       14 of 16 variants, while one unpaused run of the same circuit ran 710 us at ff_hot.
     - serious
     - The whole-circuit decks never pause. A 30 us first run (150 us in slow mode) gives the slot,
       and one run from the supply ramp goes to a stop time set from it with 6 % to spare; the frames
       are found afterwards, and a missing edge fails the bench. startup runs once to 64 clock periods
       of the slowest sign-off corner. In 18 short unpaused runs no fast-mode run stopped, but four
       slow-mode runs did (ss_cold once, ff_hot three times), and startup stopped in slow mode at
       ss_cold and ff_hot, so the retries stay. frame_fast at ss_cold and ff_hot ran through with no
       stop in ``make long``.
     - doc/solver_stops.rst; frame_fast at ss_cold and ff_hot in doc/long_runs_to_0f7103e.rst
   * - S5
     - frame_fast at tt, mismatch sample 2, timed its pulses 1.66 to 1.74 ns short on average against
       the 1.5 ns per-pulse budget of DR2, and no row judged the pulse edge under mismatch.
     - minor
     - None needed in the circuit. The budget bounds the charge error, and the audit times the current
       at half its level, which it reaches about 2.5 ns after the switch closes while the switch
       charges its cascode's source; that charge returns as a tail after the switch opens. Over five
       fixed-seed samples at tt the charge error stays within -0.17 to +0.27 ns, while the
       half-current width moves from -3.1 to +0.5 ns with the cascode's threshold.
     - rows pulse_dt_isolated_mismatch and pulse_dt_merged_mismatch (pulse_edge, five samples at tt)
   * - S6
     - At fs, 1.08 V, 70 C with wcs passives the slow ring started near 18 times its final frequency
       and still lengthened its period by 0.1 % a period at its 40th, so the ring bench's slow window
       was void.
     - moderate
     - VRN starts at VDD and settles with its line capacitance (about 0.8 pF with the gates on it)
       times n UT over the 3.6 nA of slow mode, a time constant of 9.6 us there. Its capacitor is now
       8 um square in place of 15 um, and the slow ring settles 21 to 34 us after enable at the three
       corners and every crossing, with unchanged final periods.
     - ring bench at the three corners; the crossing fs_lv_hot_wcs in ``make crossings``
