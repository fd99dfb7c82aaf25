load resistor: resistance at the filter's full-scale level

vp p 0 0.4
xdut p 0 jt_load

.control
op
let r_mohm = -0.4/i(vp)/1e6
print r_mohm
.endc
.end
