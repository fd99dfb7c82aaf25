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
       and ff_hot, so VCASC is referred to VDD through a long triode device.
   * - jt_pulse_ff
     - The pulse flip-flop is a cell of its own, instantiated by jt_decode.
     - Its edges set the per-pulse error, so it is characterised with the driver and the switch
       in the pulse_edge bench.
   * - jt_decode
     - The terms of bits 6 to 0 are summed as a priority chain, x(k) = Q_k ? x(k-1) : b_k, in
       three complex gates, and Q7 enters only at the last gate. TC = NOR3(NAND4(Q0..Q3),
       NAND3(Q4..Q6), QB7).
     - The terms are mutually exclusive, so the chain gives the same sum with fewer devices. A
       Python model of this logic gives exactly c on-slots a frame for all 256 codes.
   * - jt_tff
     - Reset gates the loops (NOR in the master, NAND in the slave) instead of pulling nodes up.
     - See doc/failures/tff_reset_fight.rst.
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
0.77 V moves only the gain.

frame_fast, frame_slow and ripple are command benches (measure/bench.py). The
frame benches copy their one-code deck once for each code of the linearity set
and run the six transients side by side, one core each. Because of their CPU
time only frame_fast and ripple at the nominal typical corner run in CI; the
other corners, the mismatch samples and frame_slow need `make long`.

The ripple bench finds its starting level from a first run of one whole frame,
not two, because the frame average of the switched current does not depend on
the filter's state to first order.
