Gate tie in the mirror stopped the transient
============================================

jt_mirror first had separate IREF and VBP ports, joined inside the cell by a
minimum PMOS with its gate at VSS, which carries no current. The transistors of
the whole circuit stopped with "timestep too small", naming the node iref, at
the first clock edge after enable (code 255 at tt), 12.7 us after enable (start-up
at ff_hot) or later, whatever the solver options. A device held at zero drain
to source voltage, whose source and drain swap as the gate line is kicked, gives
Newton a derivative that jumps at every swap.

IREF is now the mirror's gate line and the cell has no VBP port; jt_dac feeds
jt_bias's VBP input from the IREF net. The run that stopped at 2.27 us ran
through with the same options.
