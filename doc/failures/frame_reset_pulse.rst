FRAME pulse at the release of reset
===================================

The first ripple run on the extracted core at tt failed with "2 FRAME rising edges; frame 2
needs 3". FRAME pulsed to the full supply for 0.5 ns while reset was released at 3 us, a
microsecond before EN, and the bench took that pulse for the first frame edge. At ss_cold the
divider left reset at all ones, and FRAME stayed high from the release until the first clock
edge after EN (frame_fast at ss_cold with gear, make long at commit 35b4f68). LOAD, the NOR of
tcbs and CLK with CLK low, took the same pulse.

Cause. EN is low in reset, so the ring holds CLK low and stage 7's master is writing
(CKM = clkb high). The reset holds Q7 low, so QB7 is high and the master's write path pulls
mb7 low, while xr7 held m7 low at full strength. Both master nodes sat low for the whole reset,
so both slave write devices were off and stage 7's slave write node floated near 0 V from
power-up. At the release m7 rose, the write device gated by m7 joined QB7 (a few femtofarads
held by one starved header) to that node, and QB7 shared its charge. tc, the NOR of QB7 and
slowb, rose, and FRAME and LOAD followed. In stages 5 to 0 the master is high in reset and
keeps the slave's write node near VDD - Vt, which is why only stage 7 showed it. The mechanism
is in the schematic divider. Figures of one unpaused run of jt_dac to 6 us at d4c0c0a
(extracted core, code 127, fast mode):

.. list-table::
   :header-rows: 1

   * - 3.0 to 3.9 us
     - tt
     - ss_cold
     - ff_hot
   * - lowest QB7 / highest Q7
     - 0.44 V / 0.23 V
     - -2 mV / 1.08 V (flipped)
     - 0.96 V / 2 mV
   * - highest FRAME / LOAD
     - 1.20 V / 1.17 V
     - 1.08 V / 1.08 V
     - 1.2 uV / 1.3 uV

The shortest run that shows the mechanism is the divider bench, whose bias now shares the
divider's supply ramp and whose reset is released 2 us after it. At ss_cold, before the fix,
QB7 fell from 1.08 V to 0.768 V at the release. The divider alone kept its state there (its
outputs carry fixed loads in place of the decoder), so the whole circuit is still the case that
fails.

Fix. xr7 is in series with a device gated by CLK (ip/jt_divider.sp), so stage 7's master is
reset only while it is opaque. With CLK low in reset the master writes m7 = QB7 = 1 itself, and
the slave's write node stays charged through the write device that m7 turns on. In the divider
bench QB7 now stays at 1.0799 V at ss_cold, 1.1999 V at tt and 1.3197 V at ff_hot from the
release to the first clock edge (signoff sim of the divider bench, schematic, uncommitted tree
of 2026-12-25 09:25 UTC).

Rows. The startup bench, which runs at every corner in CI, follows the divider's outputs,
FRAME and LOAD from the release to the first clock edge after EN in both speeds. The row
startup_reset_state counts outputs that leave their reset level in that window (at most 0),
and startup_release_peak holds the highest FRAME or LOAD there to 0.3 of the supply. The
planted fault tests/faults/divider_reset_fight.patch ties xr7 to ground again and is aimed at
startup_release_peak. The benches count FRAME rising edges from 3.5 us and fail where FRAME is
already high there.

The same charge sharing happens at every running CLK fall, into a slave write node that the
previous write discharged. The divider bench measures it as the lowest level of the high one of
Q7 and QB7 between a falling clock edge and the next rise: 0.729 of the supply at ss_cold,
0.724 at tt and 0.718 at ff_hot, against a latch that trips near half supply. The row
divider_fall_dip holds it at 0.6 or more.
