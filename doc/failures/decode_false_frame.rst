False FRAME between counts 253 and 254
======================================

The first all-ones detector of the redesigned decoder was a NAND that included
Q7. At the count from 253 to 254, Q7 falls and Q6 rises one ripple delay later.
For a short time the detector saw Q7 still high and Q6 already high. That made
a short false all-ones slot, and so a false FRAME and LOAD.

Fix. Q7 now enters through a NOR with QB7. As soon as QB7 starts to rise, its
NMOS pulls the all-ones node low, before stage 6 can toggle. The switch-level
test of the decoder (tests/test_decode_logic.py) checks that no all-ones slot
appears while Q7 falls. decode_timing runs a decoder with its Q5 to Q0 lines
swapped, which exercises this case on transistors.

A related hazard was guarded against but not seen in simulation. At a Q7 edge,
Q7 and QB7 are briefly at the same level. A plain multiplexer form of the sum
could glitch there even when its value is the same before and after the edge.
The redundant term B7 x6 holds the sum gate's output steady for every code, and
the same test checks this case.
