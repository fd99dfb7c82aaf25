hold: jt_dac held at code 128 in fast mode, drift of VOUT, supply current and divider state
.include ip/jt_divider.sp
.include ip/jt_decode.sp
.include ip/jt_dac.sp

.param slow=0 code=128
.param vstart={code*1.5625e-3}
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* longest hold of the datasheet
.csparam thold=5m

* 100 ns maximum step in both runs. With 1 or 10 us the steps grow under reset, and at
* ff_hot the first run stopped with "timestep too small" as the ring started (4.13 us).
* With 10 us steps at the sign-off tolerances the drift at ff_hot also came out 20 % low
* (0.250 mV over 5 ms); 100 ns steps, abstol 1e-14 and reltol and chgtol four times tighter
* each gave 0.311 mV. While the ring runs the truncation error sets the step, and a 5 ms
* hold costs 50,000 points.
.csparam tmax=100n

.include benches/jt_dac_stimulus.inc

.control
set wr_singlescale
set wr_vecnames

* slot, load resistance and code 128's level at this corner from a short first run
save v(vdd) v(xdut.clk) v(rf) i(vfix) @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
tran 10n 26u 0 $&tmax
let vh = v(vdd)[length(v(vdd)) - 1]/2
set vh = "$&vh"
let points = length(v(xdut.clk))
let high = v(xdut.clk) gt $vh
let falls = ((high[0,points-2] - high[1,points-1]) gt 0.5)*(time[1,points-1] gt 16e-6)
let count = mean(falls)*(points - 1) - 1
if count < 6
  echo "Error: $&count falling CLK edges from 16 us to 26 us, the ring is not running"
  quit 3
end
meas tran tfirst when v(xdut.clk)=$vh fall=1 td=16u
meas tran tlast when v(xdut.clk)=$vh fall=$&count td=16u
let slot = (tlast - tfirst)/(count - 1)

* code 128 turns the current on in every other slot, so its level is the average over
* whole pairs of slots
let even = 1 + 2*floor((count - 1)/2)
meas tran tpair when v(xdut.clk)=$vh fall=$&even td=16u
let iload = @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
let rl = v(rf)/(-i(vfix))
meas tran iavg avg iload from=tfirst to=tpair
meas tran rlavg avg rl from=tfirst to=tpair
let vlevel = iavg*rlavg
set vlevel = "$&vlevel"

* EN falls an eighth of a slot after the last falling CLK edge that dumps the current, as
* it will at LOAD in the terminal slot, where no code turns the current on
let ten = -1
let k = 1
while k <= count
  meas tran tfall when v(xdut.clk)=$vh fall=$&k td=16u
  let tprobe = tfall + slot/8
  if tfall + slot/2 < 26e-6
    meas tran idrop find iload at=$&tprobe
    if abs(idrop) < 10e-9
      let ten = tprobe
    end
  end
  let k = k + 1
end
if ten < 0
  echo "Error: no falling CLK edge after which the current is dumped"
  quit 3
end
let tstop = ten + $&thold
set ten = "$&ten"
set tstop = "$&tstop"
echo "# slot $&slot s, code 128 at $vlevel V, EN falls at $ten s, hold to $tstop s"
destroy all

* second run from that level, EN's own source given a fall as fast as its rise; reset
* reloads the circuit, so the source is altered after it
alterparam vstart = $vlevel
reset
let rise = @ven[pwl]
let entries = length(rise)
let edge = rise[entries - 2] - rise[entries - 4]
let enable = vector(entries + 4)
let k = 0
while k < entries
  let enable[k] = rise[k]
  let k = k + 1
end
let enable[entries] = $ten
let enable[entries + 1] = rise[entries - 1]
let enable[entries + 2] = $ten + edge
let enable[entries + 3] = 0
alter @ven[pwl] = enable
save v(vdd) i(vdd) v(en) v(vout) v(xdut.clk) v(frame) v(load) v(xdut.q7) v(xdut.q6) v(xdut.q5)
+ v(xdut.q4) v(xdut.q3) v(xdut.q2) v(xdut.q1) v(xdut.q0)
tran 10n $tstop 0 $&tmax
if time[length(time) - 1] < $tstop*(1 - 1e-9)
  echo "Error: the second run ended before $tstop s"
  quit 3
end
wrdata hold.dat v(vout) i(vdd) v(en) v(xdut.clk) v(frame) v(load) v(xdut.q7) v(xdut.q6) v(xdut.q5)
+ v(xdut.q4) v(xdut.q3) v(xdut.q2) v(xdut.q1) v(xdut.q0)
.endc
.end
