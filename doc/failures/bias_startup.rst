Bias lines took longer than a frame to start
============================================

In the first circuit, the ring's bias lines had 1 pF and 4 pF capacitors to
their own rails. From a supply ramp, the ring lines took about 70 us to settle,
and the logic lines took more than 200 us. The first circuit's whole-circuit
benches started from an operating point and never saw this. A run from a supply
ramp under reset (the rule of the first landing's review, L8) showed that the
ring did not start within the bench's window.

A second cause was the R_T chain. One chain was tapped for fast mode, and its
idle upper segments (20 MOhm with the rhigh capacitance) left a 5 us tail on I_T.

Fix. The line capacitors are now 340 fF on the ring lines and 600 fF on the
logic lines, and they go to the far rail. The lines therefore start fully on and
settle from above. Each speed has its own R_T chain of identical 1400 um
segments, so the ratio of four holds and the tail is gone. In the ring bench
(redesign runs, EN 1 us after the supply ramp, bias included), the ring started
12 to 17 us after EN in fast mode and 26 to 42 us after it in slow mode, over
the corners. In jt_dac at tt (make cpu), the first CLK edge comes 0.11 us after
EN. The price is that supply noise now reaches the lines' gate-source voltage.
The specification has no supply-noise row.

The first slots after EN are shorter than the settled slot, because the lines
settle from above. The whole-circuit benches therefore time their slot from
CLK edges 10 to 26, or from whole frames, and average over the second frame.
