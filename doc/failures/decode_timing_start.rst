Decode timing bench stops with "timestep too small"
===================================================

The first decode timing bench held VDD at its full value and RST_N low from the start. The operating point of the divider, the decoder and the pulse flip-flop did not converge, and neither gmin stepping, source stepping nor the transient operating point helped. The bench now ramps VDD from zero over 0.1 us with RST_N held low, so every latch starts from its reset state.

The transient then stopped with "timestep too small" near a clock edge, anywhere from 0.05 us to 194 us into the run. The node named in the message moved (VLP, then CLK when VLP was driven by an ideal source), so it only marks the first node that failed to converge. The stops came with the gear, trapezoidal and backward Euler methods, with reltol 1e-3 and 1e-4, with rshunt, gmin 1e-11, itl4 100, vntol 1e-5 and the KLU solver alike, and a 2 ns maximum step failed sooner than 1 ns.

In the first decoder the four-unit taper stage drove the pulse flip-flop's D input directly. Short runs that stopped at a fixed time ran through when that stage was made full-strength, and when the flip-flop was removed. A minimum-size full-strength inverter now follows the four-unit stage, so the flip-flop sees a full-strength driver, and the run at tt completes over the whole frame. The runs at ss_cold and ff_hot still stop (at 196 us and at the release of RST_N), so the cause is not isolated yet.
