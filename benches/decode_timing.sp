decode timing: divider, decoder and pulse flip-flop over one frame

.include ip/jt_divider.sp
.include ip/jt_decode.sp

.param code=127

* supply ramps up under reset, so every latch starts from the reset state
vdd vdd 0 pwl(0 0 0.1u {vdd})
vss vss 0 0

* bias and clock
* stands in for the starving bias and the ring until both are joined here
ibp vlp 0 40n
rbp vlp 0 10G
xmbp vlp vlp vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
ibn vdd vln 40n
rbn vdd vln 10G
cwlp vlp 0 10f
cwln vln 0 10f
xmbn vln vln vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
vclk clks 0 pulse(0 {vdd} 1u 10n 10n 390n 800n)
rclk clks clk 1k
* end of bias and clock

* reset, released after 0.5 us
vrst rsts 0 pwl(0 0 0.5u 0 0.51u {vdd})
rrst rsts rst_n 10k

* code bits
vb7 b7s 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vb6 b6s 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vb5 b5s 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vb4 b4s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb3 b3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 b2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 b1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 b0s 0 {vdd*(code - 2*floor(code/2))}
rb7 b7s b7 10k
rb6 b6s b6 10k
rb5 b5s b5 10k
rb4 b4s b4 10k
rb3 b3s b3 10k
rb2 b2s b2 10k
rb1 b1s b1 10k
rb0 b0s b0 10k
vcode ncode 0 {code}
rcode ncode 0 1meg

xdiv clk rst_n q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vlp vln vdd vss jt_divider
xdec clk q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 b7 b6 b5 b4 b3 b2 b1 b0 pulse frame load vlp vln vdd vss jt_decode

* loads
* switch driver and register inputs on the outputs, wire between divider and decoder
cpulse pulse 0 2f
cframe frame 0 2f
cload load 0 2f
cw7 q7 0 1f
cw6 q6 0 1f
cw5 q5 0 1f
cw4 q4 0 1f
cw3 q3 0 1f
cw2 q2 0 1f
cw1 q1 0 1f
cw0 q0 0 1f
cwb7 qb7 0 1f
cwb6 qb6 0 1f
cwb5 qb5 0 1f
cwb4 qb4 0 1f
cwb3 qb3 0 1f
cwb2 qb2 0 1f
cwb1 qb1 0 1f
cwb0 qb0 0 1f

.save v(vdd) v(clk) v(pulse) v(frame) v(ncode) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.save v(xdec.dfs) v(xdec.t1n) v(xdec.t2n) v(xdec.x2) v(xdec.x4) v(xdec.x6n)

.control
tran 20n 209u
linearize v(vdd) v(ncode) v(clk) v(pulse) v(frame) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(xdec.dfs) v(xdec.t1n) v(xdec.t2n) v(xdec.x2) v(xdec.x4) v(xdec.x6n)
let vh = v(vdd)[length(v(vdd))-1]/2
let code = v(ncode)[0]
let tslot = 800n
let tclk = 1.005u
let n = length(time)
let tm = time[1,n-1]
let late = 0.5 + 0.5*(tm - tclk - 0.5*tslot)/(abs(tm - tclk - 0.5*tslot) + 1e-15)

* path 1, every edge of d after the rising clock that caused it
let ph1 = tm - tclk - tslot*floor((tm - tclk)/tslot)
let lv = 0.5 + 0.5*(v(xdec.dfs) - vh)/(abs(v(xdec.dfs) - vh) + 1e-9)
let ed = floor(abs(lv[1,n-1] - lv[0,n-2]) + 0.5)*late
let t_fast = vecmax(ed*ph1)

* path 2, ripple and slow products, from the rising clock where q7 falls
let ph2 = tm - tclk - tslot - 2*tslot*floor((tm - tclk - tslot)/(2*tslot))
let t_ripple = 0
foreach node q6 q5 q4 q3 q2 q1 q0 xdec.t1n xdec.t2n xdec.x2 xdec.x4 xdec.x6n
  let lv = 0.5 + 0.5*(v($node) - vh)/(abs(v($node) - vh) + 1e-9)
  let ed = floor(abs(lv[1,n-1] - lv[0,n-2]) + 0.5)*late
  let tn = vecmax(ed*ph2)
  if tn > t_ripple
    let t_ripple = tn
  end
end

* on-slots over the frame, pulse sampled a quarter slot after each sampling edge
let lf = 0.5 + 0.5*(v(frame) - vh)/(abs(v(frame) - vh) + 1e-9)
let df = floor(lf[1,n-1] - lf[0,n-2] + 0.5)
let rf = (df + abs(df))/2
let nframe = mean(rf)*length(rf)
let tf2 = vecmax(rf*tm)
let tf1 = vecmin(rf*tm + (1 - rf)*tm[length(tm)-1])
let t0 = tclk + tslot*floor((tf1 - tclk)/tslot)
let nslot = floor((tf2 - t0)/tslot + 0.5)
let lp = 0.5 + 0.5*(v(pulse) - vh)/(abs(v(pulse) - vh) + 1e-9)
let tstep = time[1] - time[0]
let on = 0
let m = 0
while m < nslot
  let ix = floor((t0 + (m + 0.75)*tslot - time[0])/tstep + 0.5)
  let on = on + floor(lp[ix] + 0.5)
  let m = m + 1
end

let t_fast_slot = t_fast/tslot
let t_ripple_slot = t_ripple/tslot
echo "t_fast_slot = $&t_fast_slot"
echo "t_ripple_slot = $&t_ripple_slot"
if floor(nframe + 0.5) = 2
  if nslot = 256
    echo "on_slots = $&on"
  end
end
echo "code = $&code"
.endc
.end
