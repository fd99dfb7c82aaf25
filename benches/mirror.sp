mirror alone: output current against the reference, S at the switch's level

vdd vdd 0 {vdd}

* reference current sink, 100 nA with 1 GOhm and 1 pF of pin and wiring
iref iref 0 100n
riref iref 0 1g
ciref iref 0 1p

* S held where the switch and its cascode hold it in operation
vs vdd s 0.23

xdut iref vcasc s vdd 0 jt_mirror

.control
* the reference branch copies the switch and the cascode, so its drain x1
* gives the level of S at this corner; S is then set there and solved again
op
let vsd_s = v(vdd) - v(xdut.x1)
set level = $&vsd_s
alter vs dc=$level
op
let err_pct = 100*(-i(vs)/(100n + v(iref)/1g) - 1)
let vsg_iref = v(vdd) - v(iref)
let vdd_vcasc = v(vdd) - v(vcasc)
echo "vsd_s = $level"
echo "vsg_iref = $&vsg_iref"
echo "vdd_vcasc = $&vdd_vcasc"
echo "err_pct = $&err_pct"
.endc
.end
