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

* the first run from the nominal level lasts its first whole frame and twelve
* slots; its frames are timed in this corner's own slots: pause at the first
* FRAME edge after enable and at the second
* the pauses trigger well above the half-supply level that the measures use
save v(vdd) v(frame) v(vout) v(rf) i(vfix) @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
stop when time > 3.5u
tran 10n 1 0 10n
delete all
stop when v(frame) > 0.9
resume
delete all
stop when v(frame) < 0.2
resume
delete all
stop when v(frame) > 0.9
resume
delete all
let vh = v(vdd)[length(v(vdd)) - 1]/2
set vh = "$&vh"
let tframe2 = -1
* where the reset release left the divider at all ones, FRAME is already high at 3.5 us
* and its first edge is taken there (doc/failures/frame_reset_pulse.rst)
meas tran fwatch find v(frame) at=3.5u
if fwatch > $vh
  let tframe1 = 3.5e-6
  meas tran tframe2 when v(frame)=$vh rise=1 from=3.5u
else
  meas tran tframe1 when v(frame)=$vh rise=1 from=3.5u
  meas tran tframe2 when v(frame)=$vh rise=2 from=3.5u
end
if tframe2 < 0
  echo "Error: no second FRAME edge"
  quit 3
end
let tstop = tframe2 + (tframe2 - tframe1)*(1 + 12/256)
set tstop = "$&tstop"
echo "# frame $&tframe1 s to $&tframe2 s, run to $tstop s"
let tfirst = tframe2 + (tframe2 - tframe1)*(12/256)
set tfirst = "$&tfirst"
stop when time > $tfirst
resume
let iload = @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
let rl = v(rf)/(-i(vfix))
meas tran iavg avg iload from=tframe1 to=tframe2
meas tran rlavg avg rl from=tframe1 to=tframe2
let vavg = iavg*rlavg
set vavg = "$&vavg"
echo "# frame average of the first run $vavg V"
destroy all
delete all

* second run starts every filter node at that average and lasts two whole
* frames and twelve slots of the first run's first frame
* reset reloads the circuit and drops the saved vectors, so the save comes after it
alterparam vstart = $vavg
reset
save v(vdd) v(frame) v(vout) v(rf) i(vfix) @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
tran 10n $tstop 0 10n
let iload = @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
let rl = v(rf)/(-i(vfix))
wrdata ripple_run2.dat v(frame) v(vout) iload rl
.endc
.end
