Solver stops at reset release and at clock edges
================================================

The kit's gate-current model makes ngspice stop with "timestep too small" at
sharp events (doc/failures/simulator_tolerance.rst). The redesign met three more
cases.

Reset release. A 10 ns RST_N edge stopped the solver at the cold corners in
decode_timing. The bench now releases reset through 10 kOhm with a 0.1 us ramp.
The whole-circuit benches release RST_N through 10 kOhm with a 10 ns edge. They
ran through at tt.

Operating point under the tight options. At the cold corners, the operating
point of decode_timing settled with the bias off. The logic was unpowered, so
it had floating nodes. The bench now sets rshunt = 1e12 (1 TOhm on every node)
and gives the bias its own supply, which is solved before the logic ramps.

Maximum step. With the first redesign of the divider, runs at a 20 ns maximum
step stopped at rising CLK edges, with or without a decoder. The message named
nodes that were not the cause (vbp, slow). The final divider ran through at
20 ns. Runs at 10 ns cost about 6 % more CPU than runs at 20 ns (make cpu:
2.82 against 3.0 s a slot). The whole-circuit benches in fast mode use 10 ns for
margin against these stops.
