model_agree: jt_dac at code 128 in fast mode, for the model's agreement figure
.include ip/jt_divider.sp
.include ip/jt_decode.sp
.include ip/jt_dac.sp

.param slow=0 code=128
.param vstart={code*1.5625e-3}
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

.include benches/jt_dac_stimulus.inc

.control
set wr_singlescale
set wr_vecnames

* one run from the supply ramp; the first frame starts at the first CLK edge after enable.
* The switched current settles to 0.01 nA about 25 us after enable at tt, so the window
* starts 32 slots into the frame, and 70 us hold about 90 slots at the slowest corner
save v(frame) v(xdut.clk) v(xdut.p) @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
tran 10n 70u 0 10n
let iload = @n.xdut.xsw.xmcl.nsg13_lv_pmos[ids]
wrdata agree.dat v(frame) v(xdut.clk) v(xdut.p) iload
.endc
.end
