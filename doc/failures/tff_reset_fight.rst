Toggle flip-flop reset fought its own master
============================================

The first jt_tff reset with two full-strength PMOS pull-ups, on the master's
output m2 and on the slave's storage node s1. While CK is low the master is
transparent, and Q held low by the reset makes QB high, which drives m1 high and
so pulls m2 low through the cell's starved footer. The pull-up on m2 then fought
that footer for as long as RST_N stayed low. Because every gate of the cell
shares one footer, the footer node rose to 0.75 V, every low output of the cell
sat there too, and the operating point of the divider under reset did not
converge (the divider alone gave "timestep too small" on RST_N).

The reset now gates the loops instead of overpowering them. The master's first
gate is NOR(m1, RST), which holds m2 low, and the slave's first gate is
NAND(s1, RST_N), which holds QB high and Q low. Neither fights a transparent
path, so a release while CK is high makes no toggle, and the divider's operating
point converges under reset. The cell grew from 24 to 28 devices.
