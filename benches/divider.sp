divider: count, first-stage delay, ripple and current from a supply ramp under reset

.include ip/jt_tff.sp
.include ip/jt_divider.sp
.include ip/jt_bias.sp
.include ip/jt_mirror.sp

.param slot=0.8u periods=36
.csparam tslot={slot}
.csparam nper={periods}

* bias and divider on one supply that ramps up under reset, as in jt_dac; vdiv measures
* the divider's share; reset is released 2 us after the ramp and the clock starts at
* 40 us, so the first sample checks the state that the release left
vsup vsup 0 pwl(0 0 1u {vdd})
vdiv vdd vsup 0
xmir vbp vcasc sm vsup 0 jt_mirror
vsm sm 0 0.4
iref vbp 0 pwl(0 0 1u 100n)
rref vbp 0 10g
rslow slow 0 10k
xbias vbp vrp vrn vlp vln slow vsup 0 jt_bias
vrst rst_s 0 pwl(0 0 3u 0 3.01u {vdd})
rrst rst_s rst_n 10k

* ring clock, held low until its first rising edge at 40 us
vclk clk_s 0 pulse(0 {vdd} 40u 2n 2n {slot/2 - 2n} {slot})
rclk clk_s clk 1k

xdiv clk rst_n q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vlp vln vdd 0 jt_divider

* decoder loads, two gate inputs of 0.6 fF and 1 fF of wire
cq7 q7 0 2.2f
cq6 q6 0 2.2f
cq5 q5 0 2.2f
cq4 q4 0 2.2f
cq3 q3 0 2.2f
cq2 q2 0 2.2f
cq1 q1 0 2.2f
cq0 q0 0 2.2f
cqb7 qb7 0 2.2f
cqb6 qb6 0 2.2f
cqb5 qb5 0 2.2f
cqb4 qb4 0 2.2f
cqb3 qb3 0 2.2f
cqb2 qb2 0 2.2f
cqb1 qb1 0 2.2f
cqb0 qb0 0 2.2f

.save v(vdd) v(clk) i(vdiv) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.save v(qb7) v(qb6) v(qb5) v(qb4) v(qb3) v(qb2) v(qb1) v(qb0)

.control
let t0 = 40u
let tstop = t0 + (nper + 0.1)*tslot
tran 20n $&tstop
let vh = v(vdd)[length(v(vdd)) - 1]/2

* count value with q7 as the least significant bit, and pairs that are not complementary
let count = (v(q7) gt vh) + 2*(v(q6) gt vh) + 4*(v(q5) gt vh) + 8*(v(q4) gt vh)
let count = count + 16*(v(q3) gt vh) + 32*(v(q2) gt vh) + 64*(v(q1) gt vh) + 128*(v(q0) gt vh)
let pairs = ((v(q7) gt vh) eq (v(qb7) gt vh)) + ((v(q6) gt vh) eq (v(qb6) gt vh))
let pairs = pairs + ((v(q5) gt vh) eq (v(qb5) gt vh)) + ((v(q4) gt vh) eq (v(qb4) gt vh))
let pairs = pairs + ((v(q3) gt vh) eq (v(qb3) gt vh)) + ((v(q2) gt vh) eq (v(qb2) gt vh))
let pairs = pairs + ((v(q1) gt vh) eq (v(qb1) gt vh)) + ((v(q0) gt vh) eq (v(qb0) gt vh))

* state sampled 0.05 slot before every rising clock edge
* reset gives 254, so the first edge makes 255 and the second ripples to 0
* a sample or crossing that cannot be found counts as missed, and then nothing is printed
let errors = 0
let checked = 0
let missed = 0
let n = 0
while n <= nper
  let ts = t0 + (n - 0.05)*tslot
  let cs = -1
  let ps = -1
  meas tran cs find count at=$&ts > /dev/null
  meas tran ps find pairs at=$&ts > /dev/null
  let expect = 254 + n - 256*floor((254 + n)/256)
  if cs < 0
    let missed = missed + 1
  else
    if abs(cs - expect) > 0.5
      let errors = errors + 1
    else
      if ps > 0.5
        let errors = errors + 1
      end
    end
  end
  let checked = checked + 1
  let n = n + 1
end

* first stage, rising clock at mid-rail to the later of q7 and qb7
* ripple, q7 falling to the last output of the stages that toggle
let t_q7 = 0
let t_ripple = 0
let n = 1
while n <= nper
  let te = t0 + (n - 1)*tslot - 10n
  let tc = -1
  let ta = -1
  let tb = -1
  meas tran tc when v(clk)=$&vh rise=1 td=$&te > /dev/null
  meas tran ta when v(q7)=$&vh cross=1 td=$&te > /dev/null
  meas tran tb when v(qb7)=$&vh cross=1 td=$&te > /dev/null
  if tc < 0 or ta < 0 or tb < 0
    let missed = missed + 1
  else
    let d = max(ta, tb) - tc
    if d > t_q7
      let t_q7 = d
    end
  end
  let old = 253 + n - 256*floor((253 + n)/256)
  if old - 2*floor(old/2) = 1
    let tf = -1
    meas tran tf when v(q7)=$&vh fall=1 td=$&te > /dev/null
    if tf < 0
      let missed = missed + 1
    else
      let w = 2
      foreach k 6 5 4 3 2 1 0
        if old - w*floor(old/w) = w - 1
          let ta = -1
          let tb = -1
          meas tran ta when v(q$k)=$&vh cross=1 td=$&tf > /dev/null
          meas tran tb when v(qb$k)=$&vh cross=1 td=$&tf > /dev/null
          if ta < 0 or tb < 0
            let missed = missed + 1
          else
            let d = max(ta, tb) - tf
            if d > t_ripple
              let t_ripple = d
            end
          end
        end
        let w = 2*w
      end
    end
  end
  let n = n + 1
end

* lowest level of the high one of q7 and qb7 between a falling clock edge and the next rise;
* the slave's write node, discharged by the previous write, shares its charge with that node
* when the master turns the other write device on
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let high_min = vdd_end
let n = 1
while n <= nper
  let tf = t0 + (n - 0.5)*tslot
  let tb = tf - 20n
  let tn = t0 + n*tslot - 20n
  let before = -1
  let low = -1
  meas tran before find v(q7) at=$&tb > /dev/null
  if before > vh
    meas tran low min v(q7) from=$&tb to=$&tn > /dev/null
  else
    meas tran low min v(qb7) from=$&tb to=$&tn > /dev/null
  end
  if low < 0
    let missed = missed + 1
  else
    let high_min = min(high_min, low)
  end
  let n = n + 1
end
let fall_dip_frac = high_min/vdd_end

* state left by the release of reset, before the first clock edge
let q7_release = -1
let qb7_release = -1
meas tran q7_release max v(q7) from=3u to=39.9u > /dev/null
meas tran qb7_release min v(qb7) from=3u to=39.9u > /dev/null
echo "# after the release: highest q7 $&q7_release V, lowest qb7 $&qb7_release V"

* supply current over whole clock periods after reset
let tend = t0 + nper*tslot
let qdd = 1
meas tran qdd integ i(vdiv) from=$&t0 to=$&tend > /dev/null
let i_divider_na = -1e9*qdd/(tend - t0)

let t_q7_ns = 1e9*t_q7
let t_ripple_ns = 1e9*t_ripple
if qdd > 0
  let missed = missed + 1
end
if missed = 0
  if checked > nper
    echo "count_errors = $&errors"
    echo "t_q7_ns = $&t_q7_ns"
    echo "t_ripple_ns = $&t_ripple_ns"
    echo "i_divider_na = $&i_divider_na"
    echo "fall_dip_frac = $&fall_dip_frac"
  end
end
.endc
.end
