power: jt_dac supply power over the second whole frame at code 128, one speed a run
.include ip/jt_divider.sp
.include ip/jt_decode.sp
.include ip/jt_dac.sp

.param slow=0 code=128
.param vstart=0.2
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* the first run lasts long enough in either speed for the ring to settle
.csparam tprobe={30u + 120u*slow}
.csparam tcount={20u + 80u*slow}

.include benches/jt_dac_stimulus.inc

.control
* slot of this corner from a short first run
save v(vdd) v(xdut.clk)
tran 10n $&tprobe 0 10n
let vh = v(vdd)[length(v(vdd)) - 1]/2
set vh = "$&vh"
let points = length(v(xdut.clk))
let high = v(xdut.clk) gt $vh
let rises = ((high[1,points-1] - high[0,points-2]) gt 0.5)*(time[1,points-1] gt $&tcount)
let count = mean(rises)*(points - 1) - 1
if count < 6
  echo "Error: $&count rising CLK edges in the last third of the first run, the ring is not running"
  quit 3
end
meas tran tfirst when v(xdut.clk)=$vh rise=1 td=$&tcount
meas tran tlast when v(xdut.clk)=$vh rise=$&count td=$&tcount
let slot = (tlast - tfirst)/(count - 1)

* one run through the second whole frame, timed in that slot; later slots are longer
* than the early one, because the bias lines settle from above
let tstop = 4e-6 + slot*(2*256 + 6)*1.06
set tstop = "$&tstop"
echo "# slot $&slot s from the first run, run to $tstop s"
destroy all
reset
save v(vdd) v(frame) i(vdd)
tran 10n $tstop 0 10n

* FRAME rising edges after reset is released
meas tran fwatch find v(frame) at=3.5u
if fwatch > $vh
  echo "Error: FRAME is high at 3.5 us, before enable"
  quit 3
end
let tframe3 = -1
meas tran tframe2 when v(frame)=$vh rise=2 td=3.5u
meas tran tframe3 when v(frame)=$vh rise=3 td=3.5u
if tframe3 < 0
  echo "Error: no third FRAME edge by $tstop s"
  quit 3
end
meas tran isupply avg i(vdd) from=tframe2 to=tframe3
let uw = -isupply*v(vdd)[length(v(vdd)) - 1]*1e6
echo "power_uw = $&uw"
.endc
.end
