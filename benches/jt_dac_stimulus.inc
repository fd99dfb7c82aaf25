* stimulus and loads of jt_dac shared by the whole-circuit benches
* the deck sets slow, code, vstart and the bits b7 to b0 before this file

* supply, reference and inputs ramp up together under reset
vdd vdd 0 pwl(0 0 1u {vdd})
iref iref 0 pwl(0 0 1u 100n)
riref iref 0 1g
ciref iref 0 1p

* reset released at 3 us, enable at 4 us, through 10k with 10 ns edges
vrst rst_s 0 pwl(0 0 3u 0 3.01u {vdd})
rrst rst_s rst_n 10k
ven en_s 0 pwl(0 0 4u 0 4.01u {vdd})
ren en_s en 10k

* mode and code, static
vslow slow_s 0 pwl(0 0 1u {slow*vdd})
rslow slow_s slow 10k
vb7 b7_s 0 pwl(0 0 1u {b7*vdd})
rb7 b7_s b7 10k
vb6 b6_s 0 pwl(0 0 1u {b6*vdd})
rb6 b6_s b6 10k
vb5 b5_s 0 pwl(0 0 1u {b5*vdd})
rb5 b5_s b5 10k
vb4 b4_s 0 pwl(0 0 1u {b4*vdd})
rb4 b4_s b4 10k
vb3 b3_s 0 pwl(0 0 1u {b3*vdd})
rb3 b3_s b3 10k
vb2 b2_s 0 pwl(0 0 1u {b2*vdd})
rb2 b2_s b2 10k
vb1 b1_s 0 pwl(0 0 1u {b1*vdd})
rb1 b1_s b1 10k
vb0 b0_s 0 pwl(0 0 1u {b0*vdd})
rb0 b0_s b0 10k

xdut iref en slow rst_n b7 b6 b5 b4 b3 b2 b1 b0 vout frame load vdd 0 jt_dac

* comparator input and the code register's pins
cvout vout 0 100f
cframe frame 0 3f
cload load 0 3f

* a copy of the load resistor at 0.4 V gives R_L at this corner
vfix rf 0 0.4
xrfix rf 0 jt_load

* filter starts at the level given by the deck
.ic v(xdut.p)={vstart} v(vout)={vstart} v(xdut.xfilt.p1)={vstart} v(xdut.xfilt.n1)={vstart}
+ v(xdut.xfilt.n2)={vstart} v(xdut.xfilt.n3)={vstart}
