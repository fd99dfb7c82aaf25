Ring speed ratio above four with exact current scaling
======================================================

With the Widlar resistor stretched by exactly four and its input copy divided by four, the
starving currents fell by 3.9 to 4.1, yet the ring's slow period came out 4.25 to 4.37 times
the fast one at tt. A starved stage does not switch at a fixed input voltage. Its output moves
only once the core device on the opposite side can no longer carry the starving current, and
at a quarter of the current that point lies about n U_T ln 4 (45 mV) further along the input
ramp on each edge. The slow period therefore gains about 8 %, nearly the same at every corner.

A resistor ratio of 3.5 (seven equal rhigh segments against two) brought the ring ratio to
3.89 to 3.99 over tt, ss_cold and ff_hot, but the specification scales the starving current
by exactly four. The resistor ratio is therefore four (eight segments against two), and the
slow frame is about 8 % longer than four fast frames. The filter's slow time constant is
exactly four times the fast one, so slow-mode ripple grows by about (4.3 / 4)^2, 16 %, over
the fast-mode figure.
