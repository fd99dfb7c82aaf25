Widlar speed switch leaking at ff_hot
=====================================

The first bias cell shorted the slow rhigh segments with an NMOS switch to VSS and left the
three slow-mode copy legs open with short PMOS switches. At ff_hot the open NMOS switch, with
its gate at VSS and about 60 mV across it, leaked 1.3 nA next to a slow-mode I_T of 8 nA, and
the open legs added another 1.3 nA to I_W. The I_T ratio fell from 3.67 at tt to 3.29 and the
ring ratio to 3.56.

Each speed now has its own Widlar output device on a tap of one rhigh chain, and the unused
device is disconnected at its drain by a PMOS switch next to VRP, where the off switch sees
a positive gate-source voltage. The copy-leg switches are 1 um long. The I_T ratio now stays
within 3.64 to 3.67 over the three corners.

A related limit is the lv NMOS threshold at ff_hot. A diode-connected stack of 0.3 um x 1 um
units at 10 nA sits below 4 U_T there, so it leaves saturation and the mirror ratio drifts.
The ring's NMOS starving unit is 0.15 um x 10 um for this reason. The logic line VLN keeps the
0.3 um x 1 um unit and still shows the effect in slow mode at ff_hot.
