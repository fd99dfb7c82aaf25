decode timing: divider, decoder and pulse latch from reset through the full ripple

.include ip/jt_tff.sp
.include ip/jt_divider.sp
.include ip/jt_pulse_ff.sp
.include ip/jt_decode.sp
.include ip/jt_bias.sp
.include ip/jt_mirror.sp

.param tslot=0.8u

* 1 TOhm from every node to ground, so the unpowered logic has no floating node at the operating
* point. Without it, tighter tolerances left the bias off at the cold corners.
.option rshunt=1e12

* bias on a supply of its own
* Its operating point is solved before the logic ramps, so the bench needs no bias start-up time.
vbias vddb 0 {vdd}
xmir vbp vcasc sm vddb 0 jt_mirror
vsm sm 0 0.4
vfar far 0 -20
rref vbp far 208meg
rslow slow 0 10k
xbias vbp vrp vrn vlp vln slow vddb 0 jt_bias

* one starving unit on each logic line, to scale the slot to the corner
xunitp unitp vlp vddb vddb sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
vunitp unitp 0 {vdd/2}
xunitn unitn vln 0 0 sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
vunitn vddb unitn {vdd/2}

* logic supply ramps up under reset
* RST_N rises over 0.1 us, because a 10 ns release stopped the solver at the cold corners.
* The clock starts 40 us after the ramp: the ramp kicks VLP up through the logic's header
* gates, and the line, on its own settled supply, takes tens of microseconds to recover.
vdd vdd 0 pwl(0 0 0.1u {vdd})
vss vss 0 0
vrst rsts 0 pwl(0 0 39.5u 0 39.6u {vdd})
rrst rsts rst_n 10k
vclk clks 0 pulse(0 {vdd} 40u 2n 2n {tslot/2 - 2n} {tslot})
rclk clks clk 1k

* code bits, powered with the logic
* codes 170, 85 and 255 for the three decoders
vone ones 0 pwl(0 0 0.1u {vdd})
rone ones one 10k
rzero zero 0 10k

xdiv clk rst_n q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vlp vln vdd vss jt_divider
xdec1 clk q7 q6 q5 q4 q3 q2 q1 q0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0
+ one zero one zero one zero one zero pulse1 frame1 load1 vlp vln vdd vss jt_decode

* Q0 and QB0 swapped
* This decoder sees Q6 to Q1 high and Q0 low at the first clock, so its deepest pull-down
* path switches within the run. The first decoder's deepest pull-up switches in the all-ones slot.
xdec2 clk q7 q6 q5 q4 q3 q2 q1 qb0 qb7 qb6 qb5 qb4 qb3 qb2 qb1 q0
+ zero one zero one zero one zero one pulse2 frame2 load2 vlp vln vdd vss jt_decode

* Q5 to Q0 swapped with their complements
* This decoder sees Q7 fall while Q6 rises and Q5 to Q0 are high at the fourth clock, where a slow
* fall of Q7 could make a false all-ones slot. Its true all-ones slot follows the fifth clock.
xdec3 clk q7 q6 qb5 qb4 qb3 qb2 qb1 qb0 qb7 qb6 q5 q4 q3 q2 q1 q0
+ one one one one one one one one pulse3 frame3 load3 vlp vln vdd vss jt_decode

* loads
* switch driver and code register on the outputs, wire between divider and decoders
cpulse1 pulse1 0 2f
cpulse2 pulse2 0 2f
cpulse3 pulse3 0 2f
cframe1 frame1 0 3f
cframe2 frame2 0 3f
cframe3 frame3 0 3f
cload1 load1 0 3f
cload2 load2 0 3f
cload3 load3 0 3f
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

.control
save v(vdd) v(vddb) i(vunitp) i(vunitn) v(clk) v(pulse1) v(pulse2) v(pulse3) v(frame1) v(frame3)
+ v(xdec1.sumb) v(xdec2.sumb) v(xdec3.sumb) v(xdec1.tc)
+ v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(qb6) v(qb5) v(qb4) v(qb3) v(qb2) v(qb1) v(qb0)

* slot from the unit current at the operating point
* 26.5 fF x VDD / I matches the ring's slot over the corners (0.8 us at 1.2 V and 40 nA).
stop when time > 39.9u
tran 5n 80u
let unit = (abs(i(vunitp)[0]) + abs(i(vunitn)[0]))/2
if unit < 5n | unit > 200n
  echo "error: starving unit at $&unit A, bias not started"
  quit 1
end
let slot = 26.5e-15*v(vddb)[0]/unit
let high = v(vddb)[0]
let width = slot/2 - 2n
alter @vclk[pulse] = [ 0 $&high 40u 2n 2n $&width $&slot ]

* on to the ninth rising clock
delete all
let tstop = 40u + 9.8*slot
stop when time > $&tstop
resume

let vh = v(vdd)[length(v(vdd)) - 1]/2
let errors = 0
let sums = 0
let ripples = 0
let t_fast = 0
let t_hold = 1
let t_ripple = 0

* expected pulses and FRAME edges after each rising clock
* The second decoder's pulses are the complement of the first's.
compose pulse_first values 0 1 0 1 1 1 0 1 0
compose pulse_third values 1 1 1 1 0 1 1 1 1
compose frame_first values 1 1 0 0 0 0 0 0 0
compose frame_third values 0 0 0 0 1 1 0 0 0

let k = 1
while k <= 9
  meas tran tck when v(clk)=$&vh rise=$&k
  let w1 = tck
  let w2 = tck + 0.5*slot
  let w3 = tck + slot

  * path through Q7 and the last gate of the sum and of the all-ones detect
  foreach node xdec1.sumb xdec2.sumb xdec3.sumb xdec1.tc
    meas tran hi max v($node) from=$&w1 to=$&w2
    meas tran lo min v($node) from=$&w1 to=$&w2
    if hi > vh & lo < vh
      meas tran tl when v($node)=$&vh cross=last from=$&w1 to=$&w2
      let t_fast = max(t_fast, tl - tck)
      if $node ne xdec1.tc
        meas tran tf when v($node)=$&vh cross=1 from=$&w1 to=$&w2
        let t_hold = min(t_hold, tf - tck)
      end
      if $node eq xdec1.sumb | $node eq xdec2.sumb
        let sums = sums + 1
      end
    end
  end

  * ripple and the slow inputs of the gate, after each fall of Q7
  if k - 2*floor(k/2) = 0
    let w4 = tck + 1.9*slot
    foreach node q6 q5 q4 q3 q2 q1 q0 qb6 qb5 qb4 qb3 qb2 qb1 qb0
      meas tran hi max v($node) from=$&w1 to=$&w4
      meas tran lo min v($node) from=$&w1 to=$&w4
      if hi > vh & lo < vh
        meas tran tl when v($node)=$&vh cross=last from=$&w1 to=$&w4
        let t_ripple = max(t_ripple, tl - tck)
        let ripples = ripples + 1
      end
    end
  end

  * FRAME moves only in its own slots, and never in a glitch
  meas tran hi max v(frame1) from=$&w1 to=$&w3
  meas tran lo min v(frame1) from=$&w1 to=$&w3
  if (hi > vh & lo < vh) <> frame_first[k - 1]
    let errors = errors + 1
  end
  meas tran hi max v(frame3) from=$&w1 to=$&w3
  meas tran lo min v(frame3) from=$&w1 to=$&w3
  if (hi > vh & lo < vh) <> frame_third[k - 1]
    let errors = errors + 1
  end

  * retimed pulses in the second half of the slot
  let ws = tck + 0.75*slot
  meas tran p1 find v(pulse1) at=$&ws
  meas tran p2 find v(pulse2) at=$&ws
  meas tran p3 find v(pulse3) at=$&ws
  if abs(p1 - 2*vh*pulse_first[k - 1]) > 0.1*vh | abs(p2 - 2*vh*(1 - pulse_first[k - 1])) > 0.1*vh
    let errors = errors + 1
  end
  if abs(p3 - 2*vh*pulse_third[k - 1]) > 0.1*vh
    let errors = errors + 1
  end
  let k = k + 1
end

* seven sum edges in each of the first two decoders, fourteen outputs in the full ripple
if errors > 0 | sums <> 14 | ripples < 14
  echo "error: $&errors slots with a wrong pulse or FRAME, $&sums sum edges, $&ripples ripple edges"
  quit 1
end

let slot_us = slot*1e6
let t_fast_slot = t_fast/slot
let t_ripple_slot = t_ripple/slot
let t_hold_ns = t_hold*1e9
echo "slot_us = $&slot_us"
echo "t_fast_slot = $&t_fast_slot"
echo "t_ripple_slot = $&t_ripple_slot"
echo "t_hold_ns = $&t_hold_ns"
.endc
.end
