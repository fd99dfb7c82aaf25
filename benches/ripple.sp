ripple: jt_dac output ripple at code 127, fast mode, filter started at its frame average
.include ip/jt_divider.sp
.include ip/jt_decode.sp
.include ip/jt_dac.sp

.param slow=0 code=127
.param vstart=0.1984
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

.include benches/jt_dac_stimulus.inc

.control
set wr_singlescale
set wr_vecnames

* slot of this corner from a short first run
save v(vdd) v(xdut.clk)
tran 10n 30u 0 10n
let vh = v(vdd)[length(v(vdd)) - 1]/2
set vh = "$&vh"
let points = length(v(xdut.clk))
let high = v(xdut.clk) gt $vh
let rises = ((high[1,points-1] - high[0,points-2]) gt 0.5)*(time[1,points-1] gt 20e-6)
let count = mean(rises)*(points - 1) - 1
if count < 6
  echo "Error: $&count rising CLK edges in the last third of the first run, the ring is not running"
  quit 3
end
meas tran tfirst when v(xdut.clk)=$vh rise=1 td=20e-6
meas tran tlast when v(xdut.clk)=$vh rise=$&count td=20e-6
let slot = (tlast - tfirst)/(count - 1)

* first run from the nominal level through the first whole frame and a tail, timed in
* that slot; later slots are longer than the early one, because the bias lines settle from above
let tstop = 4e-6 + slot*(256 + 14)*1.06
set tstop = "$&tstop"
echo "# slot $&slot s from the first run, run to $tstop s"
destroy all
reset
save v(frame) v(rf) i(vfix) @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
tran 10n $tstop 0 10n

* FRAME rising edges after reset is released
meas tran fwatch find v(frame) at=3.5u
if fwatch > $vh
  echo "Error: FRAME is high at 3.5 us, before enable"
  quit 3
end
let tframe2 = -1
meas tran tframe1 when v(frame)=$vh rise=1 td=3.5u
meas tran tframe2 when v(frame)=$vh rise=2 td=3.5u
if tframe2 < 0
  echo "Error: no second FRAME edge by $tstop s"
  quit 3
end
let iload = @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
let rl = v(rf)/(-i(vfix))
meas tran iavg avg iload from=tframe1 to=tframe2
meas tran rlavg avg rl from=tframe1 to=tframe2
let vavg = iavg*rlavg
set vavg = "$&vavg"
let tstop = tframe2 + (tframe2 - tframe1)*(1 + 14/256)*1.06
set tstop = "$&tstop"
echo "# frame average of the first run $vavg V, second run to $tstop s"
destroy all

* second run starts every filter node at that average and lasts through the second
* whole frame and a tail; reset drops the saved vectors, so the save comes after it
alterparam vstart = $vavg
reset
save v(frame) v(vout) v(rf) i(vfix) @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
tran 10n $tstop 0 10n
let tframe3 = -1
meas tran tframe3 when v(frame)=$vh rise=3 td=3.5u
if tframe3 < 0
  echo "Error: no third FRAME edge by $tstop s in the second run"
  quit 3
end
let iload = @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
let rl = v(rf)/(-i(vfix))
wrdata ripple_run2.dat v(frame) v(vout) iload rl
.endc
.end
