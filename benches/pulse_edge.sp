pulse edge error of the output path

vdd vdd 0 {vdd}
vss vss 0 0

* reference current with a real source resistance
iref iref vss 100n
riref iref vss 10g

* ring clock, falling edges at 0.4 us + k x 0.8 us
vck ckr vss pulse({vdd} 0 0.4u 10n 10n 0.39u 0.8u)
rck ckr ck 10k

* decoder output, changes 100 ns after the rising clock edge
* pulses: conditioning, isolated, merged, long, each 4 slots apart
vd dr vss pwl(0 0 0.9u 0 0.91u {vdd} 1.7u {vdd} 1.71u 0
+ 4.9u 0 4.91u {vdd} 5.7u {vdd} 5.71u 0
+ 8.9u 0 8.91u {vdd} 10.5u {vdd} 10.51u 0
+ 13.7u 0 13.71u {vdd} 18.5u {vdd} 18.51u 0)
rd dr d 10k

xmir iref vcasc s vdd vss jt_mirror
xff d ck q vdd vss jt_pulse_ff
xdut q s p vcasc vdd vss jt_switch
xload p vss jt_load
xfil p vout vss vdd vdd vss jt_filter
cout vout vss 100f

* start the flip-flop at q = 0 and the filter near the top of its range
.ic v(xff.s1)={vdd} v(xff.m1)=0 v(p)=0.45 v(xfil.p1)=0.45 v(xfil.n1)=0.45 v(xfil.n2)=0.45 v(xfil.n3)=0.45 v(vout)=0.45
* the default chgtol of 10 fC leaves minimum-size nodes without a truncation-error check,
* so latches could flip within one long step
.option method=gear reltol=1e-4 chgtol=1e-16
.save v(vdd) v(s) v(p) @n.xdut.xmcl.nsg13_lv_pmos[ids]

.control
tran 1n 19u
let il = @n.xdut.xmcl.nsg13_lv_pmos[ids]

* steady current over three slots of the long pulse
meas tran iavg avg il from=15.6u to=18.0u

* windows reach half a gap beyond each pulse, so the tail drained after a pulse
* matches the tail that the pulse refills
meas tran q1 integ il from=3.605u to=7.605u
meas tran q2 integ il from=7.605u to=12.405u
let dt1 = (q1/iavg - 0.8u)*1e9
let dt2 = (q2/iavg - 1.6u)*1e9
let ina = abs(iavg)*1e9

* excursion of S against its value before the isolated pulse
meas tran s0 find v(s) at=5.0u
meas tran smax max v(s) from=5.0u to=12.405u
meas tran smin min v(s) from=5.0u to=12.405u
let sstep = max(smax - s0, s0 - smin)*1000

echo "dt_isolated_ns = $&dt1"
echo "dt_merged_ns = $&dt2"
echo "i_load_na = $&ina"
echo "s_step_mv = $&sstep"
.endc
.end
