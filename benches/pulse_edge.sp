pulse edge error of the output path

.include ip/jt_pulse_ff.sp
.include ip/jt_switch.sp
.include ip/jt_mirror.sp
.include ip/jt_load.sp
.include ip/jt_filter.sp

vdd vdd 0 {vdd}
vss vss 0 0

* reference current with the pin's resistance and capacitance of the whole-circuit benches
iref iref vss 100n
riref iref vss 1g
ciref iref vss 1p

* ring clock, 2 ns edges, falling at 0.4 us + k x 0.8 us
vck ckr vss pulse({vdd} 0 0.4u 2n 2n 0.398u 0.8u)
rck ckr ck 1k

* complement of the rate multiplier's sum, changing 100 ns after the rising clock edge
* pulses: conditioning, isolated, merged, long, each 4 slots apart
vd dr vss pwl(0 {vdd} 0.9u {vdd} 0.91u 0 1.7u 0 1.71u {vdd}
+ 4.9u {vdd} 4.91u 0 5.7u 0 5.71u {vdd}
+ 8.9u {vdd} 8.91u 0 10.5u 0 10.51u {vdd}
+ 13.7u {vdd} 13.71u 0 18.5u 0 18.51u {vdd})
rd dr sumb 10k

xmir iref vcasc s vdd vss jt_mirror
xff sumb ck q vdd vss jt_pulse_ff
xdut q s p vcasc vdd vss jt_switch
xload p vss jt_load
xfil p vout vss vdd vdd vss jt_filter
cout vout vss 100f
cq q vss 1f

* latch starts at q = 0, filter near the top of its range
.ic v(q)=0 v(p)=0.45 v(xfil.p1)=0.45 v(xfil.n1)=0.45 v(xfil.n2)=0.45 v(xfil.n3)=0.45 v(vout)=0.45
.save v(vdd) v(s) v(p) v(q) v(ck) v(xff.qb) v(xff.ckb) v(xff.ip) v(xff.in) v(xff.kp) v(xff.kn)
+ v(xdut.gl) v(xdut.gd) v(xdut.qb) v(xdut.cl) v(xdut.cd) @n.xdut.xmcl.nsg13_lv_pmos[ids]

.control
tran 1n 19u
let il = @n.xdut.xmcl.nsg13_lv_pmos[ids]

* steady current over three slots of the long pulse
meas tran iavg avg il from=15.6u to=18.0u
meas tran plevel avg v(p) from=15.6u to=18.0u

* windows reach half a gap beyond each pulse, so the tail drained after a pulse
* matches the tail that the pulse refills
meas tran q1 integ il from=3.605u to=7.605u
meas tran q2 integ il from=7.605u to=12.405u
meas tran ioff avg il from=12.0u to=13.8u
let dt1 = (q1/iavg - 0.8u)*1e9
let dt2 = (q2/iavg - 1.6u)*1e9
let ina = abs(iavg)*1e9
let ioffna = ioff/iavg*ina

* isolated pulse timed at half its current, as the frame benches' pulse audit times it
* the current takes about 2.5 ns to reach half while the switch charges the cascode's
* source, and that charge comes back as a tail after the switch opens, so this figure
* reads about 2.5 ns below dt_isolated_ns; the charge figures above are the budgeted ones
let inorm = il/iavg
meas tran thalf1 when inorm=0.5 rise=1 td=5.1u
meas tran thalf2 when inorm=0.5 fall=1 td=5.9u
let dthalf = (thalf2 - thalf1 - 0.8u)*1e9

* excursion of S against its value before the isolated pulse
meas tran s0 find v(s) at=5.0u
meas tran smax max v(s) from=5.0u to=12.405u
meas tran smin min v(s) from=5.0u to=12.405u
let sstep = max(smax - s0, s0 - smin)*1000

* worst excursion of a latch or driver node beyond the rails
let vtop = v(vdd)[0]
let beyond = 0
foreach node q xff.qb xff.ckb xff.ip xff.in xff.kp xff.kn xdut.gl xdut.gd xdut.qb
  meas tran hi max v($node) from=1u to=19u
  meas tran lo min v($node) from=1u to=19u
  let beyond = max(beyond, max(hi - vtop, -lo))
end
let beyond_mv = beyond*1000

echo "dt_isolated_ns = $&dt1"
echo "dt_merged_ns = $&dt2"
echo "dt_half_current_ns = $&dthalf"
echo "i_load_na = $&ina"
echo "i_off_na = $&ioffna"
echo "p_level_v = $&plevel"
echo "s_step_mv = $&sstep"
echo "rail_excursion_mv = $&beyond_mv"
.endc
.end
