power_register: routed code register, supply power over one frame after a code write, one speed a run
.include build/flow/jt_code_reg.spice

.param slow=0 code=128
.param slot={0.8u + 2.4u*slow}
.param b7={floor(code/128)} b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* frame timing: FRAME high for the terminal slot, LOAD for its second half
.param frame={256*slot}
.param tf1=5u
.param tf2={tf1 + frame}
.param edge=50p

* the measured frame starts a quarter slot before the second FRAME edge
.csparam tstart={tf2 - slot/4}
.csparam tend={tf2 - slot/4 + frame}
.csparam tstop={tf2 - slot/4 + frame + slot/8}
.csparam tmax={slot/8}
.csparam tloaded={tf1 + slot + 0.1u}
.csparam twritten={tf1 - 0.1u}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam code={code}

vddr vddr 0 {vdd}

* host: reset released at 1 us, enable high, one write of the code at 3 us, then idle
vrst rst_s 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_s rst_n 10k
ven en_s 0 {vdd}
ren en_s en 10k
vwe we_s 0 pwl(0 0 3u 0 3.001u {vdd} 3.1u {vdd} 3.101u 0)
rwe we_s we 10k
vd7 d7_s 0 {b7*vdd}
rd7 d7_s d7 10k
vd6 d6_s 0 {b6*vdd}
rd6 d6_s d6 10k
vd5 d5_s 0 {b5*vdd}
rd5 d5_s d5 10k
vd4 d4_s 0 {b4*vdd}
rd4 d4_s d4 10k
vd3 d3_s 0 {b3*vdd}
rd3 d3_s d3 10k
vd2 d2_s 0 {b2*vdd}
rd2 d2_s d2 10k
vd1 d1_s 0 {b1*vdd}
rd1 d1_s d1 10k
vd0 d0_s 0 {b0*vdd}
rd0 d0_s d0 10k

* FRAME and LOAD as the decoder's minimum-size inverters drive them (about 15k)
vframe frame_s 0 pwl(0 0 {tf1} 0 {tf1+edge} {vdd} {tf1+slot} {vdd} {tf1+slot+edge} 0
+ {tf2} 0 {tf2+edge} {vdd} {tf2+slot} {vdd} {tf2+slot+edge} 0)
rframe frame_s frame 15k
vload load_s 0 pwl(0 0 {tf1+slot/2} 0 {tf1+slot/2+edge} {vdd} {tf1+slot} {vdd} {tf1+slot+edge} 0
+ {tf2+slot/2} 0 {tf2+slot/2+edge} {vdd} {tf2+slot} {vdd} {tf2+slot+edge} 0)
rload load_s load 15k

xreg rst_n we d7 d6 d5 d4 d3 d2 d1 d0 frame load en busy q7 q6 q5 q4 q3 q2 q1 q0 run connect vddr 0 jt_code_reg

* decoder gate inputs, the ring's enable, the filter's hold switches and the host
cq7 q7 0 5f
cq6 q6 0 5f
cq5 q5 0 5f
cq4 q4 0 5f
cq3 q3 0 5f
cq2 q2 0 5f
cq1 q1 0 5f
cq0 q0 0 5f
crun run 0 5f
cconnect connect 0 5f
cbusy busy 0 5f

* code outputs read as a number
bvalue value 0 v=128*u(v(q7)-{vdd/2})+64*u(v(q6)-{vdd/2})+32*u(v(q5)-{vdd/2})+16*u(v(q4)-{vdd/2})
+ +8*u(v(q3)-{vdd/2})+4*u(v(q2)-{vdd/2})+2*u(v(q1)-{vdd/2})+u(v(q0)-{vdd/2})

.control
save v(value) v(busy) v(run) v(connect) i(vddr) i(vframe) i(vload) v(frame_s) v(load_s)
tran 1n $&tstop 0 $&tmax

* the write is pending before the first FRAME and loaded by its LOAD
meas tran busy_written find v(busy) at=$&twritten
meas tran busy_loaded find v(busy) at=$&tloaded
meas tran value_loaded find v(value) at=$&tloaded
meas tran value_end find v(value) at=$&tend
meas tran run_end find v(run) at=$&tend
meas tran connect_end find v(connect) at=$&tend
if busy_written < $&vhalf
  echo "Error: BUSY is low after the write"
  quit 3
end
if busy_loaded > $&vhalf
  echo "Error: BUSY is still high after LOAD"
  quit 3
end
if abs(value_loaded - $&code) > 0.5 or abs(value_end - $&code) > 0.5
  echo "Error: CODE reads $&value_loaded after LOAD and $&value_end at the end, $&code written"
  quit 3
end
if run_end < $&vhalf or connect_end < $&vhalf
  echo "Error: RUN or CONNECT is low with EN high"
  quit 3
end

* supply current and the charge that FRAME and LOAD deliver into the pins
let pframe = -v(frame_s)*i(vframe)
let pload = -v(load_s)*i(vload)
meas tran isupply avg i(vddr) from=$&tstart to=$&tend
meas tran pframe_avg avg pframe from=$&tstart to=$&tend
meas tran pload_avg avg pload from=$&tstart to=$&tend
let supply_uw = -isupply*$&vsupply*1e6
let pins_uw = (pframe_avg + pload_avg)*1e6
let uw = supply_uw + pins_uw
echo "# register: supply $&supply_uw uW, FRAME and LOAD pins $&pins_uw uW"
echo "register_uw = $&uw"
.endc
.end
