load and filter: R_L, section resistances and capacitances, resistor noise at VOUT

.param slow=0

vdd vdd 0 {vdd}
vslow slow 0 {slow*vdd}
vrun run 0 {vdd}

* filter as it runs, into the comparator input
iin 0 p dc 100n ac 1
xload p 0 jt_load
xfilt p vout slow run vdd 0 jt_filter
cout vout 0 100f

* a copy with VOUT held at ground, so that DC current flows through both sections
* and C1 is seen alone
iin2 0 p2 dc 100n ac 1
xload2 p2 0 jt_load
xfilt2 p2 vout2 slow run vdd 0 jt_filter
vout2 vout2 0 0

.control
* R_L with no DC current into the filter; the sections' resistances from the copy
op
let r_load = v(p)/100n
let r_two = v(xfilt2.n1)/i(vout2)
let r_one = (v(p2) - v(xfilt2.n1))/i(vout2)
let r_a = r_load + r_one

* C1 from the copy, where n1 sees R_a and R2 in parallel. The running filter's 1/H is
* 1 - w^2 b2 + j w b1 at f0, near the slower pole; the model fits C2 and the rhigh
* segments' own capacitance to b1 and b2
let f0 = 400/(1 + 3*v(slow)/v(vdd))
set f0 = "$&f0"
ac lin 1 $f0 $f0
let r_load = op1.r_load
let r_two = op1.r_two
let r_one = op1.r_one
let r_a = op1.r_a
let w = 2*pi*$f0
let r_par = r_a*r_two/(r_a + r_two)
let h_one = v(xfilt2.n1)/(r_load*r_two/(r_a + r_two))
let c_one = imag(1/h_one)/(w*r_par)
let h_all = v(vout)/r_load
let b_one = imag(1/h_all)/w
let b_two = (1 - real(1/h_all))/(w*w)

let r_load_mohm = r_load/1e6
let r_one_mohm = r_one/1e6
let r_two_mohm = r_two/1e6
let c_one_pf = c_one*1e12
let b_one_us = b_one*1e6
let b_two_us2 = b_two*1e12
echo "r_load_mohm = $&r_load_mohm"
echo "r_one_mohm = $&r_one_mohm"
echo "r_two_mohm = $&r_two_mohm"
echo "c_one_pf = $&c_one_pf"
echo "b_one_us = $&b_one_us"
echo "b_two_us2 = $&b_two_us2"
echo "f0_hz = $f0"

* resistor and switch noise at VOUT; KLU breaks .noise, so the sparse solver here
option sparse
noise v(vout) iin dec 20 1 10meg
setplot noise2
let noise_uv = onoise_total*1e6
echo "noise_uv = $&noise_uv"
.endc
.end
