Toggle flip-flop reset fought its own master
============================================

The first jt_tff (24 devices) reset with two full-strength PMOS pull-ups, on the
master's output and on the slave's storage node. While the clock was low the
master was transparent, and Q held low by the reset drove the master to the
other state through the cell's one starved footer, which the pull-up then
fought for as long as RST_N stayed low. The shared footer node rose to 0.75 V,
every low output of the cell sat there too, and the divider's operating point
under reset did not converge. That cell was replaced by a 28-device one whose
reset gated the loops instead of overpowering them.

The ratioed 21-device cell that replaced it for CPU resets by overpowering
again, with one minimum NMOS on Q inside the cell (xrs) and, in jt_divider, one
on the master node of stages 7 and 6 (xr7, xr6). Overpowering is safe only
where the path it holds against is off for the whole reset. Stage 6 meets that,
because Q7 is low in reset and keeps its master opaque. Stage 7 did not: EN is
low in reset, so the ring holds CLK low, stage 7's master is writing m7 = QB7 = 1,
and xr7 held m7 low against that write. Neither write device of the slave was
on, its write node floated near 0 V, and the release shared that node's charge
into QB7 (FRAME reset pulse, the note of that name).

Fix. xr7 is in series with a device gated by CLK, so stage 7's master is reset
only while it is opaque and the slave is following it. With CLK low the master
writes m7 = 1 itself, which keeps the slave's write node charged through the
on write device. A release while CLK is high still makes no toggle, because the
master then holds m7 low and the slave copies it.
