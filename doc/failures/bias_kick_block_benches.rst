Block benches: the logic supply ramp kicked the bias lines
==========================================================

The divider and decode_timing benches power jt_bias from a supply of its own,
which the operating point settles, and ramp only the logic's supply under
reset. With the final jt_bias both benches failed at tt: the divider's state
was wrong at every sample, and Q7 sat near mid-rail for hundreds of
nanoseconds after the first clock edge.

Cause. The logic's supply ramp reaches VLP through the gate capacitance of
the 32 PMOS headers of the divider (the header's source and bulk are on the
ramping supply). This kicked VLP up, which turned the headers off, and the
line recovered only through its small diode current, over tens of
microseconds. The first clock edges came 1 us after reset, while the headers
still gave about a nanoampere. In jt_dac the bias ramps with the same supply,
so this does not happen there, and the whole-circuit runs counted correctly.

Fix. Both benches now release reset at about 39 us and start the clock at
40 us. The idle time costs little CPU. With that, `signoff sim` of both
benches at tt, ss_cold and ff_hot gave no count error, t_q7 of 27 to 32 ns,
a ripple of 224 to 240 ns, and decode paths of 0.06 to 0.12 slot (fast) and
0.24 to 0.46 slot (ripple).

What this shows about the design. A step on VDD moves the starving lines
through the logic's gate capacitance, and they recover slowly. The
specification has no supply-step row, so no bench covers this. It is noted
here for the design review.
