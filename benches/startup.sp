startup: ring start after enable, jt_dac at code 128, one speed a run
.include ip/jt_divider.sp
.include ip/jt_decode.sp
.include ip/jt_dac.sp

.param slow=0 code=128
.param vstart=0.2
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* enable at 4 us, then about 75 slots of the typical corner in either speed
.csparam twin={64u + 190u*slow}

.include benches/jt_dac_stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(xdut.clk)
tran 10n $&twin 0 10n
let clk = v(xdut.clk)
wrdata startup.dat clk v(en)
.endc
.end
