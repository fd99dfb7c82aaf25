startup: ring start after enable and divider state after reset, jt_dac at code 128, one speed a run
.include ip/jt_divider.sp
.include ip/jt_decode.sp
.include ip/jt_dac.sp

.param slow=0 code=128
.param vstart=0.2
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* one run, never paused, long enough for 64 rising clock edges after enable at the slowest
* sign-off corner (ss_cold: 0.77 us fast, 3.32 us slow, with 15 % to spare); where fewer
* have come, the run is made again to 2.1 frames of the typical corner's slot (0.80 us
* fast, 3.54 us slow), which the start-up row can judge
.csparam trun={4u + 64*1.15*(0.77u + 2.55u*slow)}
.csparam tlong={4u + 2.1*256*(0.80u + 2.74u*slow)}

.include benches/jt_dac_stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(rst_n) v(xdut.clk) v(frame) v(load) v(xdut.q7) v(xdut.q6) v(xdut.q5) v(xdut.q4)
+ v(xdut.q3) v(xdut.q2) v(xdut.q1) v(xdut.q0) v(xdut.qb7)
tran 10n $&trun 0 10n
let vh = v(vdd)[length(v(vdd)) - 1]/2
let points = length(v(xdut.clk))
let high = v(xdut.clk) gt vh
let rises = ((high[1,points-1] - high[0,points-2]) gt 0.5)*(time[1,points-1] gt 4e-6)
let edges = mean(rises)*(points - 1)
echo "# $&edges rising clock edges after enable by $&trun s"
if edges < 64
  echo "# fewer than 64 edges: run again to $&tlong s"
  destroy all
  reset
  save v(vdd) v(en) v(rst_n) v(xdut.clk) v(frame) v(load) v(xdut.q7) v(xdut.q6) v(xdut.q5) v(xdut.q4)
  + v(xdut.q3) v(xdut.q2) v(xdut.q1) v(xdut.q0) v(xdut.qb7)
  tran 10n $&tlong 0 10n
end
let clk = v(xdut.clk)
wrdata startup.dat clk v(en) v(rst_n) v(frame) v(load) v(xdut.q7) v(xdut.q6) v(xdut.q5) v(xdut.q4)
+ v(xdut.q3) v(xdut.q2) v(xdut.q1) v(xdut.q0) v(xdut.qb7)
.endc
.end
