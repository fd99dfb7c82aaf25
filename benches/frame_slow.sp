frame_slow: jt_dac frame average in slow mode at one code
* jt_switch comes with the sign-off netlist, the other cells from their files
.include ip/jt_mirror.sp
.include ip/jt_bias.sp
.include ip/jt_ring.sp
.include ip/jt_tff.sp
.include ip/jt_pulse_ff.sp
.include ip/jt_load.sp
.include ip/jt_filter.sp
.include ip/jt_divider.sp
.include ip/jt_decode.sp
.include ip/jt_dac.sp

.param slow=1 code=128
.param vstart={code*1.5625e-3}
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

vdd vdd 0 {vdd}

* reference current sink, 100 nA with 1 GOhm and 1 pF of pin and wiring
iref iref 0 100n
riref iref 0 1g
ciref iref 0 1p

* reset, enable, mode and code through 10k with 10 ns edges
vrst rst_s 0 pwl(0 0 1u 0 1.01u {vdd})
rrst rst_s rst_n 10k
ven en_s 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_s en 10k
vslow slow_s 0 {slow*vdd}
rslow slow_s slow 10k
vb7 b7_s 0 {b7*vdd}
rb7 b7_s b7 10k
vb6 b6_s 0 {b6*vdd}
rb6 b6_s b6 10k
vb5 b5_s 0 {b5*vdd}
rb5 b5_s b5 10k
vb4 b4_s 0 {b4*vdd}
rb4 b4_s b4 10k
vb3 b3_s 0 {b3*vdd}
rb3 b3_s b3 10k
vb2 b2_s 0 {b2*vdd}
rb2 b2_s b2 10k
vb1 b1_s 0 {b1*vdd}
rb1 b1_s b1 10k
vb0 b0_s 0 {b0*vdd}
rb0 b0_s b0 10k

xdut iref en slow rst_n b7 b6 b5 b4 b3 b2 b1 b0 vout frame load vdd 0 jt_dac

* comparator input and the register's pins
cvout vout 0 100f
cframe frame 0 3f
cload load 0 3f

* a copy of the load resistor at 0.4 V gives R_L's value at this corner
vfix rf 0 0.4
xrfix rf 0 jt_load

* filter at the code's nominal level, pulse flip-flop at Q = 0 since it has no reset
.ic v(xdut.xdec.xpff.m1)=0 v(xdut.xdec.xpff.s1)={vdd} v(xdut.p)={vstart} v(vout)={vstart}
+ v(xdut.xfilt.p1)={vstart} v(xdut.xfilt.n1)={vstart} v(xdut.xfilt.n2)={vstart} v(xdut.xfilt.n3)={vstart}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(frame) v(xdut.clk) v(rf) i(vfix) @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]

* slot length of this corner from a short start
tran 50n 70u
let vh = v(vdd)[0]/2
meas tran tclk4 when v(xdut.clk)=$&vh rise=4
meas tran tclk12 when v(xdut.clk)=$&vh rise=12
let tslot = (tclk12 - tclk4)/8
let tstop = 2u + 522*tslot
set tstop = "$&tstop"
echo "# slot $&tslot s, run to $tstop s"
destroy all

* two whole frames and six slots from enable
tran 50n $tstop
let iload = @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
let rl = v(rf)/(-i(vfix))
wrdata frame.dat v(frame) iload rl
.endc
.end
