ring oscillator, bias and mirror: frequency, duty, current and start-up in both speeds

* supplies ramped from zero, one for each copy so that each current is read alone,
* one for the mirror and one for the clock loads
vf vddf 0 pwl(0 0 1u {vdd})
vs vdds 0 pwl(0 0 1u {vdd})
vm vddm 0 pwl(0 0 1u {vdd})
vl vddl 0 pwl(0 0 1u {vdd})

* reference current sink, 100 nA with 1 GOhm and 1 pF of pin and wiring
iref iref 0 100n
riref iref 0 1g
ciref iref 0 1p

* mirror into a switch and a cascode at the filter's level
xmir iref vcasc s vddm 0 jt_mirror
xsw sc 0 s vddm sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcas pl vcasc sc vddm sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vpl pl 0 0.4

* enable through 10k with a few ns of edge, low during the ramp, taken down again for
* each copy by its own edge count
ven en_s 0 pwl(0 0 2u 0 2.01u {vdd})
benf enf_s 0 v = v(en_s)*(v(countf) < 83.5)
renf enf_s enf 10k
cenf enf 0 100f
bens ens_s 0 v = v(en_s)*(v(counts) < 43.5)
rens ens_s ens 10k
cens ens 0 100f

* clock period counters, one volt a period from enable: the count follows the hold
* plus one while the clock is high, and the hold follows the count while it is low
* each follows in 10 ns, so a count settles to a whole number long before the next edge
bcntf 0 countf i = (time > 2.005e-6)*(v(clkf) > v(vddf)/2)*1e-7*(v(holdf) + 1 - v(countf))
bhldf 0 holdf i = (time > 2.005e-6)*(v(clkf) < v(vddf)/2)*1e-7*(v(countf) - v(holdf))
ccntf countf 0 1f
chldf holdf 0 1f
bcnts 0 counts i = (time > 2.005e-6)*(v(clks) > v(vdds)/2)*1e-7*(v(holds) + 1 - v(counts))
bhlds 0 holds i = (time > 2.005e-6)*(v(clks) < v(vdds)/2)*1e-7*(v(counts) - v(holds))
ccnts counts 0 1f
chlds holds 0 1f

* speed through 10k
rslf slowf 0 10k
vsls slows_s 0 pwl(0 0 1u {vdd})
rsls slows_s slows 10k

* fast copy, clock loaded by a divider input and its wire
xbf iref vrpf vrnf vlpf vlnf slowf vddf 0 jt_bias
xrf enf vrpf vrnf clkf vddf 0 jt_ring
xlfp clkfb clkf vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlfn clkfb clkf 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwf clkf 0 4f

* slow copy
xbs iref vrps vrns vlps vlns slows vdds 0 jt_bias
xrs ens vrps vrns clks vdds 0 jt_ring
xlsp clksb clks vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlsn clksb clks 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cws clks 0 4f

.save v(vddf) v(clkf) v(clks) v(iref) i(vf) i(vs) i(vpl)

.control
* windows in rising clock edges after enable: fast 61 to 81, slow 31 to 41
* the fast window begins late enough that the faster drawn ring has settled at ff_lv_hot
* one run covers the slowest crossing (slow edge 41 near 190 us at ss_hv_cold), and each
* copy stops a few edges after its window, which leaves a quiet tail at the fast corners
tran 20n 300u uic
let vdd0 = v(vddf)[length(v(vddf))-1]
let vh = vdd0/2
let vlo = 0.1*vdd0
let vhi = 0.9*vdd0
let kf0 = 61
let kf1 = 81
let ks0 = 31
let ks1 = 41
let ten = 2.005e-6

* every window complete
let late = time gt ten
let up = (v(clkf) gt vh)*late
let nup = length(up)
let nf = mean((up[1,nup-1] - up[0,nup-2]) gt 0.5)*(nup - 1)
let up = (v(clks) gt vh)*late
let ns = mean((up[1,nup-1] - up[0,nup-2]) gt 0.5)*(nup - 1)
if ns < ks1
  echo "ring_failed = 1"
  quit 1
end
if nf < kf1
  echo "ring_failed = 1"
  quit 1
end

* rising edge times after enable
let tfr = vector(kf1)
let k = 0
while k < kf1
  let kk = k + 1
  meas tran tx when v(clkf)=vh rise=$&kk td=$&ten > /dev/null
  let tfr[k] = tx
  let k = k + 1
end
let tsr = vector(ks1)
let k = 0
while k < ks1
  let kk = k + 1
  meas tran tx when v(clks)=vh rise=$&kk td=$&ten > /dev/null
  let tsr[k] = tx
  let k = k + 1
end

* frequency, duty and supply current over the windows
let ta = tfr[kf0-1]
let tb = tfr[kf1-1]
let tsa = tsr[ks0-1]
let tsb = tsr[ks1-1]
echo "# windows end at $&tb s (fast) and $&tsb s (slow) of a 300 us run"
meas tran tfa when v(clkf)=vh fall=1 td=$&ta > /dev/null
meas tran tsfa when v(clks)=vh fall=1 td=$&tsa > /dev/null
meas tran qf integ i(vf) from=$&ta to=$&tb > /dev/null
meas tran qs integ i(vs) from=$&tsa to=$&tsb > /dev/null
meas tran qo integ i(vpl) from=$&tsa to=$&tsb > /dev/null
meas tran vref avg v(iref) from=$&tsa to=$&tsb > /dev/null
let pf = (tb - ta)/(kf1 - kf0)
let ps = (tsb - tsa)/(ks1 - ks0)
let f_fast_mhz = 1e-6/pf
let f_slow_mhz = 1e-6/ps
let ratio = ps/pf
let duty_pct = 100*(tfa - ta)/pf
let duty_slow_pct = 100*(tsfa - tsa)/ps
let i_fast_na = -1e9*qf/(tb - ta)
let i_slow_na = -1e9*qs/(tsb - tsa)
let v_iref = vref
let mirror_err_pct = 100*((qo/(tsb - tsa))/(100n + vref/1g) - 1)

* clock edges, 10 to 90 %, in the fast window
let tlow = ta + pf/2
meas tran tr0 when v(clkf)=vlo rise=1 td=$&tlow > /dev/null
meas tran tr1 when v(clkf)=vhi rise=1 td=$&tlow > /dev/null
meas tran tf0 when v(clkf)=vhi fall=1 td=$&ta > /dev/null
meas tran tf1 when v(clkf)=vlo fall=1 td=$&ta > /dev/null
let t_rise_ns = 1e9*(tr1 - tr0)
let t_fall_ns = 1e9*(tf1 - tf0)

* start-up: end of the last period more than 2 % off the window's period
let tst = tfr[0]
let k = 0
while k < kf1 - 1
  if abs((tfr[k+1] - tfr[k])/pf - 1) > 0.02
    let tst = tfr[k+1]
  end
  let k = k + 1
end
let t_start_fast_us = 1e6*(tst - ten)
let tst = tsr[0]
let k = 0
while k < ks1 - 1
  if abs((tsr[k+1] - tsr[k])/ps - 1) > 0.02
    let tst = tsr[k+1]
  end
  let k = k + 1
end
let t_start_slow_us = 1e6*(tst - ten)

* a window that begins before its copy has settled is void
if t_start_fast_us > 1e6*(ta - ten)
  echo "ring_failed = 1"
  quit 1
end
if t_start_slow_us > 1e6*(tsa - ten)
  echo "ring_failed = 1"
  quit 1
end

echo "f_fast_mhz = $&f_fast_mhz"
echo "f_slow_mhz = $&f_slow_mhz"
echo "ratio = $&ratio"
echo "duty_pct = $&duty_pct"
echo "duty_slow_pct = $&duty_slow_pct"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "i_fast_na = $&i_fast_na"
echo "i_slow_na = $&i_slow_na"
echo "v_iref = $&v_iref"
echo "mirror_err_pct = $&mirror_err_pct"
echo "t_start_fast_us = $&t_start_fast_us"
echo "t_start_slow_us = $&t_start_slow_us"
.endc

.end
