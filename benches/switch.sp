switch alone: per-pulse width error of driver, switches and cascodes

vdd vdd 0 {vdd}
vss vss 0 0

* ideal 100 nA into S, with the drain capacitance of the mirror's output device
iout vdd s 100n
cs s vss 10f

* cascode bias where the mirror holds it: the jt_mirror schematic puts VCASC
* 0.57 to 0.65 V below VDD over the three corners (operating point)
vcasc vdd vcasc 0.61

* load held at the filter's level
vpl pl vss 0.4

* one-slot pulses at Q, 1.5 ns edges, three slots apart: conditioning, measured
vq qs vss pulse(0 {vdd} 1u 1.5n 1.5n 0.75u 2.25u)
rq qs q 1k
cq q vss 1f

xdut q s pl vcasc vdd vss jt_switch

.control
* 0.1 ns steps: with 1 ns, ngspice stops at Q's first edge with a timestep too small
tran 0.1n 4.9u
let il = i(vpl)

* width of the measured pulse at half the supply
let half = v(vdd)[0]/2
meas tran t_rise when v(q)=half rise=2
meas tran t_fall when v(q)=half fall=2

* window from half a gap before the pulse to half a gap after it
meas tran charge integ il from=2.5u to=4.75u
let dt = (charge/100n - (t_fall - t_rise))*1e9
echo "dt_ns = $&dt"
.endc
.end
