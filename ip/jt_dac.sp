.subckt jt_dac IREF EN SLOW RST_N B7 B6 B5 B4 B3 B2 B1 B0 VOUT FRAME LOAD VDD VSS

* reference, cascode bias and starving biases
xmir IREF vcasc s VDD VSS jt_mirror
xbias IREF vrp vrn vlp vln SLOW VDD VSS jt_bias

* clock and divider
xring EN vrp vrn clk VDD VSS jt_ring
xdiv clk RST_N q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vlp vln VDD VSS jt_divider

* rate multiplier and pulse flip-flop
xdec clk q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 B7 B6 B5 B4 B3 B2 B1 B0
+ pulse FRAME LOAD vlp vln VDD VSS jt_decode

* current switch, load and filter
xsw pulse s p vcasc VDD VSS jt_switch
xload p VSS jt_load
xfilt p VOUT SLOW EN VDD VSS jt_filter

* estimated wire loads of the nets that leave the drawn cells
* the bias lines and the clock cross the whole core, about 200 um each
* vcasc and s run only from the mirror to the switch, to be placed side by side, so the
* drawn cells' own extraction carries them and no estimate is added
cw_vrp vrp VSS 3f
cw_vrn vrn VSS 3f
cw_vlp vlp VSS 5f
cw_vln vln VSS 5f
cw_clk clk VSS 4f
* divider outputs into the decoder, about 50 um each
cw_q7 q7 VSS 1f
cw_q6 q6 VSS 1f
cw_q5 q5 VSS 1f
cw_q4 q4 VSS 1f
cw_q3 q3 VSS 1f
cw_q2 q2 VSS 1f
cw_q1 q1 VSS 1f
cw_q0 q0 VSS 1f
cw_qb7 qb7 VSS 1f
cw_qb6 qb6 VSS 1f
cw_qb5 qb5 VSS 1f
cw_qb4 qb4 VSS 1f
cw_qb3 qb3 VSS 1f
cw_qb2 qb2 VSS 1f
cw_qb1 qb1 VSS 1f
cw_qb0 qb0 VSS 1f
* switch and load nets
cw_pulse pulse VSS 1f
cw_p p VSS 5f

.ends jt_dac
