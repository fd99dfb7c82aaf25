ring oscillator and bias, fast and slow mode

* reference diode standing in for jt_mirror
vref vddr 0 {vdd}
xref vbp vbp vddr vddr sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
iref vbp 0 100n
rref vbp 0 10g

* fast copy, stopped again after its measurement window
* EN low holds every ring node at a rail, so the operating point needs no .ic
vf vddf 0 {vdd}
vfen enf_src 0 pulse(0 {vdd} 1u 5n 5n 28u 100u)
rfen enf_src enf 10k
rfslow slowf 0 10k
xbf vbp vrpf vrnf vlpf vlnf slowf vddf 0 jt_bias
xrf enf vrpf vrnf clkf vddf 0 jt_ring
cfclk clkf 0 10f

* slow copy
vs vdds 0 {vdd}
vsen ens_src 0 pulse(0 {vdd} 1u 5n 5n 1 2)
rsen ens_src ens 10k
vsslow slows_src 0 {vdd}
rsslow slows_src slows 10k
xbs vbp vrps vrns vlps vlns slows vdds 0 jt_bias
xrs ens vrps vrns clks vdds 0 jt_ring
csclk clks 0 10f

.save v(clkf) v(clks) v(vddf) i(vf) i(vs)

.control
tran 5n 90u
let vh = v(vddf)[0]/2

* helper measures are discarded, so the log holds only the figures echoed below
meas tran tf_a when v(clkf)=vh rise=5 > /dev/null
meas tran tf_b when v(clkf)=vh rise=25 > /dev/null
meas tran tf_fa when v(clkf)=vh fall=5 > /dev/null
meas tran tf_fb when v(clkf)=vh fall=25 > /dev/null
meas tran qf integ i(vf) from=tf_a to=tf_b > /dev/null
meas tran ts_a when v(clks)=vh rise=3 > /dev/null
meas tran ts_b when v(clks)=vh rise=23 > /dev/null
meas tran qs integ i(vs) from=ts_a to=ts_b > /dev/null

let period_fast = (tf_b - tf_a)/20
let period_slow = (ts_b - ts_a)/20
let f_fast_mhz = 1e-6/period_fast
let f_slow_mhz = 1e-6/period_slow
let ratio = period_slow/period_fast
let duty_pct = 100*((tf_fa - tf_a) + (tf_fb - tf_b))/(2*period_fast)
let i_fast_na = -1e9*qf/(tf_b - tf_a)
let i_slow_na = -1e9*qs/(ts_b - ts_a)

echo "f_fast_mhz = $&f_fast_mhz"
echo "f_slow_mhz = $&f_slow_mhz"
echo "ratio = $&ratio"
echo "duty_pct = $&duty_pct"
echo "i_fast_na = $&i_fast_na"
echo "i_slow_na = $&i_slow_na"
.endc

.end
