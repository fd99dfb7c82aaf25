The full-scale step missed 3 ms at ss_cold
==========================================

The first model bench gave a fast-mode settling time of 3.061 ms at ss_cold, against the
specification's 3 ms, with 2.055 ms at tt (signoff sim of the model bench on the working
tree of 2026-12-25, before this fix). The figure is the time from a code write just after
FRAME (a frame and a slot of load latency, 0.198 ms) until VOUT stays within 0.5 LSB of
code 255's steady state.

The cause is the capacitance of the rhigh segments themselves. The filter bench's AC
response near the slower pole gives the second section about 9.6 pF at VOUT where the
schematic holds 7.5 pF and the comparator 0.1 pF, and R2 looks about 23 % longer than its
DC value. The slower pole sat at 0.426 ms at ss_cold, so the plan's 2.6 ms budget did not
hold. A transient of the load and filter alone, a 99.6 nA step at ss_cold, settled to
0.5 LSB in 2.787 ms, which with the latency is 2.985 ms and leaves no margin. The lumped
two-section model is 76 us slower than that transient, because it gives the slower pole a
larger share of the step than the spread capacitance does.

C1 and C2 were cut by 10 % (33.75 pF and 6.75 pF). The slower pole moved to 0.390 ms,
the transient of the load and filter settles in 2.550 ms, and the model bench gives
2.815 ms at ss_cold, 1.897 ms at tt and 1.210 ms at ff_hot. The model's ripple at code 127
rose to 0.155 LSB at tt and 0.247 LSB at ff_hot.
