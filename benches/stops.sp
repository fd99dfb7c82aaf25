stops: jt_dac from the supply ramp for a fixed time, one code, for the record of solver stops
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
save v(vdd) v(xdut.clk)
tran 10n 44u 0 10n
let vh = v(vdd)[length(v(vdd)) - 1]/2
set vh = "$&vh"
let tend = time[length(time) - 1]
let tfrom = tend*0.7
meas tran tfirst when v(xdut.clk)=$vh rise=1 td=$&tfrom
meas tran tlast when v(xdut.clk)=$vh rise=6 td=$&tfrom
let slot = (tlast - tfirst)/5
echo "# slot $&slot s at the end"
.endc
.end
