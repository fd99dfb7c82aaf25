Ring slowed to half speed by its drawn wiring
=============================================

The first drawing of jt_ring passed DRC and LVS, but its extracted netlist ran at 0.667 MHz
in fast mode at tt (ring block bench, extracted ring and mirror, schematic bias), against
1.248 MHz on the schematic. Magic's extraction gave each ring node n0 to n4 2.1 to 3.7 fF of
wiring beside its 2.23 fF timing capacitor: about 1 to 1.75 fF to VSS, 0.35 to 0.5 fF to each
neighbouring node, which counts twice because neighbours swing in opposite directions, and up
to 0.9 fF to VDD. About 0.45 fF of each node is the TopMetal1 plate, which the kit's 1.64 um
minimum width makes larger than the 1.22 um capacitor under it, and n2 and n4 carry another
1.5 fF of wire to the sharpener tap and the loop's return. The schematic had no estimate for
these nodes. A first routing with five full-width Metal2 tracks was slower still, 0.34 MHz,
from 4.2 fF of coupling between neighbours, and was replaced by one-pitch hops.

The capacitor cannot shrink much, because the kit's smallest cap_cmim is 1.14 um a side. Each
ring stage now mirrors two units of the starving current instead of one (xmpK w=0.6u ng=2 and
xnsK w=0.3u ng=2 in ip/jt_ring.sp, drawn as two unit columns in every stage). A starved stage
draws its current only while its node moves, so this costs no static current. The ring block
bench at tt then gave 1.424 MHz on the extracted ring, 14 % above the schematic's former
figure, with ring_ratio 4.47 and a 49.7 % duty cycle (2026-12-25, extracted jt_ring and
jt_mirror, schematic jt_bias). The schematic of the ring alone now runs about twice as fast as
the drawn ring, so every figure of the ring is taken from its extraction.

The timing capacitor now sets only about 40 % of a node's capacitance, so the period follows
the filter's capacitance corner less closely than the plan assumed.
