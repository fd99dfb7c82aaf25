startup: ring start after enable, jt_dac at code 128, one speed a run
.include ip/jt_divider.sp
.include ip/jt_decode.sp
.include ip/jt_dac.sp

.param slow=0 code=128
.param vstart=0.2
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* enable at 4 us, then about 75 slots of the typical corner in either speed; a ring
* that is not running by then is followed to 2.1 frames of the typical corner's slot
* (0.80 us fast, 3.54 us slow, this bench at tt), which the start-up row can judge
.csparam twin={64u + 190u*slow}
.csparam tcheck={56u + 155u*slow}
.csparam tlong={4u + 2.1*256*(0.80u + 2.74u*slow)}

.include benches/jt_dac_stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(xdut.clk)
set tw = "$&twin"
stop when time > $tw
tran 10n $&tlong 0 10n
meas tran swing pp v(xdut.clk) from=$&tcheck to=$&twin
if swing < 0.5
  echo "# the clock is not running at the end of the window; on to 2.1 typical frames after EN"
  delete all
  resume
end
let clk = v(xdut.clk)
wrdata startup.dat clk v(en)
.endc
.end
