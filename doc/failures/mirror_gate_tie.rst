Gate tie in the mirror stopped the transient
============================================

jt_mirror first had separate IREF and VBP ports, joined inside the cell by a
minimum PMOS with its gate at VSS, which carries no current. The transistors of
the whole circuit stopped with "timestep too small", naming the node iref, at
the first clock edge after enable (code 255 at tt), 12.7 us after enable (start-up
at ff_hot) or later, whatever the solver options. A device held at zero drain
to source voltage, whose source and drain swap as the gate line is kicked, gives
Newton a derivative that jumps at every swap.

Joining the gates to the IREF net directly removed the stop at 2.27 us, but
then the operating point failed at codes 127 and 128 and in the start-up and
power benches. The gate line is now strapped to the IREF pin by a 2 um rhigh
(about 6 kOhm, no current), and the cell has no VBP port; jt_dac feeds jt_bias's
VBP input from the IREF net. Both the code-255 run and the code-128 operating
point then ran through with the same options.
