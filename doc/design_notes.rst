Design notes
============

The first transistor cut follows the architecture with the departures below.

Blocks
------

.. list-table::
   :header-rows: 1

   * - cell
     - departure
     - reason
   * - jt_mirror
     - The cascode bias VCASC is made here, from a 12.5 nA copy of IREF, rather than in jt_bias.
     - VCASC must track the mirror's own devices. A stack referred to VSS cannot hold both ss_cold
       and ff_hot, so VCASC is referred to VDD through a 0.15u/50u diode-connected PMOS, which
       puts both mirror drains 0.20 to 0.26 V below VDD (doc/failures/mirror_headroom.rst).
   * - jt_mirror
     - The mirror's gates sit on the IREF net itself.
     - The first cut's rhigh strap made a node that the operating point found singular (L8).
   * - jt_pulse_ff
     - The pulse "flip-flop" is one 12-device latch, transparent while CLK is low, with a
       clocked-inverter input, the clock devices next to the storage node, and a clocked keeper.
       It has no taper at its input (DR2 asks for one).
     - The first cut's transmission-gate slave gave stray pulses (doc/failures/pulse_latch_stray_pulses.rst).
       The decoder's sum gate moves only while CLK is high, so the latch acts as a flip-flop on
       CLK's falling edge; decode_timing prints the margin as t_hold_ns. While the sum gate ramps,
       the latch's clock devices cut its input stack off, so the ramp draws no crowbar current.
   * - jt_decode
     - The rate multiplier is one complex static gate, sumb = not(QB7 B7 + (Q7 + B7) x6), with
       x6 = QB6 B6 + Q6 (QB5 B5 + Q5 (... + Q1 QB0 B0)). Q7 and QB7 sit next to the output. The
       all-ones slot is a pseudo-NMOS NAND of Q6 to Q0 and a NOR with QB7. Each starved gate has
       its own starving device (L2). 71 devices, 102 in the first cut.
     - The terms are mutually exclusive, so one ladder gives the sum. The slow part settles while
       Q7 is low (DR1). The redundant term B7 x6 holds the output while Q7 and QB7 overlap at an
       edge. tests/test_decode_logic.py checks the switch-level networks for all 256 codes and
       counts (doc/failures/decode_false_frame.rst).
   * - jt_tff
     - A ratioed master-slave cell of 21 devices: cross-coupled latches whose two PMOS pull-ups
       each have a starving header on VLP, written through a data NMOS, a 16-unit starving footer
       on VLN and a clock NMOS. Reset pulls Q low; the divider resets the masters of stages 7
       and 6 through port M, stage 7's only while CLK is high (doc/failures/frame_reset_pulse.rst).
     - Fewer devices than the first cut's 28 (the divider holds half of the circuit), and no rail
       shared between gates (L2). The failures met on the way are in doc/failures/tff_ratioed_latch.rst.
   * - jt_bias
     - The Widlar output has one device a speed, selected at its drain; the slow resistor is
       exactly four times the fast one.
     - An NMOS that shorts rhigh segments leaks about 1.3 nA at ff_hot. The specification scales
       the starving current by four, so the slow ring runs about 8 % slower than a quarter of
       the fast one (doc/failures/ring_speed_ratio.rst).
   * - jt_bias
     - Nothing is gated in hold; only the ring stops.
     - The starved logic keeps its state only while its starving current flows.
   * - jt_dac
     - The filter's hold switches follow EN directly.
     - Closing them at the next TC belongs with the code register, which is not built yet.

Benches
-------

Every bench draws IREF with a 100 nA source in parallel with 1 GOhm and 1 pF.
With 10 GOhm the start-up transient stopped with "timestep too small" at 30 us,
and with 1 GOhm it ran through. The 0.8 nA that the resistor takes at the pin's
0.71 V moves only the gain.

Every whole-circuit transient starts from a supply ramp under reset
(benches/jt_dac_stimulus.inc): VDD, IREF and the inputs ramp in 1 us, RST_N
rises at 3 us and EN at 4 us, each through 10 kOhm. The filter's nodes start
from an .ic at the code's nominal level. The runs are timed in their own
slots and never paused: a short first run gives the slot, and one run from the
supply ramp goes 6 % past the third FRAME edge that this slot predicts, since
the first frame is the shortest while the bias lines settle from above. The
FRAME edges are found in the record afterwards, and a run whose FRAME is high
at 3.5 us, or that lacks the third edge or four slots after it, quits with an
error.

frame_fast, frame_slow, ripple, power and startup are command benches
(measure/bench.py). The frame benches copy their one-code deck once for each
code of the linearity set and run the six transients side by side, one core
each; power and startup run their two speeds side by side. A run that ngspice
stops with "timestep too small" (doc/failures/solver_stops_corners.rst) is run
again with the other integration method (gear after trap, trap after gear),
and after a second stop with its own method and 0.7 times the maximum step,
and the bench's log says so; a third stop fails the bench. CI runs frame_fast, ripple and power at tt and startup
at every corner. Because of their CPU time, frame_fast, ripple and power at
ss_cold and ff_hot, frame_slow at every corner and the mismatch samples of the
frame benches refuse in CI with their arithmetic and run with `make long`.

The ripple bench finds its starting level from a first run of one whole frame,
not two, because the frame average of the switched current does not depend on
the filter's state to first order.
