startup: ring start after enable, jt_dac at code 128, one speed a run
.include ip/jt_divider.sp
.include ip/jt_decode.sp
.include ip/jt_dac.sp

.param slow=0 code=128
.param vstart=0.2
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* the window is counted in this corner's own clock periods: the run goes on in 20 us steps
* until 64 rising clock edges have followed enable; a ring that is not running by then is
* followed to 2.1 frames of the typical corner's slot (0.80 us fast, 3.54 us slow, this
* bench at tt), which the start-up row can judge
.csparam tlong={4u + 2.1*256*(0.80u + 2.74u*slow)}

.include benches/jt_dac_stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(xdut.clk)
stop when time > 24u
tran 10n $&tlong 0 10n
let vh = v(vdd)[length(v(vdd)) - 1]/2
set vh = "$&vh"
let tnow = time[length(time) - 1]
let tlast = 0
let edges = 0
while tnow > tlast and tnow < tlong - 1e-7
  let tlast = tnow
  let points = length(v(xdut.clk))
  let high = v(xdut.clk) gt $vh
  let steps = high[1,points-1] - high[0,points-2]
  let edges = mean(steps gt 0.5) * (points - 1)
  if edges >= 64
    break
  end
  let tnext = tnow + 20u
  set tnext = "$&tnext"
  delete all
  stop when time > $tnext
  resume
  let tnow = time[length(time) - 1]
end
let points = length(v(xdut.clk))
let high = v(xdut.clk) gt $vh
let steps = high[1,points-1] - high[0,points-2]
let edges = mean(steps gt 0.5) * (points - 1)
echo "# $&edges rising clock edges by $&tnow s"
let clk = v(xdut.clk)
wrdata startup.dat clk v(en)
.endc
.end
