FRAME pulse at the release of reset
===================================

The first ripple run on the extracted core at tt failed with "2 FRAME rising edges; frame 2
needs 3". FRAME pulsed to the full supply for 0.5 ns (3.0076 to 3.0081 us at half supply)
while reset was released at 3 us, a microsecond before EN. The benches' first measure took
that pulse for the first frame edge, so the second run was cut to 5.2 us. On the schematic
before the layout no such pulse reached half supply: the first FRAME edge that the same
measure found was the one at EN, 4.11 us (frame_fast at tt, CI run of eedec12).

Under reset the divider holds Q7 low and Q6 to Q0 high, so the decoder's slowb is low and only
QB7 keeps tc low. At the release QB7 dips to 0.44 V (3.0072 us), and tc and FRAME follow.
The dip comes from stage 7's reset release. Why the extracted cells made it deep enough to
pass through tc was not found; jt_tff and jt_decode are still simulated from their schematics.

At ss_cold the dip goes further: stage 7 toggles, the divider leaves reset at all ones, and
FRAME stays high from the release until the first clock edge after EN (frame_fast at ss_cold
with gear, make long at commit 35b4f68, where no code found a second FRAME edge). The benches
now count FRAME rising edges from 3.5 us, after the release and before EN, and where FRAME is
already high at 3.5 us they take its first edge there (the decks' measures and
frames.WATCH_FROM). Whole frames follow in both cases; at ss_cold they start one slot
earlier.

The pulse and the lost reset state stay open: a code register that samples FRAME would see
them, so they are listed in signoff/pending until the register is built and the divider's
reset release is mended or shown harmless to it.
