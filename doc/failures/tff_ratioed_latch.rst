Ratioed toggle flip-flop: header, stack node and footer
=======================================================

These failures were met while redesigning jt_tff as a 21-device ratioed
master-slave cell. They were found with the divider bench in redesign runs.

Shared header stalled the flip. In an 18-device version, each latch had one
starved header for both PMOS. The side being written drew the whole header
current through its own PMOS, so the header node fell to about 0.45 V and the
other side could not rise. Both nodes sat near 0 V for 30 to 50 ns, t_q7 was
84 ns at tt, and the solver stopped with NaN in that window. Fix: a header for
each side (t_q7 58 ns, no stop in the flip).

Floating stack node discharged by a sharp clock. Between writes, the node
between the data devices and the clock device floated at VDD - Vt. With the
footer at the bottom of the stack, a 2 ns clock edge discharged it through the
clock device in picoseconds, and runs stopped at the clock edges. Fix: the
footer sits between that node and the clock device, which limits the discharge
to the footer current.

Charge sharing from a wide footer flipped a master. The footer's drain
junction on the stack node (4.8u in one finger, about 2.5 fF) was charged from
a high master node whenever the slave toggled, and this swapped the master's
data devices. At ss_cold the 28 nA headers could not restore the node, and the
master flipped (65 of 67 count errors). Fix: a four-finger footer with its inner
strips on the stack node, which halves that junction.

A weak write hung the latch. Shrinking the master footer to 6 units, to cut
that charge, made the master's flip slow and close to metastable, and runs
stopped with NaN in master flips at the fast and hot corners. The master footer
stays at 16 units.

Bias operating point lost. A starved clock inverter for stage 7 made the
bench's operating point fail at ss_cold, which left VLN at 3 mV and the divider
dead. The divider now has no starved gate outside its cells.

Still open: the ratioed latch is slow at ff and hot, because the starved
pull-up can lift the other side only after the written node has fallen below
the NMOS threshold. In slow mode at ff_hot t_q7 is 255 ns, against 208 ns
(0.1 of the slow slot the plan assumed). The slow slot that the ring actually
makes at ff_hot is about 2.7 us, so the delay is under 0.1 slot there.
