Mirror: headroom and gate leakage on IREF
=========================================

Headroom set the mismatch. With the VCASC diode at 0.15u/20u, both mirror
drains sat only 0.13 V below VDD. The output conductance then turned a threshold
mismatch into 1.27 % of current error at the first mismatch sample of the ring
bench (tt_mm1). With the diode at 0.15u/50u, the drains sit 0.20 to 0.26 V below
VDD at every corner, and tt_mm1 gives 0.40 %.

Gate leakage on the IREF net. The mirror's gates are on the IREF net (the first
landing's review, L8), so their gate current is taken from the reference. Larger
devices reduce the random error, but they add a systematic error of about the
same size. At 6u/60u this was -0.6 % at tt and -1.35 % at ff_hot. The 4u/40u
devices balance the two.

These figures come from the ring bench (mirror_err_pct) in redesign runs.
