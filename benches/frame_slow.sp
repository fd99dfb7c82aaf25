frame_slow: jt_dac frame average in slow mode at one code
.include ip/jt_divider.sp
.include ip/jt_decode.sp
.include ip/jt_dac.sp

.param slow=1 code=128
.param vstart={code*1.5625e-3}
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

.include benches/jt_dac_stimulus.inc

.control
set wr_singlescale
set wr_vecnames

* slot of this corner from a short first run
save v(vdd) v(xdut.clk)
tran 50n 150u 0 50n
let vh = v(vdd)[length(v(vdd)) - 1]/2
set vh = "$&vh"
let points = length(v(xdut.clk))
let high = v(xdut.clk) gt $vh
let rises = ((high[1,points-1] - high[0,points-2]) gt 0.5)*(time[1,points-1] gt 100e-6)
let count = mean(rises)*(points - 1) - 1
if count < 6
  echo "Error: $&count rising CLK edges from 100 us to 150 us, the ring is not running"
  quit 3
end
meas tran tfirst when v(xdut.clk)=$vh rise=1 td=100u
meas tran tlast when v(xdut.clk)=$vh rise=$&count td=100u
let slot = (tlast - tfirst)/(count - 1)

* one run through the second whole frame and a tail, timed in that slot; later slots are
* longer than the early one, because the bias lines settle from above
let tstop = 4e-6 + slot*(2*256 + 14)*1.06
set tstop = "$&tstop"
echo "# slot $&slot s from the first run, run to $tstop s"
destroy all
reset
save v(frame) v(xdut.clk) v(rf) i(vfix) @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
tran 50n $tstop 0 50n

* FRAME rising edges after reset is released
meas tran fwatch find v(frame) at=3.5u
if fwatch > $vh
  echo "Error: FRAME is high at 3.5 us, before enable"
  quit 3
end
let tframe3 = -1
meas tran tframe1 when v(frame)=$vh rise=1 td=3.5u
meas tran tframe2 when v(frame)=$vh rise=2 td=3.5u
meas tran tframe3 when v(frame)=$vh rise=3 td=3.5u
if tframe3 < 0
  echo "Error: no third FRAME edge by $tstop s"
  quit 3
end
let tail = ($tstop - tframe3)/((tframe3 - tframe2)/256)
echo "# FRAME edges $&tframe1 $&tframe2 $&tframe3 s, $&tail slots after the third"
if tail < 4
  echo "Error: $&tail slots after the third FRAME edge, 4 needed"
  quit 3
end
let iload = @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
let rl = v(rf)/(-i(vfix))
wrdata frame.dat v(frame) v(xdut.clk) iload rl
.endc
.end
