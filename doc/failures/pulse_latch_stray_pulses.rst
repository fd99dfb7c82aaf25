Stray pulses from the pulse flip-flop's slave
=============================================

In the first circuit the pulse flip-flop's slave latch had a transmission-gate
input. While the slave was opaque, the charge of that gate and of the master
could still push its storage node over. A run of codes 127 and 128 at tt with a
3 ns maximum step showed pulses of 1.42 slots that began 64 ns after a rising
CLK edge, which gave code 128 all of its +0.42 LSB error and code 127 +7.1 LSB.
The stray pulses moved when the time step changed, so the latch was sitting at
its switching margin.

Fix. jt_pulse_ff is now a latch that is transparent while CLK is low. Its input
is a clocked inverter with the clock devices next to the storage node, and a
clocked keeper closes the loop while CLK is high. No path reaches the storage
node while the latch is opaque, so nothing can disturb it. The decoder's sum gate
(DB) moves only in the first 0.22 slot after a rising CLK, while the latch is
opaque, and it is still while CLK is low. Q therefore changes only at CLK's
falling edge.

Runs. During the redesign, a whole frame of divider, decoder and latch at tt
gave 127 and 128 pulses for codes 127 and 128. Every pulse was one slot within
0.13 ns, and none was off by more than 3 ns, at 20 ns and at 3 ns maximum step
(sign-off options). In the frame_fast bench, the pulse audit counts pulses that
are off by more than 3 ns as stray_pulses. The project's row stray_pulses_fast
holds that count at zero. Its figure comes from the CI run named in the README.

What this design relies on. The latch's hold margin is the earliest move of DB
after a rising CLK. decode_timing prints it as t_hold_ns. The redesign runs gave
17.6 ns at the fast and hot crossing (ff, 1.08 V, 70 C). With the final divider
and bias, `signoff sim` of decode_timing at tt, ss_cold and ff_hot gave 12.3,
10.3 and 12.5 ns. The latch needs about 1 ns. If the decoder's timing changes, this margin has to be
checked again.
