ring alone: fast-mode frequency with its starving lines set by unit diodes at the typical unit current

* supply ramped from zero, enable raised once it has settled
vdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 2u 0 2.01u {vdd})

* starving lines from diode-connected ring units, 31 nA each, the unit current at tt in fast mode
xdp vrp vrp vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
ip vrp 0 31n
xdn vrn vrn 0 0 sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
in vdd vrn 31n

* line capacitors of the bias, to the far rail; a bare diode node stops the
* transient at ff_hot with a time step too small on vrp
cvrp vrp 0 340f
cvrn vrn vdd 340f

xdut en vrp vrn clk vdd 0 jt_ring

* clock loaded by a divider input and its wire
xlp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln clkb clk 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw clk 0 4f

.save v(vdd) v(clk)

.control
tran 10n 25u 0 10n uic
let vh = v(vdd)[length(v(vdd))-1]/2
let ten = 2.005e-6

* rising clock edges after enable
let up = (v(clk) gt vh)*(time gt ten)
let nup = length(up)
let edges = mean((up[1,nup-1] - up[0,nup-2]) gt 0.5)*(nup - 1)
if edges < 6
  echo "f_mhz = 0"
  quit 0
end

* window from the third rising edge to the last, past the start-up
let last = edges
meas tran ta when v(clk)=vh rise=3 td=$&ten
meas tran tb when v(clk)=vh rise=$&last td=$&ten
let f_mhz = 1e-6*(last - 3)/(tb - ta)
echo "f_mhz = $&f_mhz"
.endc

.end
