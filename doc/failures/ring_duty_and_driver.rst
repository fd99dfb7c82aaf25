Ring: diode ratios, duty cycle and driver crowbar
=================================================

These failures were met while redesigning jt_bias and jt_ring. They were found
with the ring bench at the three corners and the crossings, in redesign runs.

Diode ratios. A single 0.15u/40u NMOS diode against the ring's 0.15u/10u unit
gave unit-to-diode current ratios of 2.55 to 3.57 over the corners, because
the threshold depends on L. A 0.3u/3u diode against the 0.3u/1u unit gave 1.0
to 2.2. Fix: the NMOS diodes are now two-unit stacks of the unit itself. A
single PMOS held within 3 %, so the PMOS diodes stay single where possible.

Widlar diode out of saturation. The 1u/4u Widlar diode sits at 50 to 100 mV at
ff_hot, below 4 U_T. A higher-density diode (0.3u/12u) fixed that, but it put
the pair into moderate inversion and moved the I_T ratio to 4.5. The 1u/4u
weak-inversion diode is kept. Its I_T ratio is 4.05 at tt and 3.92 at ff_hot.

Duty cycle followed the narrow-width effect. The sharpener first had single
wide starving devices (1.2u and 0.85u). The ratio of their P and N currents
moved with corner and mode against the 0.15u and 0.3u ring units, and the duty
cycle spanned 46.6 % to 56.8 %, with 58 % at ff_hot in slow mode. Fix: the
starving devices are now fingers of the ring's unit widths, with equal P and N
units and a PMOS switch twice as wide. The duty cycle is now 48.2 % to 51.2 %
at every corner and crossing in both speeds.

Driver crowbar at ff_hot. With the first cut's 0.5 um driver and a 16-unit
second stage, the sharpener's output stalled at mid-rail at ff_hot. CLK then
rose in 10 ns with 40 uA current spikes. The shorter driver (0.25u P, 0.35u N)
gives 0.85 ns and 1.68 ns edges there. Still open: at ff_hot with worst-case
passives, CLK falls in 2.72 ns, which is outside the 1 to 2 ns aim.
