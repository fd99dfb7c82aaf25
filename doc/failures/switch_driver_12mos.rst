A 12-device switch driver was worse
===================================

To cut the device count, a driver with gd = inv(inv(Q)) and gl = NOR(Q, gd) was
tried in jt_switch. It saves two devices. It relies on one gate delay of
ordering at the rising edge instead of a full interlock. In the pulse-edge
bench (redesign runs) it gave a larger step on S, 87 to 110 mV against 76 to
95 mV. It also gave a larger dt at every corner: -0.52 ns at tt, -0.60 ns at
ss, 1.32 V and 0 C, +0.80 ns and -0.93 ns at the two mismatch samples. The
fully interlocked NOR pair of the first circuit was kept (14 devices).
